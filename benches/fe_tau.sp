* ============================================================================
* fe_tau -- summer output time constant, even and odd, on the drawn front end
* ============================================================================
* rx_frontend as signoff supplies it (extracted), biased as in the lane: each pad fed from
* vdd/2 through 50 ohm (a TX's Thevenin) with 150 fF of pad; ibn as doc/interfaces.md
* says, 20 uA into a 2/0.5 um diode (bias_gen's: the cell holds only mirror gates on ibn).
* Trained codes: boost 5, cal 0, weight 20, tap 10, hs 0; dfe_e, dfe_o high. Two slicer
* inputs on each summer output, 20 fF a side. A differential ac current into one summer's
* outputs at a time gives its output impedance; tau = 1/(2 pi f-3dB) as benches/summer.sp.
* Prints: tau_even_ps, tau_odd_ps, tau_worst_ps (the larger; budget 90 ps), supply_ma
* (the six supplies and ibn's 20 uA; 6 mA is the pad termination's leg to vdd), and
* ctle_peak_db: the ctle's differential output (ctp, ctn) at 800 MHz over 1 MHz at the
* highest boost code, ac into the victim's pad alone, loaded by the summers as drawn.

* ---- supplies: one per sub-block, each through an ammeter ----------------------------
vdd      vdd       0  {vdd}
vterm    vdd  vdd_term  0
vctle    vdd  vdd_ctle  0
vxts     vdd  vdd_xts   0
vsume    vdd  vdd_sume  0
vsumo    vdd  vdd_sumo  0
vdac     vdd  vdd_dac   0
iref     vdd  ibn       20u
xd       ibn  ibn  0  0  sg13_lv_nmos w=2u l=0.5u ng=1 m=1   $ bias_gen's reference diode

* ---- pads: TX Thevenin at vdd/2 and the pad capacitance ------------------------------
vtx      tx   0    {vdd/2}
vtxv     txv  0    dc {vdd/2} ac 0
rtx      txv  pad    50
rtxl     tx   padl   50
rtxr     tx   padr   50
cpad     pad  0     150f
cpadl    padl 0     150f
cpadr    padr 0     150f

* ---- decisions and codes: boost 101, cal 0, weight 010100, tap 001010, hs 0 ----------
vhi      hi   0    {vdd}
vlo      lo   0    0
vb1      b1   0    0

* ---- the block -----------------------------------------------------------------------
xfe pad padl padr hi lo hi lo sume_p sume_n sumo_p sumo_n vmid
+ hi b1 hi lo
+ lo hi lo hi lo lo
+ lo lo hi lo hi lo lo ibn
+ vdd_term vdd_ctle vdd_xts vdd_sume vdd_sumo vdd_dac 0 rx_frontend

* ---- slicer loads: two slicers a side, 10 fF each ------------------------------------
csep     sume_p  0  20f
csen     sume_n  0  20f
csop     sumo_p  0  20f
cson     sumo_n  0  20f

* ---- test currents into the outputs (ac only) ----------------------------------------
iep      0  sume_p  dc 0 ac 0
ien      0  sume_n  dc 0 ac 0
iop      0  sumo_p  dc 0 ac 0
ion      0  sumo_n  dc 0 ac 0

.control
set num_threads=1
* ---- operating point: total supply current ----
op
let supply_ma = -1000*vdd#branch
set isup = "$&supply_ma"
* vdd's value kept as text: in the ac plots below the vector vdd is the node's ac value
let vddv = v(vdd)
set vddt = "$&vddv"
* ---- even summer: differential current into sume_p/n ----
alter iep ac = 0.5
alter ien ac = -0.5
ac dec 40 1e6 20e9
let ze = abs(v(sume_p) - v(sume_n))
let ze3 = ze[0]/sqrt(2)
let tau_even_ps = 0
meas ac f3_even when ze = ze3 fall = 1
let tau_even_ps = 1e12/(2*pi*f3_even)
set tau_e = "$&tau_even_ps"
alter iep ac = 0
alter ien ac = 0
* ---- odd summer: differential current into sumo_p/n ----
alter iop ac = 0.5
alter ion ac = -0.5
ac dec 40 1e6 20e9
let zo = abs(v(sumo_p) - v(sumo_n))
let zo3 = zo[0]/sqrt(2)
let tau_odd_ps = 0
meas ac f3_odd when zo = zo3 fall = 1
let tau_odd_ps = 1e12/(2*pi*f3_odd)
set tau_o = "$&tau_odd_ps"
alter iop ac = 0
alter ion ac = 0
* ---- ctle peaking: boost 7, ac into the victim's pad ----
alter vb1 dc = $vddt
alter vtxv ac = 1
ac dec 20 1e6 1e9
let hcdb = db(v(xfe.ctp) - v(xfe.ctn))
meas ac g800 find hcdb at=800e6
let ctle_peak_db = g800 - hcdb[0]
set pk = "$&ctle_peak_db"
* ---- figures: printed only once every measure has a value ----
compose taus values $tau_e $tau_o
let tau_worst_ps = vecmax(taus)
if $tau_e > 0 and $tau_o > 0
  echo "supply_ma = $isup"
  echo "tau_even_ps = $tau_e"
  echo "tau_odd_ps = $tau_o"
  echo "tau_worst_ps = $&tau_worst_ps"
  echo "ctle_peak_db = $pk"
else
  echo "Error: fe_tau: no -3 dB point of the output impedance below 20 GHz"
end
.endc
.end
