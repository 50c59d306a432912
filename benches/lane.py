#!/usr/bin/env python3
# ============================================================================
# lane -- the transistor lane at one corner, on the codes the logic trained
# ============================================================================
import sys
import time

import numpy as np

import eye
import training
from lanelib import (ROOT, UI, TCK, LANE_NODES, LANE_AMMETERS, CLOCK_AMMETERS, BenchError, env,
                     lane_deck, control, run_ngspice, read_raw, vec, crossings, sample, align,
                     prbs7, read_seeds, say, note, fail)

sys.path.insert(0, str(ROOT / "model"))
import budget                  # noqa: E402

# ---- run length --------------------------------------------------------------------
SETTLE_BITS  = 28         # 17.5 ns: bias and CM loops, clock lane and divider reset (6 ns)
COMPARE_BITS = 264        # >= 254: two PRBS7 periods, plus one word of slack
TAIL_BITS    = 16         # the last word: every read word holds sent bits
ERR_BAND_V   = 0.015      # error decisions this close to their threshold are not judged

# deser4 (cells/deser4.sp): q3 the oldest bit of a word, q0 the newest, qe with q0
DESER_ORDER = ["q3", "q2", "q1", "q0"]


# ---- the words at the deserialisers ------------------------------------------------

def words(t, raw, vdd, lo, hi):
    """Read times (falling ck200: the words are loaded on its rising edge) inside
    [lo, hi], the bits of every output there, and each word's load edge."""
    ck200 = vec(raw, "v(ck200)")
    reads = crossings(t, ck200, vdd / 2, rising=False)
    reads = reads[(reads > lo) & (reads < hi)]
    loads = crossings(t, ck200, vdd / 2, rising=True)
    load_of = np.array([loads[loads < r][-1] for r in reads])
    bit = {name: sample(t, vec(raw, f"v({name})"), reads) > vdd / 2
           for name in ["qe3", "qe2", "qe1", "qe0", "qee", "qo3", "qo2", "qo1", "qo0", "qoe"]}
    return reads, load_of, bit


def stream_errors(reads, bit, victim):
    """PRBS7 errors of the deserialised stream, either half taken as the earlier bit."""
    best = None
    for first in ("e", "o"):
        second = "o" if first == "e" else "e"
        stream = []
        for w in range(reads.size):
            for q in DESER_ORDER:
                stream += [int(bit[f"q{first}{q[1]}"][w]), int(bit[f"q{second}{q[1]}"][w])]
        errors, offset = align(stream, victim)
        if best is None or errors < best[0]:
            best = (errors, offset, len(stream), first)
    return best


def q0_edges(load_of, edges):
    """The sampling edge of each word's q0 bit: the last of this half's clock edges at
    least 0.4 of a clock period before the word's load edge (cells/deser4.sp, word timing)."""
    out = []
    for t_load in load_of:
        before = edges[edges < t_load - 0.4 * TCK]
        if before.size == 0:
            raise BenchError("deserialiser: a word loaded before its half's first clock edge")
        out.append(before[-1])
    return np.array(out)


