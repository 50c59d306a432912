# dubxcan: block benches at the crossed corners

## 1. What was run

Each block's bench once at the crossings that the specification's ranges allow (supply
1.2 V ±5 %, junction -40 to 125 °C), outside CI, from `signoff/crossed.toml` (it includes
the block benches and the project's rows of `signoff/blocks.toml`; the locked corners are
unchanged). The four crossed corners:

| corner       | process | vdd    | temp    | res, cap | what it crosses                    |
|--------------|---------|--------|---------|----------|------------------------------------|
| ss_cold_high | ss      | 1.26 V | -40 °C  | wcs      | slow and cold, at the high supply  |
| ff_hot_low   | ff      | 1.14 V | 125 °C  | bcs      | fast and hot, at the low supply    |
| ss_fast_rc   | ss      | 1.14 V | 125 °C  | bcs      | slow transistors, fast passives    |
| ff_slow_rc   | ff      | 1.26 V | -40 °C  | wcs      | fast transistors, slow passives    |

Run: `make crossed` (`signoff sim signoff/crossed.toml txdrv term bias ctle_ac r2_headroom r2_clk
summer idac dfe_loop slicer duty txmux clkdiv deser dlystep --corner
ss_cold_high,ff_hot_low,ss_fast_rc,ff_slow_rc -j 2 --out build/crossed`), 2026-12-20 23:09 to
2026-12-21 00:56, on commit f1f6dec with two bench decks edited in the working tree (the slicer
and offset benches' operating-point options; cells as committed but for comments). Every bench ran at all four
crossed corners; the figures below are that run's `spec/values.csv` and `spec/table.md`. An
earlier partial run (commit 873889d, 2026-12-20) gave the same figures for the benches it
finished.

## 2. What failed

The rows below missed at a crossed corner; every other row was met at all four. None is
mended: each is listed here, and the rows that also miss at a locked corner stand on the open
list with their locked-corner figures.

| row                 | limit      | ss_cold_high | ff_hot_low | ss_fast_rc | ff_slow_rc | cause, as far as read                                      |
|---------------------|------------|--------------|------------|------------|------------|------------------------------------------------------------|
| ctle_peaking        | >= 8 dB    | 9.19         | 7.92       | 7.27       | 9.97       | fast passives shrink the boost network's zero against the slow or hot pair's gm |
| r2_headroom         | >= 0 mV    | 10.7         | -15.2      | -46.9      | 55.3       | xt_shape's first stage (as at slow_cold) with the pad 0.27 vdd from vmid at the low supply |
| clock_duty_rx_short | <= 8 ps    | 7.45         | 11.5       | 9.70       | 7.98       | clk_rx's own duty error on the short channel's clock swing (as at slow and slow_cold) |
| summer_cm_low       | >= 0.72 V  | 0.798        | 0.708      | 0.763      | 0.733      | the CM reference's diode against the supply: low at ff, hot and low supply |
| summer_cm_high      | <= 0.78 V  | 0.808        | 0.725      | 0.781      | 0.744      | the same reference: high at ss with the high supply, and at ss_fast_rc by 0.8 mV |
| xt_shape_err        | <= 10 %    | 216          | 186        | 200        | 226        | as at every locked corner (design review N1, open)        |
| xt_shape_delay      | +-10 ps    | +30.3        | +36.3      | +42.0      | +23.7      | as at the locked corners (open)                            |

Also seen: the slicer bench's input-referred threshold search ran off its window at
ss_cold_high (`search_ok = 0`; its trim and level LSB figures there, 2.13 and 2.98 mV, are
not trusted); no row reads them, and the thr_dac monotonicity rows, read at DC, were met.

Met at all four: tx_rout_up and tx_rout_dn (45.7-53.6 ohm), tx_rout_match (at most 4.98 %,
ff_hot_low), term_r (45.8-54.2 ohm), term_vmid, bias_current (-17.8 to +23.2 %: the passives
against the transistors take it close to its ±25 %), ctle_dc_gain (-1.2 to -2.5 dB),
r2_headroom_clk (32-165 mV), clock_duty_rx_long (at most 7.3 ps), summer_tau (at most 86 ps),
summer_main (at least 155 mV), idac_dnl and idac_monotonic, dfe_loop (at most 408 ps,
ss_fast_rc) and dfe_tap_step (at most 138 ps), slicer_tcq (at most 247 ps, ss_fast_rc),
slicer_hold, thr_trim_monotonic, thr_level_monotonic, clock_duty (at most 10.8 ps), clock_skew,
txmux_edge (at most 93 ps), txmux_function, clkdiv_function, deser_function, deser_setup (at
least 310 ps), deser_hold, and r4_dly_step (no runt, no divider slip).

## 3. What it means for the product

The crossings add no new kind of failure: each miss is a row that already misses or sits near
its limit at a locked corner (xt_shape, clk_rx on the short channel's clock, the summer's CM
reference), made worse by the supply or by the passives against the transistors. The lane
benches (lane, xtalk, offset, model) were not run at the crossings: the crossings were run
with each block's shortest bench, and the lane's margin at the locked corners (eye at
least 416 mV) is far from the rows above. Mending the summer's CM reference (a supply-
independent reference) and xt_shape (design review N1) are the open work these rows point to.
