# dubxcan

dubxcan is a die-to-die data slice on IHP SG13G2 (1.2 V CMOS): eight single-ended lanes
at 1.6 Gb/s each with a forwarded 800 MHz clock, clocked at half rate, for chiplets on an
organic package with fine-line redistribution. Each lane has a 50 ohm inverter driver, a
split termination, a CTLE, a crosstalk feed-forward equaliser that subtracts the
neighbours' received signals through shaped transconductors, a one-tap DFE, four
StrongARM slicers with offset trim, and a transistor 1:4 deserialiser per half. This
repository holds the lane's circuits (hand-written SPICE on the kit's devices), the
channel models, the benches, and the sign-off configuration that judges them.

```
 even ─┐ tx_mux2  tx_drv (inv + rppd = 50 Ω)   5-conductor RLGC      rx_term (2 x 100 Ω) + vmid
 odd  ─┴─[2:1]────[▷]─/\/\─pad═════════════════════════pad──┬─ ctle (pad vs vmid, +0.3 V level shift)
          ck800             neighbours ±1, ±2 toggle        │     └─► summer_e ─► slicer d_e, e_e ─► deser4_e ─┐
 left pad  ─► xt_shape_l ─► xt_gm (weight) into each summer │     └─► summer_o ─► slicer d_o, e_o ─► deser4_o ─┤
 right pad ─► xt_shape_r ─► xt_gm (weight) into each summer │  dfe_tap: latched d_o ─► summer_e, d_e ─► summer_o├─► RTL
 clock lane: tx_drv ═══ rx_term ─► clk_rx (self-referenced) ─► dly_line (7 b) ─► clk_buf ─► ck, ckb ─► clk_div ┘
```

## Results

RESULTS_TABLE

## Set-up and the two commands

The project needs ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the
packages in `requirements.txt`, and the sign-off tool **`signoff`** on PATH. `signoff` is
the project's sign-off: `signoff run signoff/dubxcan.toml` runs every check and row, and
only a last line of **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that
failed is on the open list, `signoff/pending`).

```
make lane     # the main job: the transistor lane at tt on the long channel
make test     # the tests: unit tests, then the whole sign-off run (.ci/run calls this)
```

`make lane` chooses the codes by the search in `benches/codesearch.py`, simulates the
whole transistor lane and prints `errors`, `bits`, `eye_mv`, `eye_ui` (even summer
output) and `energy_pj`. LANE_COST

## Layout of the repository
| path | what |
|---|---|
| `cells/` | one transistor block a file, named as its subcircuit (the architecture's table) |
| `lane/` | the levels above the cells (`rx_frontend`, `rx_half`, `lane_tx`/`lane_rx`, `clock_tx`/`clock_rx`): wiring only |
| `channel/` | `fit.py` and the two channels it generates (five coupled RLGC conductors and a clock conductor) |
| `benches/` | plain ngspice decks for the blocks; `lane.py`, `xtalk.py`, `codesearch.py`, `channel.py` |
| `signoff/` | the configuration, the locked limits (an unchanged copy) and `pending`, the open list |
| `tests/` | unit tests of the benches' code; `tests/cases/` the project's own inputs (PRBS seeds) |
| `docs/` | interfaces, review table, design failures, plots |
