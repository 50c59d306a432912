* rx_frontend: the receiver's analog front end of one lane.
* Termination, CTLE, the two crosstalk shapers (left and right neighbour), the even and
* odd summers, each with two crosstalk transconductors (one per neighbour) and a DFE tap,
* and the six current DACs that set the weight and tap tails. Wiring only: every block
* is a cell under cells/. The sub-blocks keep their own supply pins (vdd_term .. vdd_dac),
* so that the level above reads each one's current; the layout draws them apart.
*
* Ports
*   pad         victim's receiver pad          padl, padr  neighbours' receiver pads
*   dfe_e/eb    even data slicer q/qb: the tap of the ODD summer (previous bit is even)
*   dfe_o/ob    odd data slicer q/qb: the tap of the EVEN summer
*   sume_p/n    even summer output             sumo_p/n   odd summer output
*   vmid        the termination's mid-rail (out, for probing)
*   b2..b0      boost code (ctle and both shapers)   cal  ctle input to vmid
*   w5..w0      crosstalk weight code (all four xt_gm tails)
*   h5..h0      DFE tap code (both taps)   hs  its sign: 0 cancels h1 > 0, 1 cancels h1 < 0
*   ibn         bias from bias_gen
*   vdd_term vdd_ctle vdd_xts vdd_sume vdd_sumo vdd_dac   supplies of the sub-blocks
.subckt rx_frontend pad padl padr dfe_e dfe_eb dfe_o dfe_ob sume_p sume_n sumo_p sumo_n vmid
+ b2 b1 b0 cal w5 w4 w3 w2 w1 w0 h5 h4 h3 h2 h1 h0 hs ibn
+ vdd_term vdd_ctle vdd_xts vdd_sume vdd_sumo vdd_dac vss
xterm pad vmid vdd_term vss rx_term
xctle pad vmid ctp ctn b2 b1 b0 cal ibn vdd_ctle vss ctle
xxsl padl vmid xlp xln b2 b1 b0 ibn vdd_xts vss xt_shape
xxsr padr vmid xrp xrn b2 b1 b0 ibn vdd_xts vss xt_shape
* even half: main pair, both neighbours' branches (crossed: they subtract the far-end
* crosstalk), the tap driven by the odd decision
xsume ctp ctn sume_p sume_n xte_p xte_n ibn vdd_sume vss summer
xgel xlp xln xte_n xte_p tel vdd_sume vss xt_gm
xger xrp xrn xte_n xte_p ter vdd_sume vss xt_gm
xtpe dfe_o dfe_ob hs sume_p sume_n tte vdd_sume vss dfe_tap
* odd half
xsumo ctp ctn sumo_p sumo_n xto_p xto_n ibn vdd_sumo vss summer
xgol xlp xln xto_n xto_p tol vdd_sumo vss xt_gm
xgor xrp xrn xto_n xto_p tor vdd_sumo vss xt_gm
xtpo dfe_e dfe_eb hs sumo_p sumo_n tto vdd_sumo vss dfe_tap
* tails: four weight DACs (k=2 units a code: with xt_shape at about 0.36 of the ctle and the
* summer's cascoded branches, k=4 put the long channel's weight near code 10 and the short
* channel's at 0-1), two tap DACs (k=1)
xdel w5 w4 w3 w2 w1 w0 ibn tel vdd_dac vss idac k=2
xder w5 w4 w3 w2 w1 w0 ibn ter vdd_dac vss idac k=2
xdol w5 w4 w3 w2 w1 w0 ibn tol vdd_dac vss idac k=2
xdor w5 w4 w3 w2 w1 w0 ibn tor vdd_dac vss idac k=2
xdte h5 h4 h3 h2 h1 h0 ibn tte vdd_dac vss idac
xdto h5 h4 h3 h2 h1 h0 ibn tto vdd_dac vss idac
.ends rx_frontend
