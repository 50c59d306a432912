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
| summer `outp`/`outn` | summer load; xt_gm and dfe_tap add currents here | differential, CM 0.75 V; `outp` rises with the pad |
| xt_gm / dfe_tap `itail` | idac `iout` sinks the tail current | |
| dfe_tap `dp`/`dn` | opposite half's data slicer `q`/`qb` | CMOS; `dp` = 1 pulls summer `outp` down (subtracts h1 x d[k-1]) |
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
