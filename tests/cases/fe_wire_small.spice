* a small extracted rx_frontend for tests/test_layout.py: every signal net with a capacitor
* to vss, ctp and ctn coupled to each other, sume_p coupled to a source net, one value in
* exponent form, one on a continuation line, and a capacitor outside the cell that must
* not count
.subckt other ctp vss
C90 ctp vss 100f
.ends other
.subckt rx_frontend sume_p sume_n sumo_p sumo_n vss
X0 sume_n ctp xsume_sp vss sg13_lv_nmos w=2u l=0.13u m=8
Cg0 ctp vss 10f
Cg1 ctn vss 11f
Cg2 xlp vss 3f
Cg3 xln vss 3f
Cg4 xrp vss 4f
Cg5 xrn vss 4e-15
Cg6 sume_p vss 5f
Cg7 sume_n vss 6f
Cg8 sumo_p vss 7f
Cg9 sumo_n
+ vss 8.5f
C10 ctp ctn 2f
C11 sume_p xsume_sp 1.5f
.ends rx_frontend
