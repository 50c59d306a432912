# dubxcan block interfaces

The contract between the cells under `cells/`, fixed before the first circuits were drawn.
Cell names and port orders are the architecture's (dubxcan architecture, "Lane").
Where a first cut changes a level below, the cell's file says so and this page is updated.

## Supplies and logic levels
- `vdd` 1.2 V nominal (1.14 V slow, 1.26 V fast), `vss` 0 V. Every cell has its own
  `vdd`/`vss` pins; the lane gives each block instance its own supply source so that
  energy is measured per block.
- Digital pins (codes, data, clocks) are CMOS, 0 / vdd. A code bit is `1` at vdd.
- Bus order: MSB first in the port list (`c5..c0`, `b2 b1 b0`, `t5..t0`, `l7..l0`).

## Bias
- `ibn` is the gate node of an NMOS mirror. The reference is one `sg13_lv_nmos`
  W = 2 µm, L = 0.5 µm, diode-connected inside `bias_gen`, carrying IREF = 20 µA at tt
  (±25 % over corners). A tail that mirrors it uses L = 0.5 µm and W = 2 µm x I / 20 µA.
- Before `bias_gen` exists, a bench makes `ibn` from an ideal 20 µA source into such a diode.

## Data path
| node | driver | level |
|---|---|---|
| TX data `d_e`, `d_o` | bench (serialiser is outside the specification) | CMOS, 800 Mb/s each, change just after the rising edge of the TX `ck` |
| `y` (tx_mux2) | tx_mux2 | CMOS, 1.6 Gb/s; carries the even bit while TX `ck` is high, the odd bit while it is low |
| `pad` (TX end) | tx_drv, non-inverting (`pad` follows `a`) | 50 Ω source, 0.6 Vpp into 50 Ω at mid-rail |
| `pad` (RX end) | channel + rx_term | about 0.4 Vpp at DC around vmid = vdd/2 |
| ctle `inp`/`inn` | pad / vmid | |
| ctle `outp`/`outn` | ctle | differential, CM 0.85 V; `outp` rises with the pad |
| xt_shape `ap`/`an` | neighbour's pad / the victim's own vmid | |
| xt_shape `outp`/`outn` | xt_shape | as ctle out, CM 0.85 V; high-passed neighbour |
| summer `inp`/`inn` | ctle `outp`/`outn` | |
| summer `outp`/`outn` | summer load; dfe_tap adds its current here, xt_gm through the summer's cascodes | differential, CM 0.75 V; `outp` rises with the pad |
| summer `xtp`/`xtn` | the summer's cascode sources; both xt_gm drains of that half | held by the summer's CM loop at every weight code. The summer has two ports more than the architecture's row (design review D4): `inp inn outp outn xtp xtn ibn vdd vss` |
| xt_gm / dfe_tap `itail` | idac `iout` sinks the tail current | |
| dfe_tap `dp`/`dn` | opposite half's data slicer `q`/`qb` | CMOS; with `s` = 0, `dp` = 1 pulls summer `outp` down (subtracts h1 x d[k-1], h1 > 0); with `s` = 1 it pulls `outn` down (h1 < 0). dfe_tap has one port more than the architecture's row, the sign `s` after `dn` (design review N3): `dp dn s outp outn itail vdd vss` |
| slicer `inp`/`inn` | summer `outp`/`outn` | `q` = 1 when (inp - inn) > threshold set by thr_dac |
| slicer `thp`/`thn` | thr_dac | see cells/thr_dac.sp; thr_dac has one port more than the architecture's row, the level's sign `ls` after `l0` (second review of the plan, case 1): `t5..t0 l7..l0 ls thp thn vdd vss` |

The crosstalk branch's sign (which xt_gm output goes to which summer output) is set in
the lane wiring so that it subtracts the far-end crosstalk.

## Clock
- Forwarded clock: the clock lane's TX is a tx_mux2 with `d_e` = 1, `d_o` = 0 and a tx_drv,
  so its edges leave with the data's launch delay. 800 MHz over one uncoupled conductor,
  rx_term, then `clk_rx` (pad -> CMOS `ck`).
