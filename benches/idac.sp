idac transfer: 64 codes at two output voltages, DNL, monotonicity, LSB
* ibn made as doc/interfaces.md says until bias_gen exists: ideal 20 uA into a
* 2/0.5 um diode. Two DACs share it: xa's iout held at 0.65 V (dfe_tap common
* source), xb's at 0.30 V (xt_gm common source at the slow corners); each DAC's
* current is read from its holding source while vcode sweeps the 64 codes. k = 1.
* Prints: dnl_lsb (worst step of both transfers against its own end-point LSB),
* monotonic (1 if every step of both is > 0), lsb_ua and fullscale_ua (iout at 0.65 V),
* lsb_xt_ua and fullscale_xt_ua (iout at 0.30 V), zero_code_ua, inl_lsb (0.65 V).
.include cells/idac.sp
vdd vdd 0 {vdd}
iref vdd ibn 20u
xd ibn ibn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* code bits, CMOS levels, from the swept code (0.5 keeps floor() off the edges)
vcode code 0 0
bc5 c5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bc4 c4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc3 c3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc2 c2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc1 c1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc0 c0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
va ia 0 0.65
vb ib 0 0.30
xa c5 c4 c3 c2 c1 c0 ibn ia vdd 0 idac
xb c5 c4 c3 c2 c1 c0 ibn ib vdd 0 idac
.control
set num_threads=1
dc vcode 0 63 1
let ia = -va#branch
let ib = -vb#branch
* LSB from the end points; DNL of every step against it; monotonic if every step > 0
let lsba = (ia[63] - ia[0]) / 63
let lsbb = (ib[63] - ib[0]) / 63
let sa = ia[1,63] - ia[0,62]
let sb = ib[1,63] - ib[0,62]
let dnla = vecmax(abs(sa / lsba - 1))
let dnlb = vecmax(abs(sb / lsbb - 1))
let dnl = max(dnla, dnlb)
let mono = (vecmin(sa) gt 0) * (vecmin(sb) gt 0)
let lsb_ua = lsba * 1e6
let lsb_xt_ua = lsbb * 1e6
let fs_ua = ia[63] * 1e6
let fs_xt_ua = ib[63] * 1e6
let zero_ua = ia[0] * 1e6
let inla = (ia - ia[0]) / lsba - vector(64)
let inl = vecmax(abs(inla))
echo "dnl_lsb = $&dnl"
echo "monotonic = $&mono"
echo "lsb_ua = $&lsb_ua"
echo "lsb_xt_ua = $&lsb_xt_ua"
echo "fullscale_ua = $&fs_ua"
echo "fullscale_xt_ua = $&fs_xt_ua"
echo "zero_code_ua = $&zero_ua"
echo "inl_lsb = $&inl"
.endc
.end
