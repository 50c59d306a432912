dfe_loop: odd clock edge -> odd data slicer -> dfe_tap -> 90 % of the tap step at the even summer output
* Design review R6: the loop from the odd sampling edge to the even summer output must
* settle within the half period (625 ps) with >= 105 ps to spare (loop <= 520 ps).
* Odd data slicer: cells/slicer.sp with cells/thr_dac.sp at trim 0, level 0 (data slicer).
* Its input is a stand-in for the odd summer's output: an ideal differential source at
* CM 0.75 V, -10 mV / +10 mV / -10 mV, changed while ckb is low, so q goes 0 -> 1 at the
* second odd edge and 1 -> 0 at the third.
* Even summer: cells/summer.sp with its branches as in the lane: dfe_tap (code 63, the
* largest step), two xt_gm (weight idacs k = 4 at code 32) and the even data and error
* slicers (real cells, clocked by ck) on its outputs. Its main input is held at CM 0.85 V,
* zero differential, so the tap step is all that moves the even summer's outputs.
* ibn as doc/interfaces.md says until bias_gen exists: ideal 20 uA into a 2/0.5 um diode.
* Clocks: ck and ckb, 800 MHz CMOS, 30 ps edges; ckb rises at 1.0, 2.25, 3.5, 4.75 ns.
* Prints: dfe_loop_ps (worse of the two edges: ckb at 50 % to 90 % of the differential
* tap step at the even summer output), dfe_margin_ps = 625 - dfe_loop_ps, the rise and fall
* cases, odd_tcq_ps (ckb to q at 50 %), tap_step_ps (q at 50 % to the 90 % point) and
* tap_step_mv (the differential step, 2 x h1).
.include cells/summer.sp
.include cells/xt_gm.sp
.include cells/dfe_tap.sp
.include cells/idac.sp
.include cells/slicer.sp
.include cells/thr_dac.sp
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibn 20u
xd ibn ibn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vck ck 0 pulse(0 {vdd} 0.375n 30p 30p 595p 1.25n)
vckb ckb 0 pulse(0 {vdd} 1.0n 30p 30p 595p 1.25n)
* ---- odd data slicer (its input: the odd summer's output, stand-in) ----
vsig sig 0 pwl(0 -0.01 1.8n -0.01 1.85n 0.01 3.05n 0.01 3.1n -0.01)
bop op_in 0 v = 0.75 + v(sig)/2
bon on_in 0 v = 0.75 - v(sig)/2
xso op_in on_in thpo thno ckb dodd doddb vdd vss slicer
xto vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss thpo thno vdd vss thr_dac
* ---- even summer with its branches ----
vie_p inp_e 0 0.85
vie_n inn_e 0 0.85
xse inp_e inn_e outp outn ibn vdd vss summer
xtap dodd doddb outp outn ttail vdd vss dfe_tap
xit vdd vdd vdd vdd vdd vdd ibn ttail vdd vss idac
vxc xc 0 0.85
xgl xc xc outp outn tl vdd vss xt_gm
xgr xc xc outp outn tr vdd vss xt_gm
xil vdd vss vss vss vss vss ibn tl vdd vss idac k=4
xir vdd vss vss vss vss vss ibn tr vdd vss idac k=4
* even data and error slicers on the even summer's outputs (their input load and kickback)
xsd outp outn thpd thnd ck qd qdb vdd vss slicer
xtd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss thpd thnd vdd vss thr_dac
xsr outp outn thpr thnr ck qr qrb vdd vss slicer
xtr vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss thpr thnr vdd vss thr_dac
* the odd slicer's latch starts in the state its first decision (-10 mV) gives, so the
* even summer's CM loop starts settled with the tap on
.ic v(dodd)=0 v(doddb)={vdd}
.control
set num_threads=1
tran 2p 5.5n
let vd = v(outp) - v(outn)
let vh = 0.5*v(vdd)[0]
set vhs = "$&vh"
* ---- edge 2 (2.25 ns): q 0 -> 1, tap pulls outp down ----
meas tran tck2 when v(ckb) = $vhs rise = 2
meas tran tq2 when v(dodd) = $vhs rise = 1 from = 2.2n
meas tran vb2 find vd at = 2.24n
meas tran va2 find vd at = 3.45n
let v90a = vb2 + 0.9*(va2 - vb2)
meas tran t90a when vd = v90a fall = 1 from = 2.25n
* ---- edge 3 (3.5 ns): q 1 -> 0 ----
meas tran tck3 when v(ckb) = $vhs rise = 3
meas tran tq3 when v(dodd) = $vhs fall = 1 from = 3.45n
meas tran vb3 find vd at = 3.49n
meas tran va3 find vd at = 4.70n
let v90b = vb3 + 0.9*(va3 - vb3)
meas tran t90b when vd = v90b rise = 1 from = 3.5n
let loop_a = (t90a - tck2)*1e12
let loop_b = (t90b - tck3)*1e12
let dfe_loop_ps = max(loop_a, loop_b)
let dfe_margin_ps = 625 - dfe_loop_ps
let tcq_ps = max((tq2 - tck2)*1e12, (tq3 - tck3)*1e12)
let tap_step_ps = max((t90a - tq2)*1e12, (t90b - tq3)*1e12)
let tap_step_mv = 1000*max(abs(va2 - vb2), abs(va3 - vb3))
echo "dfe_loop_ps = $&dfe_loop_ps"
echo "dfe_margin_ps = $&dfe_margin_ps"
echo "dfe_loop_rise_ps = $&loop_b"
echo "dfe_loop_fall_ps = $&loop_a"
echo "odd_tcq_ps = $&tcq_ps"
echo "tap_step_ps = $&tap_step_ps"
echo "tap_step_mv = $&tap_step_mv"
.endc
.end
