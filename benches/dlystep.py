#!/usr/bin/env python3
# ============================================================================
# dlystep -- the delay code stepped through segment boundaries, clock running (R4)
# ============================================================================
import numpy as np

from lanelib import (ROOT, TCK, BenchError, env, run_ngspice, read_raw, vec, crossings, say, note,
                     fail)

# ---- the run -----------------------------------------------------------------------
T_RST     = 6e-9          # divider reset released (as the lane benches)
T_FIRST   = 20e-9         # first code step
STEP      = 5.0e-9        # one LSB a ck200 cycle, as the logic steps it
WALK      = 0.11e-9       # each step lands 110 ps later in the clock's period than the last
CODES     = list(range(12, 37))    # through the boundaries 15 -> 16 and 31 -> 32
MIN_PULSE = 0.25 * TCK    # a high or low time of ck, ckb under this is a runt
PERIOD_TOL = 0.50 * TCK   # a ck200 period this far from 4 TCK: the divider took an extra
                          # or lost a ck edge (a slip)


def code_sources(vdd):
    """PWL sources of c6..c0: CODES[0] until T_FIRST, then one LSB a step."""
    lines = []
    times = [T_FIRST + k * (STEP + WALK) for k in range(len(CODES) - 1)]
    for b in range(7):
        pts = [(0.0, vdd * (CODES[0] >> b & 1))]
        for t, old, new in zip(times, CODES[:-1], CODES[1:]):
            if (old >> b & 1) != (new >> b & 1):
                pts += [(t, vdd * (old >> b & 1)), (t + 30e-12, vdd * (new >> b & 1))]
        lines.append(f"vc{b} c{b} 0 pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")")
    return lines, times


def main():
    e = env()
    vdd = e["vdd"]
    codes, times = code_sources(vdd)
    tstop = times[-1] + 4 * STEP
    deck = "\n".join([
        f"* dubxcan dlystep bench, corner {e['corner']}",
        f".include {e['header']}",
        f".include {e['netlist']}",
        "vdd vdd 0 {vdd}",
        "vin clk 0 pulse(0 {vdd} 100p 40p 40p 585p 1250p)",
        f"vrst rst 0 pwl(0 {vdd} {T_RST:.4e} {vdd} {T_RST + 50e-12:.4e} 0)",
        *codes,
        "xdly clk ckd c6 c5 c4 c3 c2 c1 c0 vdd 0 dly_line",
        "xbuf ckd ck ckb vdd 0 clk_buf",
        "xdiv ck rst ck400 ck200 ck100 vdd 0 clk_div",
        "* the slicers' and deserialisers' clock pins",
        "cl_ck ck 0 45f", "cl_ckb ckb 0 40f",
        ".options rshunt=1e12",
        ".save v(ck) v(ckb) v(ck200)",
        ".control", "set num_threads=1", f"tran 5p {tstop:.4e}", "set filetype=binary",
        "write dlystep.raw", "quit", ".endc", ".end"]) + "\n"
    run_ngspice(deck, e["dir"], "dlystep")
    raw = read_raw(e["dir"] / "dlystep.raw")
    t = vec(raw, "time")
    lo = T_FIRST - 2 * STEP

    # ---- runt pulses on ck and ckb --------------------------------------------------------
    shortest = np.inf
    for name in ("ck", "ckb"):
        v = vec(raw, f"v({name})")
        up, down = crossings(t, v, vdd / 2), crossings(t, v, vdd / 2, rising=False)
        up, down = up[up > lo], down[down > lo]
        if up.size < 40 or down.size < 40:
            raise BenchError(f"{name}: too few edges ({up.size} rising, {down.size} falling)")
        edges = np.sort(np.concatenate([up, down]))
        shortest = min(shortest, float(np.diff(edges).min()))

    # ---- divider slips: ck200 periods ----------------------------------------------------
    ck200 = crossings(t, vec(raw, "v(ck200)"), vdd / 2)
    ck200 = ck200[ck200 > lo]
    if ck200.size < len(CODES):
        raise BenchError(f"ck200: {ck200.size} rising edges for {len(CODES)} codes")
    periods = np.diff(ck200)
    slips = int(np.sum(np.abs(periods - 4 * TCK) > PERIOD_TOL))
    note(f"codes {CODES[0]} to {CODES[-1]} one LSB every {STEP * 1e9:.1f} ns (+{WALK * 1e12:.0f} ps a step); "
         f"ck200 periods {periods.min() * 1e12:.0f} to {periods.max() * 1e12:.0f} ps")
    say("min_pulse_ps", shortest * 1e12, "{:.1f}")
    say("max_jump_ps", float(np.abs(periods - 4 * TCK).max()) * 1e12, "{:.1f}")
    say("divider_slips", slips, "{:d}")
    say("ok", int(shortest >= MIN_PULSE and slips == 0), "{:d}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
