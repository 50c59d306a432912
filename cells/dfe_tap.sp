* dfe_tap: first-tap DFE branch. Current-steering NMOS pair on the opposite half's
* latched decision; its tail (h1) is sunk by an idac at itail.
* Ports: dp dn (slicer q/qb, CMOS), outp outn (to the summer's outputs), itail (idac iout),
*        vdd, vss. dp = 1 steers the tail into outp and pulls it down: the tap subtracts
*        h1 x d[k-1] (d = 1 read as +1).
* Tail from an idac with k = 1: h1 up to 115-125 mV differential at the summer output
* (bench summer, code 63; 86-96 mV with both weights at code 32, bench dfe_loop), against
* the 0.26 x main cursor (about 50 mV at fast) that 1.3 x the first post-cursor needs.
* Small devices: the gates swing rail to rail, so the full tail steers with any width;
* narrow fingers keep the drain and gate-drain capacitance (edge feedthrough) on the
* summer output small. 2/0.13 um carries the 160 uA full scale.
* Step at the summer output, q at 50 % to 90 % of the step: 127/146/150/113 ps at
* tt/slow/slow_cold/fast (bench dfe_loop; budget 35 + 210 ps).
.subckt dfe_tap dp dn outp outn itail vdd vss
xm1 outp dp itail vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
xm2 outn dn itail vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ends dfe_tap
