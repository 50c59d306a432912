#!/usr/bin/env python3
"""benches/lane.py: the transistor lane at one corner (sign-off command bench `lane`).

What it does, in order:
1. Chooses the codes (boost, crosstalk weight, DFE tap, delay code; trims at mid-code and
   the error slicers' level at the main cursor). Until the training logic and the model
   exist, this is the search written in benches/codesearch.py, run on short simulations of
   the same transistor blocks at this corner; the output names it.
2. Runs the whole transistor lane: the victim's TX (tx_mux2, tx_drv), four bench drivers
   (tx_drv copies) with independent seeded PRBS7 on conductors 1, 2, 4, 5 of the long
   channel, 150 fF pads, the forwarded clock lane and the victim's receiver down to the two
   deserialisers, for at least 254 compared bits after settling.
3. Prints, from that one simulation:
   errors, bits   PRBS7 errors and bits compared at the deserialisers' outputs
   eye_mv, eye_ui vertical and horizontal eye at the even summer output (differential),
                  folded on the even slicer's clock, with the bits the victim sent
   energy_pj      energy per bit from every victim block's own supply current over the
                  compared bits, plus one eighth of the clock lane's driver, termination and
                  receiver
It exits non-zero when a simulation or a measure fails, and prints no figure it did not
measure.
"""
import sys
import time

import numpy as np

import codesearch
from lanelib import (UI, TCK, LANE_NODES, LANE_AMMETERS, CLOCK_AMMETERS, BenchError, env,
                     lane_deck, control, run_ngspice, read_raw, vec, crossings, sample, align,
                     prbs7, read_seeds, say, note, fail)

SETTLE_BITS = 28          # 17.5 ns: bias and common-mode loops start at their operating point; clock lane and divider reset (6 ns) settle
COMPARE_BITS = 264        # >= 254: two PRBS7 periods, plus one word of slack
TAIL_BITS = 16            # the last word: every read word holds transmitted bits

# deser4 (cells/deser4.sp header): q3 is the oldest of the four bits in a word, q0 the newest.
DESER_ORDER = ["q3", "q2", "q1", "q0"]


def eye_at(t, v, edges, truth, step=2e-12):
    """Eye of v folded on the clock edges: for each phase tau in [-UI, +UI] the opening
    min(v | bit 1) - max(v | bit 0). Returns (height V, width s, best tau)."""
    taus = np.arange(-UI, UI + step / 2, step)
    ones = np.array(truth) == 1
    if ones.all() or (~ones).all():
        raise BenchError("the compared bits are all one value")
    opening = np.empty(taus.size)
    for k, tau in enumerate(taus):
        s = sample(t, v, edges + tau)
        opening[k] = s[ones].min() - s[~ones].max()
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        return opening[best], 0.0, taus[best]
    lo = best
    while lo > 0 and opening[lo - 1] > 0:
        lo -= 1
    hi = best
    while hi < taus.size - 1 and opening[hi + 1] > 0:
        hi += 1
    return opening[best], (hi - lo) * step, taus[best]


