* clock_lane: the forwarded clock. Wiring only.
* clock_tx: a tx_mux2 with d_e = 1 and d_o = 0, so the clock leaves with the data's launch
* delay, and the same 50 ohm driver as a data lane.
.subckt clock_tx ck ckb pad vdd vss
vi_mux vdd vdd_mux 0
vi_drv vdd vdd_drv 0
xmux vdd_mux vss ck ckb y vdd_mux vss tx_mux2
xdrv y pad vdd_drv vss tx_drv
.ends clock_tx

* clock_rx: the clock pad's termination and the self-referenced clock receiver; clk is the
* CMOS forwarded clock that every lane's delay line takes.
.subckt clock_rx pad clk vdd vss
vi_term vdd vdd_term 0
vi_crx  vdd vdd_crx 0
xterm pad vmid vdd_term vss rx_term
xcrx pad clk vdd_crx vss clk_rx
.ends clock_rx
