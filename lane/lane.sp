* lane: one data lane, transmitter and receiver. Wiring only.
*
* lane_tx: the half-rate 2:1 mux and the 50 ohm driver.
*   d_e d_o  even and odd data (CMOS, 800 Mb/s each)   ck ckb  the TX half-rate clock
.subckt lane_tx d_e d_o ck ckb pad vdd vss
vi_mux vdd vdd_mux 0
vi_drv vdd vdd_drv 0
xmux d_e d_o ck ckb y vdd_mux vss tx_mux2
xdrv y pad vdd_drv vss tx_drv
.ends lane_tx

* lane_rx: the receiver of one lane: front end, two halves, bias, and the lane's own
* clock path (delay line, buffers, divider) from the forwarded clock clk (CMOS, from the
* clock lane's clk_rx). Even slicers sample on ck's rising edge, odd ones on ckb's.
*   h5..h0 hs  DFE tap code and its sign (both taps)
*   c6..c0  delay code       rst  divider reset (shared by all lanes)
*   de*, ee*, do*, eo*  data and error slicer trims, even and odd half
*   l7..l0 lse lso  error slicer level, its sign on the even and the odd half
.subckt lane_rx pad padl padr clk rst
+ b2 b1 b0 cal w5 w4 w3 w2 w1 w0 h5 h4 h3 h2 h1 h0 hs c6 c5 c4 c3 c2 c1 c0
+ de5 de4 de3 de2 de1 de0 ee5 ee4 ee3 ee2 ee1 ee0 do5 do4 do3 do2 do1 do0 eo5 eo4 eo3 eo2 eo1 eo0
+ l7 l6 l5 l4 l3 l2 l1 l0 lse lso
+ qe3 qe2 qe1 qe0 qee qo3 qo2 qo1 qo0 qoe ck200 vdd vss
vi_bias vdd vdd_bias 0
xbias ibn vdd_bias vss bias_gen
vi_term vdd vdd_term 0
vi_ctle vdd vdd_ctle 0
vi_xts  vdd vdd_xts 0
vi_sume vdd vdd_sume 0
vi_sumo vdd vdd_sumo 0
vi_dac  vdd vdd_dac 0
xfe pad padl padr d_e d_eb d_o d_ob sume_p sume_n sumo_p sumo_n vmid
+ b2 b1 b0 cal w5 w4 w3 w2 w1 w0 h5 h4 h3 h2 h1 h0 hs ibn
+ vdd_term vdd_ctle vdd_xts vdd_sume vdd_sumo vdd_dac vss rx_frontend
xck clk rst c6 c5 c4 c3 c2 c1 c0 ck ckb ck400 ck200 ck100 vdd vss rx_clock
xhe sume_p sume_n ck ck400 ck200 de5 de4 de3 de2 de1 de0 ee5 ee4 ee3 ee2 ee1 ee0
+ l7 l6 l5 l4 l3 l2 l1 l0 lse d_e d_eb e_e qe3 qe2 qe1 qe0 qee vdd vss rx_half
xho sumo_p sumo_n ckb ck400 ck200 do5 do4 do3 do2 do1 do0 eo5 eo4 eo3 eo2 eo1 eo0
+ l7 l6 l5 l4 l3 l2 l1 l0 lso d_o d_ob e_o qo3 qo2 qo1 qo0 qoe vdd vss rx_half
.ends lane_rx

* rx_clock: the lane's own clock path from the forwarded clock: delay line, buffers
* (ck, ckb) and the divider on ck.
.subckt rx_clock clk rst c6 c5 c4 c3 c2 c1 c0 ck ckb ck400 ck200 ck100 vdd vss
vi_dly  vdd vdd_dly 0
vi_buf  vdd vdd_buf 0
vi_div  vdd vdd_div 0
xdly clk ckd c6 c5 c4 c3 c2 c1 c0 vdd_dly vss dly_line
xbuf ckd ck ckb vdd_buf vss clk_buf
xdiv ck rst ck400 ck200 ck100 vdd_div vss clk_div
.ends rx_clock