def main():
    e = env()
    started = time.time()
    codes, how = codesearch.choose(e)
    note("codes chosen by " + how)
    for name, value in codes.items():
        note(f"code {name} {value}")
    n_bits = SETTLE_BITS + COMPARE_BITS + TAIL_BITS
    t0 = 1e-9
    tstop = t0 + n_bits * UI
    deck = lane_deck(e, codes, n_bits, t0=t0) + control(tstop, "20p", LANE_NODES,
                                                        LANE_AMMETERS + CLOCK_AMMETERS, "lane.raw")
    log, cpu = run_ngspice(deck, e["dir"], "lane")
    raw = read_raw(e["dir"] / "lane.raw")
    t = vec(raw, "time")
    vdd = e["vdd"]
    victim = prbs7(read_seeds()["victim"], 127)

    # --- errors at the deserialisers: words read between ck200 edges (loaded on the rising one)
    ck200 = vec(raw, "v(ck200)")
    reads = crossings(t, ck200, vdd / 2, rising=False)
    win_lo, win_hi = t0 + SETTLE_BITS * UI, t0 + (SETTLE_BITS + COMPARE_BITS + TAIL_BITS) * UI
    reads = reads[(reads > win_lo) & (reads < win_hi)]
    bit = {name: sample(t, vec(raw, f"v({name})"), reads) > vdd / 2
           for name in ["qe3", "qe2", "qe1", "qe0", "qo3", "qo2", "qo1", "qo0"]}
    best = None
    for first in ("e", "o"):       # which half holds the earlier bit of each pair: an alignment
        second = "o" if first == "e" else "e"
        stream = []
        for w in range(reads.size):
            for q in DESER_ORDER:
                stream += [int(bit[f"q{first}{q[1]}"][w]), int(bit[f"q{second}{q[1]}"][w])]
        errors, offset = align(stream, victim)
        if best is None or errors < best[0]:
            best = (errors, offset, len(stream), first)
    errors, offset, bits, first = best
    note(f"deserialised stream: {reads.size} words, {first} half first, PRBS offset {offset}")

    # --- slicer decisions (diagnostic) and the true bit at each even sampling edge
    ck = vec(raw, "v(xrx.ck)")
    edges = crossings(t, ck, vdd / 2)
    edges = edges[(edges > win_lo) & (edges < win_lo + COMPARE_BITS * UI)]
    dec = (sample(t, vec(raw, "v(xrx.d_e)"), edges + 0.55 * TCK) > vdd / 2).astype(int)
    # decision k of the even slicer is bit (2k + offset) of the victim's PRBS
    best_e = None
    for offset_e in range(127):
        truth = [victim[(2 * k + offset_e) % 127] for k in range(edges.size)]
        mism = int(np.sum(np.array(truth) != dec))
        if best_e is None or mism < best_e[0]:
            best_e = (mism, truth)
    slicer_errors, truth = best_e
    note(f"even data slicer: {slicer_errors} of {edges.size} decisions differ from the PRBS")

    # --- eye at the even summer output
    vsum = vec(raw, "v(xrx.sume_p)") - vec(raw, "v(xrx.sume_n)")
    height, width, tau = eye_at(t, vsum, edges, truth)
    # the folded eye's data, for benches/plot_eye.py (doc/eye_tt.png)
    sel = (t > edges[0] - UI) & (t < edges[-1] + UI)
    np.savez_compressed(e["dir"] / "eye.npz", t=t[sel], v=vsum[sel], edges=edges, truth=np.array(truth),
                        corner=e["corner"], height=height, width=width, tau=tau)
    note(f"eye centre {tau * 1e12:.0f} ps from the even clock's edge at the slicer")

    # --- energy per bit over the compared window
    lo, hi = win_lo, win_lo + COMPARE_BITS * UI
    sel = (t >= lo) & (t <= hi)
    energy = 0.0
    parts = {}
    for name in LANE_AMMETERS + CLOCK_AMMETERS:
        i = vec(raw, f"i(v.{name})")
        joules = vdd * np.trapezoid(i[sel], t[sel])
        if name in CLOCK_AMMETERS:
            joules /= 8
        parts[name] = joules / COMPARE_BITS
        energy += joules
    for name, value in parts.items():
        note(f"energy {name}: {value * 1e12:.3f} pJ/bit")

    say("errors", errors, "{:d}")
    say("bits", bits, "{:d}")
    say("eye_mv", height * 1e3, "{:.2f}")
    say("eye_ui", width / UI, "{:.3f}")
    say("energy_pj", energy / COMPARE_BITS * 1e12, "{:.3f}")
    say("slicer_errors", slicer_errors, "{:d}")
    say("cpu_s_per_bit", cpu / n_bits, "{:.3f}")
    note(f"lane simulation {cpu:.0f} CPU s for {n_bits} bits; bench wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
