* tx_drv: single-ended line driver, 50 ohm source.
* Ports: a pad vdd vss (architecture order).  pad follows a (non-inverting):
* three pre-driver inverters plus the final inverter are four inversions.
* Rout is set mostly by the series rppd (about 44 ohm at tt); the final
* inverter adds about 6 ohm, so the MOS corner spread (0.7x..1.4x) moves Rout
* little.  rppd heads (35 ohm.um/w, tc -950 ppm/K) trim the sheet's drift.
* Measured (bench txdrv, signoff sim): Rout up/down 49.9/49.9 ohm tt,
* 56.2/56.4 slow, 54.6/53.9 slow_cold, 44.3/45.2 fast; 10-90 % edge at the pad
* 39 ps tt, 57 ps slow; Cin(a) 11.8 fF tt.
.subckt tx_drv a pad vdd vss
* pre-driver taper, about x4 a stage; stage 1 sets Cin(a) near 12 fF
xp1 n1 a  vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1   $ p/n 3: mid-rail threshold
xn1 n1 a  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=18u  l=0.13u ng=4   $ x4
xn2 n2 n1 vss vss sg13_lv_nmos w=6u   l=0.13u ng=2
xp3 n3 n2 vdd vdd sg13_lv_pmos w=68u  l=0.13u ng=16  $ x4 into the 445 um final gate;
xn3 n3 n2 vss vss sg13_lv_nmos w=27u  l=0.13u ng=6   $ p/n 2.5 nulls rise/fall delay skew (<3 ps)
* final inverter: about 6 ohm each way at tt (triode: nmos 630, pmos 2040 ohm.um)
xp4 drv n3 vdd vdd sg13_lv_pmos w=340u l=0.13u ng=68 $ 6.0 ohm; p/n 3.2 equalises up and down
xn4 drv n3 vss vss sg13_lv_nmos w=105u l=0.13u ng=21 $ 6.0 ohm
* series rppd: 4 x (w=3u l=1.76u) = about 44 ohm; 12 um of width keeps the
* 6 mA line current at 0.5 mA/um (kit limit 1.2 mA/um)
xr1 drv pad vss rppd w=3u l=1.76u m=4
* wire load, removed when drawn: driver to bump route
cw pad vss 20f
.ends tx_drv
