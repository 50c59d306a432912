* ============================================================================
* bench_src -- the benches' CMOS source for TX clocks and data
* ============================================================================
* Not a product cell: the lane benches put one between each PWL and the TX input it
* drives, on the bench's own supply.
.subckt bench_src in out vdd vss
* a serialiser's last stage: flop output inverter, then an x4 buffer (n as sg13g2_buf_4);
* p 2.4x n in both, so rise and fall delays match and a ck, ckb pair stays within 2 ps
xp1 mid in  vdd vdd sg13_lv_pmos w=1.8u  l=0.13u ng=2
xn1 mid in  vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=7.2u  l=0.13u ng=4
xn2 out mid vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4
* wire load, the route to the TX input
cw out vss 10f
.ends bench_src
