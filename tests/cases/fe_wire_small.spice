* a small extracted rx_frontend for tests/test_layout.py: every signal net with a capacitor
* to vss, ctp and ctn coupled to each other, sume_p coupled to a source net, one value in
* exponent form, one on a continuation line, and a capacitor outside the cell that must
* not count; then the level-shift nodes of the ctle and both shapers, 1f each to vss, with one
* gate pair coupled, one neighbour's pad on the ctle, and the shaper's vmid-side node on vmid,
* which is its own input and not a neighbour's signal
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
Cl0 xctle_gp vss 1f
Cl1 xctle_gn vss 1f
Cl2 xctle_mp vss 1f
Cl3 xctle_mn vss 1f
Cl4 xctle_xp vss 1f
Cl5 xctle_xn vss 1f
Cl6 xxsl_gp vss 1f
Cl7 xxsl_gn vss 1f
Cl8 xxsl_mp vss 1f
Cl9 xxsl_mn vss 1f
Cl10 xxsl_xp vss 1f
Cl11 xxsl_xn vss 1f
Cl12 xxsr_gp vss 1f
Cl13 xxsr_gn vss 1f
Cl14 xxsr_mp vss 1f
Cl15 xxsr_mn vss 1f
Cl16 xxsr_xp vss 1f
Cl17 xxsr_xn vss 1f
Cl20 xxsl_gp xxsl_gn 3f
Cl21 xctle_mn vss 20f
Cl22 xxsr_xn vss 30f
Cl23 padr xctle_xn 2.5f
Cl24 xxsl_mn vmid 4f
.ends rx_frontend
