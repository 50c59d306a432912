* rx_term: split termination at the receive pad, and the mid-rail reference.
* Ports: pad vmid vdd vss (architecture order).
* pad: 100 ohm to vdd and 100 ohm to vss (50 ohm Thevenin to vdd/2).
* vmid: vdd/2 from a high-ohm rppd divider, filtered by cap_cmim to both
* rails so that it tracks vdd/2 as the termination does.  vmid drives
* level-shifter gates only (no DC load).
* Measured (bench term, signoff sim): Thevenin 49.9 ohm tt, 55.3 slow,
* 54.2 slow_cold, 44.9 fast; vmid = vdd/2 within 1 uV at the corners (no
* mismatch there).  Hand runs with res_typ_mismatch, 20 seeds at tt: vmid
* error 0.7 mV rms, worst 1.4 mV.
.subckt rx_term pad vmid vdd vss
* termination legs: 4 x (w=3u l=4.35u) = about 100 ohm each; 12 um of width
* holds the worst leg current (9 mA with the pad low) at 0.75 mA/um (limit 1.2)
xrt1 vdd pad vss rppd w=3u l=4.35u m=4
xrt2 pad vss vss rppd w=3u l=4.35u m=4
* vmid divider: 2 x about 24 kohm (w=1u, 92 squares), 25 uA from vdd at 1.2 V;
* equal halves, so vmid = vdd/2 at every corner
xrm1 vdd vmid vss rppd w=1u l=92u
xrm2 vmid vss vss rppd w=1u l=92u
* filter: 1 pF (26 x 26 um) to each rail; 12 kohm x 2 pF, pole near 7 MHz,
* absorbs level-shifter kickback at the bit rate, and vdd ripple still splits
* in two above the pole (equal caps) as below it (equal resistors)
xcm1 vmid vss cap_cmim w=26u l=26u
xcm2 vdd vmid cap_cmim w=26u l=26u
* wire load: none here; the drawn front end's extracted netlist carries vmid's wiring
.ends rx_term