- Per lane: `dly_line` (7-bit code `c6..c0`) -> `clk_buf` -> `ck`, `ckb` (800 MHz CMOS).
  Even slicers sample on the rising edge of `ck`, odd slicers on the rising edge of `ckb`.
- `clk_div` divides the lane's `ck`: `ck400`, `ck200`, `ck100`; `rst` is synchronous, high active.
- `deser4` takes one half's slicer outputs `d` (data) and `e` (error), shifts on `ck`
  (even half) and loads `q3..q0` and `qe` on `ck200`. Its file states which q bit is the
  oldest and which data bit `qe` belongs to.

## Wire loads
Each cell carries explicit wire-load capacitors on its output ports (ideal `c` elements,
commented as wire load), until the block is drawn and extracted.

## Logic and model
The contract between the logic (`rtl/`), the real-number model (`model/`) and the benches
that measure the model's parameters (`benches/`). Fixed before either was written.

### Modes
`rtl/dubxcan_pkg.sv` holds the one boost code of each mode (design review N4): the mode
register selects it, and every bench takes it from there (benches read the
`BOOST_LONG` / `BOOST_SHORT` lines of that file; no bench chooses a boost).

| mode  | channel    | boost code |
|-------|------------|------------|
| long  | chan_long  | 5          |
| short | chan_short | 1          |

### Clocks and reset
| signal      | what                                                                 |
|-------------|----------------------------------------------------------------------|
| `clk`       | the logic's common 100 MHz: the clock lane's own ÷8, before the delay lines |
| `rst_n`     | active low, asserted asynchronously, released synchronously to `clk` |
| `ck200[i]`  | lane i's ck200 from its own clk_div (after its delay line): 200 MHz, phase unknown to `clk` |

### Per-lane buses
Buses of eight lanes are flat: lane i's field of width W is `bus[i*W +: W]`.

From each lane (launched by rising `ck200[i]`, read by the logic on the next rising edge):

| port        | width | meaning                                                            |
|-------------|-------|--------------------------------------------------------------------|
| `rx_qe`     | 4     | even half's word: bit 3 the oldest even bit, bit 0 the newest      |
| `rx_qee`    | 1     | even error slicer's decision at the same sampling edge as `rx_qe[0]` |
| `rx_qo`     | 4     | odd half's word, same order                                        |
| `rx_qoe`    | 1     | odd error slicer's decision at `rx_qo[0]`'s edge                   |

Line order within the 8 bits of one ck200 word is either e3 o3 e2 o2 e1 o1 e0 o0 or
o3 e3 o2 e2 o1 e1 o0 e0 (oldest first); which one depends on the sampling phase and is
found by the checker (alignment). A decision is 1 when the summer output (p - n) exceeds
the slicer's threshold.

To each lane (registered in `ck200[i]`'s domain; a lane's codes change only there):

| port        | width | meaning                                                            |
|-------------|-------|--------------------------------------------------------------------|
| `boost`     | 3     | ctle and xt_shape boost code (the mode's)                          |
| `cal`       | 1     | 1: ctle input on vmid (offset calibration)                         |
| `wgt`       | 6     | crosstalk weight code, unsigned (all four xt_gm tails)             |
| `tap`       | 6     | DFE tap magnitude code (both dfe_tap tails)                        |
| `tap_s`     | 1     | DFE tap sign: 0 subtracts +tap x d[k-1] (cancels h1 > 0), 1 adds it (cancels h1 < 0) |
| `dly`       | 7     | delay-line code, binary; moves one LSB per ck200 cycle             |
| `trim_de`   | 6     | even data slicer trim, two's complement -32..31                    |
| `trim_ee`   | 6     | even error slicer trim                                             |
| `trim_do`   | 6     | odd data slicer trim                                               |
| `trim_eo`   | 6     | odd error slicer trim                                              |
| `lvl`       | 8     | error slicers' level magnitude, unsigned (shared by both halves)   |
| `lvl_se`    | 1     | even error slicer's level sign, 1 = negative                       |
| `lvl_so`    | 1     | odd error slicer's level sign                                      |

Threshold of a slicer, input-referred: `trim x LSB_T + (ls ? -1 : +1) x lvl x LSB_L`
(cells/thr_dac.sp); data slicers take trim only.

To the model's transmitters (in `clk`'s domain): `tx_word` (16 bits a lane a `clk` cycle,
bit 15 sent first), each lane's PRBS7 (x^7 + x^6 + 1) from its own seed.

