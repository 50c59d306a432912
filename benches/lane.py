#!/usr/bin/env python3
# ============================================================================
# lane -- the transistor lane at one corner, on the codes the logic trained
# ============================================================================
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import eye
import training
from lanelib import (ROOT, UI, TCK, LANE_NODES, LANE_AMMETERS, CLOCK_AMMETERS, BenchError, env,
                     lane_deck, control, run_ngspice, read_raw, vec, crossings, sample, align,
                     prbs7, read_seeds, say, note, fail)

sys.path.insert(0, str(ROOT / "model"))
import budget                  # noqa: E402

# ---- run length --------------------------------------------------------------------
# The compared bits run as SEGMENTS simulations side by side, each on the next part of
# the same streams with its own settling: together they compare COMPARE_BITS consecutive
# bits of every stream, each decided after its own full history of SETTLE_BITS or more.
SETTLE_BITS  = 28         # 17.5 ns: bias and CM loops, clock lane and divider reset (6 ns)
COMPARE_BITS = 272        # >= 254: two PRBS7 periods, in whole words of each segment
TAIL_BITS    = 16         # the last word: every read word holds sent bits
SEGMENTS     = 2          # COMPARE_BITS / SEGMENTS whole 8-bit words (the TX pairs stay even)
ERR_BAND_V   = 0.015      # error decisions this close to their threshold are not judged
SEAM         = 50e-9      # gap put between the segments' time axes when they are joined
TSTEP        = "10p"      # the measuring bench's clock step: at 20 ps the delay line put ck
                          # 17 ps late against 5 ps at tt, at 10 ps 4 ps (doc/failures.md)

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
    # sweeps, not CI: --tx-drop V, the TX die's supply V below the RX's (design review R5);
    # --dly-step N, the delay code N codes off the trained one (design review R8)
    tx_drop, dly_step = 0.0, 0
    args = sys.argv[1:]
    try:
        while args:
            flag, value = args[0], args[1]
            if flag == "--tx-drop":
                tx_drop = float(value)
            elif flag == "--dly-step":
                dly_step = int(value)
            else:
                raise ValueError(flag)
            args = args[2:]
    except (IndexError, ValueError):
        raise BenchError("usage: lane.py [--tx-drop VOLTS] [--dly-step CODES]") from None
    if tx_drop:
        note(f"TX supply {tx_drop * 1e3:.0f} mV below the RX's")

    # ---- train on the model ------------------------------------------------------------
    params, params_path, out = training.train(e, "long")
    codes = training.lane_codes(out, "long")
    lsb_t = params["lsb_trim_v"]
    model_eye = budget.read_eye(out["eye_files"][training.VICTIM])
    shift = 0.0
    if dly_step:
        trained = codes["c"]
        codes = dict(codes, c=trained + dly_step)
        # the model's sampling instant moves with the code by its delay table
        shift = eye.delay_shift_ps(params["dly_ps"], trained, codes["c"])
    model_v, read_at = eye.model_opening(model_eye["taus_ps"], model_eye["y"], model_eye["bits"], shift)
    model_mv = model_v * 1e3
    if dly_step:
        note(f"delay code {codes['c']} ({dly_step:+d} from the trained {trained}): the model's "
             f"instant {shift:+.1f} ps, read at its eye's {read_at:+.0f} ps")

    # ---- the transistor lane on those codes, in segments ----------------------------------
    seg_bits = COMPARE_BITS // SEGMENTS
    if seg_bits % 8:
        raise BenchError("lane bench: a segment must hold whole 8-bit words")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=SEGMENTS) as pool:
        segs = list(pool.map(lambda k: segment(e, codes, k * seg_bits, seg_bits, tx_drop, params),
                             range(SEGMENTS)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    n_sim = SEGMENTS * (SETTLE_BITS + seg_bits + TAIL_BITS)

    errors = sum(g["errors"] for g in segs)
    bits = sum(g["bits"] for g in segs)
    slicer_errors = sum(g["slicer_errors"] for g in segs)
    judged = sum(g["judged"] for g in segs)
    misses = sum(g["misses"] for g in segs)
    if judged == 0:
        raise BenchError("error slicers: no decision lay outside the band around the level")

    # ---- eye at the even summer output, the segments joined on one time axis ---------------
    t, vsum, inst, truth = join(segs)
    thr_data = eye.signed_code(codes["de"]) * lsb_t
    height, width, tau = eye.eye_at(t, vsum, inst, truth, threshold=thr_data)
    lane_at = eye.opening(t, vsum, inst, truth)
    np.savez_compressed(e["dir"] / "eye.npz", t=t, v=vsum, edges=inst, truth=truth,
                        corner=e["corner"], height=height, width=width, tau=tau)
    note(f"eye centre {tau * 1e12:.0f} ps from the sampling instant; opening there "
         f"{lane_at * 1e3:.1f} mV, model {model_mv:.1f} mV")

    # ---- energy per bit: the segments' compared windows, equal in bits --------------------
    energy = sum(g["energy"] for g in segs) / SEGMENTS
    for name in segs[0]["parts"]:
        note(f"energy {name}: {sum(g['parts'][name] for g in segs) / SEGMENTS * 1e12:.3f} pJ/bit")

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
    say("cpu_s_per_bit", cpu / n_sim, "{:.3f}")
    note(f"lane simulation {cpu:.0f} CPU s for {n_sim} bits in {SEGMENTS} segments; bench wall "
         f"time {time.time() - started:.0f} s")


def segment(e, codes, start, seg_bits, tx_drop, params):
    """One simulation: every stream from its bit `start` on, SETTLE_BITS before the
    compared ones. Returns its errors, decisions, eye samples and energy."""
    tag = f"s{start // seg_bits}"
    n_bits = SETTLE_BITS + seg_bits + TAIL_BITS
    seeds = read_seeds()
    victim = prbs7(seeds["victim"], start + n_bits)[start:]
    neighbours = {name: prbs7(seeds[name], start + n_bits)[start:]
                  for name in ("far_left", "near_left", "near_right", "far_right")}
    t0 = 1e-9
    tstop = t0 + n_bits * UI
    raw_name = f"lane_{tag}.raw"
    deck = lane_deck(e, codes, n_bits, t0=t0, victim=victim, neighbours=neighbours, tx_drop=tx_drop,
                     raw=raw_name) + control(tstop, TSTEP, LANE_NODES, LANE_AMMETERS + CLOCK_AMMETERS, raw_name)
    run_ngspice(deck, e["dir"], f"lane_{tag}")
    raw = read_raw(e["dir"] / raw_name)
    t = vec(raw, "time")
    vdd = e["vdd"]
    period = prbs7(seeds["victim"], 127)
    win_lo = t0 + SETTLE_BITS * UI
    win_hi = t0 + n_bits * UI
    s_delay = params["s_delay"]

    # ---- errors at the deserialisers ---------------------------------------------------------
    reads, load_of, bit = words(t, raw, vdd, win_lo, win_hi)
    n_words = seg_bits // 8          # the segment's own words: none counted twice
    if reads.size < n_words:
        raise BenchError(f"segment {tag}: {reads.size} words read, {n_words} wanted")
    reads, load_of = reads[:n_words], load_of[:n_words]
    bit = {name: b[:n_words] for name, b in bit.items()}
    errors, offset, bits, first = stream_errors(reads, bit, period)
    note(f"segment {tag} (streams from bit {start}): {reads.size} words, {first} half first, "
         f"PRBS offset {offset}, {errors} errors in {bits} bits")

    # ---- even sampling instants: ck's rising edge plus the StrongARM's own delay ----------
    ck_edges = crossings(t, vec(raw, "v(xrx.ck)"), vdd / 2)
    ckb_edges = crossings(t, vec(raw, "v(xrx.ckb)"), vdd / 2)
    edges = ck_edges[(ck_edges > win_lo) & (ck_edges < win_lo + seg_bits * UI)]
    dec = (sample(t, vec(raw, "v(xrx.d_e)"), edges + 0.55 * TCK) > vdd / 2).astype(int)
    slicer_errors, truth, _ = eye.even_truth(dec, period)
    note(f"segment {tag}: even data slicer, {slicer_errors} of {edges.size} decisions differ from the PRBS")
    if start == 0:
        predicted = (t0 + params["dly_ps"][codes["c"]] * 1e-12 - edges[0] - s_delay) % TCK
        predicted = (predicted + TCK / 2) % TCK - TCK / 2
        note(f"clock path: the model put the even sampling instant {predicted * 1e12:+.1f} ps from the "
             f"transistor lane's (design review R8)")
    vsum = vec(raw, "v(xrx.sume_p)") - vec(raw, "v(xrx.sume_n)")

    # ---- error slicers against their level (design review N2) -------------------------------
    lsb_t, lsb_l = params["lsb_trim_v"], params["lsb_level_v"]
    judged = misses = 0
    for half, hedges, qe, ls, trim in (("even", ck_edges, "qee", codes["lse"], codes["ee"]),
                                       ("odd", ckb_edges, "qoe", codes["lso"], codes["eo"])):
        inst = q0_edges(load_of, hedges) + s_delay
        v = vsum if half == "even" else vec(raw, "v(xrx.sumo_p)") - vec(raw, "v(xrx.sumo_n)")
        y = sample(t, v, inst)
        thr = eye.signed_code(trim) * lsb_t + (-1 if ls else 1) * codes["l"] * lsb_l
        j, m = eye.error_slicer_misses(y, bit[qe].astype(int), thr, ERR_BAND_V)
        note(f"segment {tag}: {half} error slicer, threshold {thr * 1e3:.1f} mV, {j} of {y.size} "
             f"decisions judged, {m} wrong")
        judged += j
        misses += m

    # ---- energy over the compared window -------------------------------------------------------
    currents = {name: vec(raw, f"i(v.{name})") for name in LANE_AMMETERS + CLOCK_AMMETERS}
    energy, parts = eye.energy_per_bit(t, currents, vdd, win_lo, win_lo + seg_bits * UI, seg_bits,
                                       shared=CLOCK_AMMETERS)
    sel = (t > edges[0] - 2 * UI) & (t < edges[-1] + 2 * UI)
    return {"errors": errors, "bits": bits, "slicer_errors": slicer_errors, "judged": judged,
            "misses": misses, "energy": energy, "parts": parts, "t": t[sel], "v": vsum[sel],
            "inst": edges + s_delay, "truth": np.array(truth)}


def join(segs):
    """The segments' eye data on one time axis, each after the last with SEAM between."""
    ts, vs, insts, truths = [], [], [], []
    end = None
    for g in segs:
        shift = 0.0 if end is None else end + SEAM - g["t"][0]
        ts.append(g["t"] + shift)
        vs.append(g["v"])
        insts.append(g["inst"] + shift)
        truths.append(g["truth"])
        end = ts[-1][-1]
    return np.concatenate(ts), np.concatenate(vs), np.concatenate(insts), np.concatenate(truths)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
