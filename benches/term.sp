term: rx_term Thevenin resistance at the pad and vmid accuracy
* xa, xb: pad forced 0.2 V above and below vdd/2 (the received swing's
* extremes); rterm = 0.4 V / difference of the pad currents.
* xc: pad left open (only the 150 fF pad load) -> pad DC level; vmid read here.
* vmid_err_mv and vpad_dc_err_mv are magnitudes against vdd/2.  Corner runs
* carry no mismatch: the divider's own error is then only numerical.
* xd: AC impedance at the pad at 800 MHz, rx_term alone (no pad capacitance).
.include cells/rx_term.sp

vss vss 0 0
vdda vdda 0 {vdd}
vpa pa 0 {vdd/2 + 0.2}
xa pa vma vdda vss rx_term

vddb vddb 0 {vdd}
vpb pb 0 {vdd/2 - 0.2}
xb pb vmb vddb vss rx_term

vddc vddc 0 {vdd}
xc pc vmc vddc vss rx_term
cpc pc 0 150f

vddd vddd 0 {vdd}
vpd pd pdx {vdd/2} ac 1
vpdx pdx 0 0
xd pd vmd vddd vss rx_term

.control
set num_threads=1
op
let rt = 0.4/(i(vpb) - i(vpa))
let verr = abs(v(vmc) - v(vddc)/2)*1000
let vpadc = v(pc)
let perr = abs(v(pc) - v(vddc)/2)*1000
let ia = -i(vddc)*1e6
echo "rterm_ohm = $&rt"
echo "vmid_err_mv = $&verr"
echo "vpad_dc_err_mv = $&perr"
echo "i_term_idle_ua = $&ia"
ac lin 1 800meg 800meg
let z = mag(1/i(vpdx))
echo "zterm_800m_ohm = $&z"
.endc
.end
