* a small extracted netlist in Magic's form, written for tests/test_layout.py: two fingers
* of one transistor (drain and source swapped on the second), a resistor in three segments
* with a capacitor on each joint, a coupling under 1 fF, one to a supply, one between two
* signals above 1 fF, and a port on a joint that must stay
.subckt rx_frontend a b c vdd_x vss
X0 a g s vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X2 a j1 vss rppd l=10u w=0.5u b=0
X3 j1 j2 vss rppd l=10u w=0.5u b=0
X4 j2 b vss rppd l=10u w=0.5u b=0
X5 b c vss rppd l=5u w=0.5u b=0
X6 c s vss rppd l=5u w=0.5u b=0
Cw0 j1 vss 2f
Cw1 j2 g 4f
Cw2 a s 0.5f
Cw3 a vdd_x 3f
Cw4 a g 2f
Rfloat0 f 0 1e15
Cw5 f g 1f
.ends rx_frontend