def main():
    e = env()
    started = time.time()
    # --tx-drop V: the TX die's supply V below the RX's (design review R5; a sweep, not CI)
    tx_drop = 0.0
    if len(sys.argv) == 3 and sys.argv[1] == "--tx-drop":
        tx_drop = float(sys.argv[2])
        note(f"TX supply {tx_drop * 1e3:.0f} mV below the RX's")
    elif len(sys.argv) != 1:
        raise BenchError("usage: lane.py [--tx-drop VOLTS]")

    # ---- train on the model ------------------------------------------------------------
    params, params_path, out = training.train(e, "long")
    codes = training.lane_codes(out, "long")
    lsb_t, lsb_l = params["lsb_trim_v"], params["lsb_level_v"]
    s_delay = params["s_delay"]
    model_eye = budget.read_eye(out["eye_files"][training.VICTIM])
    at0 = int(np.argmin(np.abs(model_eye["taus_ps"])))
    if abs(model_eye["taus_ps"][at0]) > 1e-6:
        raise BenchError("model eye file: no phase at the sampling instant")
    ones = model_eye["bits"] == 1
    y0 = model_eye["y"][:, at0]
    model_mv = (y0[ones].min() - y0[~ones].max()) * 1e3

    # ---- the transistor lane on those codes ----------------------------------------------
    n_bits = SETTLE_BITS + COMPARE_BITS + TAIL_BITS
    t0 = 1e-9
    tstop = t0 + n_bits * UI
    deck = lane_deck(e, codes, n_bits, t0=t0, tx_drop=tx_drop) + control(tstop, "20p", LANE_NODES,
                                                        LANE_AMMETERS + CLOCK_AMMETERS, "lane.raw")
    log, cpu = run_ngspice(deck, e["dir"], "lane")
    raw = read_raw(e["dir"] / "lane.raw")
    t = vec(raw, "time")
    vdd = e["vdd"]
    victim = prbs7(read_seeds()["victim"], 127)
    win_lo = t0 + SETTLE_BITS * UI
    win_hi = t0 + (SETTLE_BITS + COMPARE_BITS + TAIL_BITS) * UI

    # ---- errors at the deserialisers ---------------------------------------------------------
    reads, load_of, bit = words(t, raw, vdd, win_lo, win_hi)
    errors, offset, bits, first = stream_errors(reads, bit, victim)
    note(f"deserialised stream: {reads.size} words, {first} half first, PRBS offset {offset}")

    # ---- even sampling instants: ck's rising edge plus the StrongARM's own delay ----------
    ck = vec(raw, "v(xrx.ck)")
    ck_edges = crossings(t, ck, vdd / 2)
    ckb_edges = crossings(t, vec(raw, "v(xrx.ckb)"), vdd / 2)
    edges = ck_edges[(ck_edges > win_lo) & (ck_edges < win_lo + COMPARE_BITS * UI)]
    dec = (sample(t, vec(raw, "v(xrx.d_e)"), edges + 0.55 * TCK) > vdd / 2).astype(int)
    best_e = None
    for offset_e in range(127):
        truth = [victim[(2 * k + offset_e) % 127] for k in range(edges.size)]
        mism = int(np.sum(np.array(truth) != dec))
        if best_e is None or mism < best_e[0]:
            best_e = (mism, truth, offset_e)
    slicer_errors, truth, offset_e = best_e
    note(f"even data slicer: {slicer_errors} of {edges.size} decisions differ from the PRBS")
    predicted = (t0 + params["dly_ps"][codes["c"]] * 1e-12 - edges[0] - s_delay) % TCK
    predicted = (predicted + TCK / 2) % TCK - TCK / 2
    note(f"clock path: the model put the even sampling instant {predicted * 1e12:+.1f} ps from the "
         f"transistor lane's (design review R8)")

    # ---- eye at the even summer output ---------------------------------------------------------
    vsum = vec(raw, "v(xrx.sume_p)") - vec(raw, "v(xrx.sume_n)")
    thr_data = eye.signed_code(codes["de"]) * lsb_t
    height, width, tau = eye.eye_at(t, vsum, edges + s_delay, truth, threshold=thr_data)
    lane_at = eye.opening(t, vsum, edges + s_delay, truth)
    sel = (t > edges[0] - UI) & (t < edges[-1] + UI)
    np.savez_compressed(e["dir"] / "eye.npz", t=t[sel], v=vsum[sel], edges=edges + s_delay,
                        truth=np.array(truth), corner=e["corner"], height=height, width=width, tau=tau)
    note(f"eye centre {tau * 1e12:.0f} ps from the sampling instant; opening there "
         f"{lane_at * 1e3:.1f} mV, model {model_mv:.1f} mV")

    # ---- error slicers against their level (design review N2) -------------------------------
    judged = misses = 0
    for half, hedges, q0, qe, ls, trim in (("even", ck_edges, "qe0", "qee", codes["lse"], codes["ee"]),
                                           ("odd", ckb_edges, "qo0", "qoe", codes["lso"], codes["eo"])):
        inst = q0_edges(load_of, hedges) + s_delay
        v = vsum if half == "even" else vec(raw, "v(xrx.sumo_p)") - vec(raw, "v(xrx.sumo_n)")
        y = sample(t, v, inst)
        thr = eye.signed_code(trim) * lsb_t + (-1 if ls else 1) * codes["l"] * lsb_l
        j, m = eye.error_slicer_misses(y, bit[qe].astype(int), thr, ERR_BAND_V)
        note(f"{half} error slicer: threshold {thr * 1e3:.1f} mV, {j} of {y.size} decisions judged, {m} wrong")
        judged += j
        misses += m
    if judged == 0:
        raise BenchError("error slicers: no decision lay outside the band around the level")

    # ---- energy per bit over the compared window ----------------------------------------------
    lo, hi = win_lo, win_lo + COMPARE_BITS * UI
    currents = {name: vec(raw, f"i(v.{name})") for name in LANE_AMMETERS + CLOCK_AMMETERS}
    energy, parts = eye.energy_per_bit(t, currents, vdd, lo, hi, COMPARE_BITS, shared=CLOCK_AMMETERS)
    for name, value in parts.items():
        note(f"energy {name}: {value * 1e12:.3f} pJ/bit")

    say("errors", errors, "{:d}")
    say("bits", bits, "{:d}")
    say("eye_mv", height * 1e3, "{:.2f}")
    say("eye_ui", width / UI, "{:.3f}")
    say("energy_pj", energy * 1e12, "{:.3f}")
    say("model_error_pct", eye.model_error_pct(model_mv / 1e3, lane_at), "{:.2f}")
    say("model_eye_mv", model_mv, "{:.2f}")
    say("lane_eye_at_mv", lane_at * 1e3, "{:.2f}")
    say("err_slicer_misses", misses, "{:d}")
    say("tap_code", (-1 if codes["hs"] else 1) * codes["h"], "{:d}")
    say("weight_code", codes["w"], "{:d}")
    say("level_code", codes["l"], "{:d}")
    say("slicer_errors", slicer_errors, "{:d}")
    say("cpu_s_per_bit", cpu / n_bits, "{:.3f}")
    note(f"lane simulation {cpu:.0f} CPU s for {n_bits} bits; bench wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
