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

Run: `signoff sim signoff/crossed.toml txdrv term bias ctle_ac r2_headroom r2_clk summer
idac dfe_loop slicer duty txmux clkdiv deser dlystep --corner
ss_cold_high,ff_hot_low,ss_fast_rc,ff_slow_rc -j 2` (`make crossed` runs the same), on commit
873889d, 2026-12-20, started at 18:55 at the lowest priority beside the sign-off run. When
this page was written the benches txdrv, term, bias, ctle_ac and r2_headroom had finished at
all four corners and summer at two; r2_clk and the benches after it had not: **the run is
not complete**, and the rest is not recorded here.

## 2. What failed

The rows below missed at a crossed corner; every other row of the finished benches was met
there. None is mended yet; each stays open with the crossed-corners issue.

| row                 | limit      | ss_cold_high | ff_hot_low | ss_fast_rc | ff_slow_rc | cause, as far as read                                      |
|---------------------|------------|--------------|------------|------------|------------|------------------------------------------------------------|
| ctle_peaking        | >= 8 dB    | 9.19         | 7.92       | 7.27       | 9.97       | fast passives shrink the boost network's zero against the slow or hot pair's gm |
| r2_headroom         | >= 0 mV    | 10.7         | -15.2      | -46.9      | 55.3       | xt_shape's first stage (as at slow_cold) with the pad 0.27 vdd from vmid at the low supply |
| summer_cm_high      | <= 0.78 V  | 0.808        | 0.725      | not run    | not run    | the CM reference's diode tracks the supply at ss only when the supply is low |
| summer_cm_low       | >= 0.72 V  | 0.798        | 0.708      | not run    | not run    | the same reference at ff and 125 °C                        |
| xt_shape_err        | <= 10 %    | 216          | 186        | 200        | 226        | as at every locked corner (design review N1, open)        |
| xt_shape_delay      | +-10 ps    | +30.3        | +36.3      | +42.0      | +23.7      | as at the locked corners (open)                            |

Met at all four: tx_rout_up and tx_rout_dn (45.7-53.6 ohm), tx_rout_match (at most 4.98 %,
ff_hot_low), term_r (45.8-54.2 ohm), term_vmid, bias_current (-17.8 to +23.2 %: the passives
against the transistors take it close to its ±25 %), ctle_dc_gain (-1.2 to -2.5 dB).