### The model's parameters
One text file per corner and channel, written by the measuring bench and read by the
model at time 0 (`+params=FILE`); `#` starts a comment; a line is a key and its values.

| key              | values                | meaning                                          |
|------------------|-----------------------|--------------------------------------------------|
| `corner`         | name                  | the corner the numbers were measured at          |
| `channel`        | long / short          |                                                  |
| `boost`          | code                  | the boost code the pulses were measured at       |
| `ui_ps`          | 625                   |                                                  |
| `grid_ps`        | step                  | time step of every pulse below                   |
| `npts`           | n                     | points in each pulse                             |
| `pulse D`        | n values, V           | even summer output (p - n) for a one-bit 1 on conductor offset D (-2..2; 0 the victim) against all-zero, weight and tap at code 0; t = 0 at the bit's launch edge of the TX clock |
| `branch D`       | n values, V           | the canceller's share at weight code 32: that pulse at code 32 less `main_gain` at 32 times the pulse at code 0 |
| `wlaw`           | 64 values             | the branch's gain at each weight code over its gain at code 32 |
| `main_gain`      | 64 values             | the main path's gain at each weight code over code 0 (the victim's pulse with xt_shape's inputs held); it scales every pulse, so a scaled coupling scales only the canceller's share |
| `kick_t0_ps`     | ps                    | first point of the kickback, from the even sampling instant |
| `kick_n`         | n                     | points of the kickback, on the pulses' grid       |
| `kick_c`         | n values, V           | the even data and error slicers' kickback at the summer output that does not follow their decisions (clocked less held) |
| `kick_s`         | n values, V           | one slicer's kickback times its decision (+1 or -1) |
| `tap_v`          | 64 values, V          | summer step (p - n) when the opposite decision goes 0 to 1, at each tap code, settled, tap_s = 0 |
| `tap_settle`     | fraction              | share of the settled tap step reached at the sampling instant |
| `lsb_trim_v`     | V                     | trim LSB, input-referred                         |
| `lsb_level_v`    | V                     | level LSB, input-referred                        |
| `dly_ps`         | 128 values, ps        | even slicer's sampling instant at each delay code, from the TX clock's launch edge (clock lane, clk_rx, delay line, clk_buf and the StrongARM's own sampling delay) |
| `odd_ps`         | ps                    | odd slicer's sampling instant after the even one (about one UI) |

### The logic's top (`rtl/dubxcan_logic.sv`)
```
module dubxcan_logic #(parameter int N = 8) (
  input  logic            clk, rst_n,
  // APB (clk domain): 12-bit byte address, 32-bit data
  input  logic            psel, penable, pwrite,
  input  logic [11:0]     paddr,
  input  logic [31:0]     pwdata,
  output logic [31:0]     prdata,
  output logic            pready, pslverr,
  // lanes
  input  logic [N-1:0]    ck200,
  input  logic [N*4-1:0]  rx_qe, rx_qo,
  input  logic [N-1:0]    rx_qee, rx_qoe,
  output logic [N*3-1:0]  boost,
  output logic [N-1:0]    cal, tap_s, lvl_se, lvl_so,
  output logic [N*6-1:0]  wgt, tap, trim_de, trim_ee, trim_do, trim_eo,
  output logic [N*7-1:0]  dly,
  output logic [N*8-1:0]  lvl,
  output logic [N*16-1:0] tx_word,
  output logic            irq            // training done or a flag raised
);
```

### The model's top (`model/link_model.sv`)
The same lane buses, mirrored: it takes `clk`, `rst_n`, `tx_word` and every code bus, and
gives `ck200`, `rx_qe`, `rx_qo`, `rx_qee`, `rx_qoe`. Plusargs: `+params=FILE` (above),
`+cases=FILE` (per-lane test conditions: slicer and front-end offsets, a dead lane, a
coupling scale; `tests/cases/`), `+seed=N` (noise).
