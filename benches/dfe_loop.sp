* ============================================================================
* dfe_loop -- DFE loop timing: odd clock edge to the even summer, both tap signs
* ============================================================================
* Design review R6 and N3: from the odd sampling edge to 90 % of the tap step at the even
* summer output within 520 ps (625 ps less 105 ps of margin), 10 mV in, either tap sign.
* The odd edge is the lane's own: an ideal 800 MHz CMOS clock into dly_line at code 0,
* then clk_buf, whose ck clocks the even slicers and ckb the odd ones.
* Odd summer output (stand-in): -10 mV, +10 mV for one period, -10 mV, changed at ck's
* rising edge (mid of ckb's low phase) by an ideal two-flop pattern clocked by ck, so q
* rises at one odd edge and falls at the next at every corner's clock delay.
* Even summer as in the lane: dfe_tap at code 63, two xt_gm (k = 2, code 32), and the
* even data and error slicers on its outputs; its main input held at 0.85 V, zero
* differential, so the tap step is all that moves it. Runs tap sign 0, then 1; a step of
* the wrong sign, a decision or an edge not found, fails the bench.
* ibn as doc/interfaces.md says until bias_gen exists: ideal 20 uA into a 2/0.5 um diode.
.include cells/summer.sp
.include cells/xt_gm.sp
.include cells/dfe_tap.sp
.include cells/idac.sp
.include cells/slicer.sp
.include cells/thr_dac.sp
.include cells/thr_trim.sp
.include cells/dly_line.sp
.include cells/clk_buf.sp
vdd  vdd 0 {vdd}
vss  vss 0 0
iref vdd ibn 20u
xd   ibn ibn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* ---- clock: dly_line at code 0, clk_buf --------------------------------------
* starts high, so ckb starts low: the odd slicer holds its .ic state in precharge
vclk   clk 0 pulse({vdd} 0 0.2n 30p 30p 595p 1.25n)
xdly   clk ckd vss vss vss vss vss vss vss vdd vss dly_line
xbuf   ckd ck ckb vdd vss clk_buf
cl_ck  ck  0 15f                    ; even deser4 10 fF, clk_div 5 fF
cl_ckb ckb 0 10f                    ; odd deser4
* code 0 leaves the line's switched units floating at DC (as bench duty)
.options rshunt=1e12
* ---- tap sign (altered per run) --------------------------------------------
vsel ssel 0 0
bs   s 0 v = {vdd}*v(ssel)
* ---- odd summer output: one +10 mV bit, launched on ck's rising edge -------
vgo  go 0 pwl(0 0 2.5n 0 2.52n {vdd})
aad  [ck go] [ck_d go_d] adcb
aq1  go_d ck_d null null q1 q1b dffm
aq2  q1   ck_d null null q2 q2b dffm
aan  [q1 q2b] pls_d andm
ada  [pls_d] [pls] dacb
.model adcb adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model dffm d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model andm d_and(rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
bop  op_in 0 v = 0.75 + (0.02*v(pls) - 0.01)/2
bon  on_in 0 v = 0.75 - (0.02*v(pls) - 0.01)/2
* ---- odd data and error slicers ----------------------------------------------
xso  op_in on_in thpo thno ckb dodd doddb vdd vss slicer
xto  vss vss vss vss vss vss thpo thno vdd vss thr_trim
xsoe op_in on_in thpe thne ckb eodd eoddb vdd vss slicer
xtoe vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss thpe thne vdd vss thr_dac
* ---- even summer with its branches -------------------------------------------
vie_p inp_e 0 0.85
vie_n inn_e 0 0.85
xse  inp_e inn_e outp outn xtp xtn ibn vdd vss summer
xtap dodd doddb s outp outn ttail vdd vss dfe_tap
xit  vdd vdd vdd vdd vdd vdd ibn ttail vdd vss idac
vxc  xc 0 0.85
xgl  xc xc xtp xtn tl vdd vss xt_gm
xgr  xc xc xtp xtn tr vdd vss xt_gm
xil  vdd vss vss vss vss vss ibn tl vdd vss idac k=2
xir  vdd vss vss vss vss vss ibn tr vdd vss idac k=2
* ---- even data and error slicers: their input load and kickback ---------------
xsd  outp outn thpd thnd ck qd qdb vdd vss slicer
xtd  vss vss vss vss vss vss thpd thnd vdd vss thr_trim
xsr  outp outn thpr thnr ck qr qrb vdd vss slicer
xtr  vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss thpr thnr vdd vss thr_dac
* the odd slicer's latch starts in the state its -10 mV decisions give, so the even
* summer's CM loop starts settled with the tap on
.ic v(dodd)=0 v(doddb)={vdd}
.control
set num_threads=1
foreach sgn 0 1
  alter vsel dc = $sgn
  tran 2p 6.8n
  let vh = 0.5*v(vdd)[0]
  set vhs = "$&vh"
  let vd = v(outp) - v(outn)
  let tp = -1
  let tq1 = -1
  let tq2 = -1
  meas tran tp when v(pls) = 0.5 rise = 1
  set tps = "$&tp"
  meas tran tq1 when v(dodd) = $vhs rise = 1 from = $tps
  set tq1s = "$&tq1"
  meas tran tq2 when v(dodd) = $vhs fall = 1 from = $tq1s
  if (tp < 0) | (tq1 < tp) | (tq2 < tq1)
    echo "error: the odd data slicer did not decide 0, 1, 0 (sign $sgn)"
    quit 1
  end
  foreach edge 1 2
    let tq = tq{$edge}
    let tfr = tq - 0.7n
    set tfrs = "$&tfr"
    let tck = -1
    meas tran tck when v(ckb) = $vhs rise = 1 from = $tfrs
    if (tck < 0) | (tck > tq)
      echo "error: no odd clock edge within 700 ps before the decision (sign $sgn, edge $edge)"
      quit 1
    end
    set tcks = "$&tck"
    let tb = tck - 10p
    let ta = tck + 1.2n
    set tbs = "$&tb"
    set tas = "$&ta"
    let vb = 99
    let va = 99
    meas tran vb find vd at = $tbs
    meas tran va find vd at = $tas
    if (abs(vb) > 9) | (abs(va) > 9)
      echo "error: the summer output before or after the step was not measured (sign $sgn, edge $edge)"
      quit 1
    end
    let pol = (1 - 2*$sgn)*(2*$edge - 3)
    if (va - vb)*pol < 0
      echo "error: the tap step has the wrong sign (sign $sgn, edge $edge)"
      quit 1
    end
    let v90 = vb + 0.9*(va - vb)
    set v90s = "$&v90"
    let t90 = -1
    if va > vb
      meas tran t90 when vd = $v90s rise = 1 from = $tcks
    else
      meas tran t90 when vd = $v90s fall = 1 from = $tcks
    end
    if t90 < 0
      echo "error: the summer output did not reach 90 % of the step (sign $sgn, edge $edge)"
      quit 1
    end
    let lp = (t90 - tck)*1e12
    let cq = (tq - tck)*1e12
    let sp = (t90 - tq)*1e12
    let st = 1000*(va - vb)
    set lp_{$sgn}_{$edge} = "$&lp"
    set cq_{$sgn}_{$edge} = "$&cq"
    set sp_{$sgn}_{$edge} = "$&sp"
    set st_{$sgn}_{$edge} = "$&st"
  end
end
let dfe_loop_s0_ps = max($lp_0_1, $lp_0_2)
let dfe_loop_s1_ps = max($lp_1_1, $lp_1_2)
let dfe_loop_ps = max(dfe_loop_s0_ps, dfe_loop_s1_ps)
let dfe_margin_ps = 625 - dfe_loop_ps
let odd_tcq_ps = max(max($cq_0_1, $cq_0_2), max($cq_1_1, $cq_1_2))
let tap_step_ps = max(max($sp_0_1, $sp_0_2), max($sp_1_1, $sp_1_2))
let tap_step_s0_mv = $st_0_1
let tap_step_s1_mv = $st_1_1
echo "dfe_loop_ps = $&dfe_loop_ps"
echo "dfe_margin_ps = $&dfe_margin_ps"
echo "dfe_loop_s0_ps = $&dfe_loop_s0_ps"
echo "dfe_loop_s1_ps = $&dfe_loop_s1_ps"
echo "dfe_loop_s0_rise_ps = $lp_0_1"
echo "dfe_loop_s0_fall_ps = $lp_0_2"
echo "dfe_loop_s1_rise_ps = $lp_1_1"
echo "dfe_loop_s1_fall_ps = $lp_1_2"
echo "odd_tcq_ps = $&odd_tcq_ps"
echo "tap_step_ps = $&tap_step_ps"
echo "tap_step_s0_mv = $&tap_step_s0_mv"
echo "tap_step_s1_mv = $&tap_step_s1_mv"
.endc
.end
