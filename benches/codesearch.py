"""The search that chooses the lane's codes at one corner, until the training logic and
the model exist. It runs short simulations of the same transistor blocks, at the same
corner, as the lane bench that uses its codes:

1. pulse: for each boost code, one isolated bit through the victim's TX, the long channel
   and the front end (neighbours held); the pulse response h(t) at the even summer output.
   The boost code and sampling instant t_s maximise h(t_s) - sum |h(t_s + k UI)| over
   every k but 0 and 1 (the DFE tap takes the first post-cursor h1).
2. tap: the even summer's step when the odd decision toggles, at tap code 32, read at
   the sampling instants; the tap code is h1 over the step per code.
3. weight: victim held low, neighbours toggling; the even summer output at weight codes
   0 and 32, then at codes around the best linear mix of the two, refined by simulation;
   the code with the least peak-to-peak.
4. clock: the clock path from the TX clock to the even slicers' ck pin at five delay
   codes; the code whose rising edge lies nearest t_s, modulo one UI (either half may
   take the even bits: the checker aligns).
Data slicer trims are at mid-code (no mismatch in this bench); the error slicers' level is
the main cursor.
"""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lanelib import (UI, TCK, BenchError, frontend_deck, clock_deck, run_ngspice, read_raw,
                     vec, crossings, prbs7, read_seeds, pwl, note, mode_boost)

T0 = 1e-9
PULSE_AT = 12          # index of the isolated bit (baseline before it, 19 bits of tail after it)
PULSE_BITS = 32
HOLD = {name: [0] * 400 for name in ("far_left", "near_left", "near_right", "far_right")}
BASE = {"b": 4, "cal": 0, "w": 0, "h": 0, "hs": 0, "c": 0, "de": 0, "ee": 0, "do": 0, "eo": 0,
        "l": 0, "lse": 0, "lso": 0}
T_CQ = 200e-12         # slicer clock-to-q assumed when the tap search toggles the decision
LEVEL_LSB = 1.25e-3    # nominal error-level LSB of thr_dac (cells/thr_dac.sp)
DELAY_PROBES = [0, 25, 51, 76, 102, 127]   # < 625 ps apart at slow (about 17-19 ps a code)
WORKERS = 2
TAP_REACH = 0.06       # what the first-cut tap can take out, at the summer output (V)


def _tran(tstop, raw, step="20p", saves=("v(sume_p)", "v(sume_n)")):
    return "\n".join([".save " + " ".join(saves), ".control", "set num_threads=1",
                      f"tran {step} {tstop:.4e}", "set filetype=binary", f"write {raw}", "quit",
                      ".endc", ".end"]) + "\n"


def _summer_e(folder, name, deck, tstop):
    run_ngspice(deck + _tran(tstop, f"{name}.raw"), folder, name)
    raw = read_raw(folder / f"{name}.raw")
    return vec(raw, "time"), vec(raw, "v(sume_p)") - vec(raw, "v(sume_n)")


def _parallel(jobs):
    """Run independent simulations two at a time (each ngspice on one thread); the
    sign-off tool runs the corners side by side on the machine's other cores."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: job(), jobs))


def pulse_search(e, folder, boosts=None):
    """Returns (boost, t_s absolute, h0, h1, margin). boosts: the codes to try (default:
    the long mode's one code, design review N4)."""
    if boosts is None:
        boosts = [mode_boost("long")]
    victim = [0] * PULSE_BITS
    victim[PULSE_AT] = 1
    held = pwl([0], T0, TCK, e["vdd"])
    def one(boost):
        codes = dict(BASE, b=boost)
        deck = frontend_deck(e, codes, victim, HOLD, {"o": held, "e": held}, PULSE_BITS // 2 + 2)
        return _summer_e(folder, f"pulse_b{boost}", deck, T0 + PULSE_BITS * UI)

    waves = _parallel([lambda b=b: one(b) for b in boosts])
    best = None
    for boost, (t, v) in zip(boosts, waves):
        base_sel = (t > T0 + 4 * UI) & (t < T0 + (PULSE_AT - 2) * UI)
        if not base_sel.any():
            raise BenchError("pulse search: no baseline samples")
        y0 = float(np.mean(v[base_sel]))
        h = lambda when: (np.interp(when, t, v) - y0) / 2
        launch = T0 + PULSE_AT * UI
        grid = np.arange(launch, launch + 6 * UI, 2e-12)
        peak = grid[int(np.argmax(h(grid)))]
        cand = np.arange(peak - UI / 2, peak + UI / 2, 2e-12)
        others = [k for k in range(-2, 15) if k not in (0, 1)]
        # the tap subtracts h1 only (unsigned tail current, one sign): a negative h1
        # (over-equalised) or one beyond the tap's reach stays in the eye
        h1c = h(cand + UI)
        margin = (h(cand) - sum(np.abs(h(cand + k * UI)) for k in others)
                  - np.maximum(0, -h1c) - np.maximum(0, h1c - TAP_REACH))
        i = int(np.argmax(margin))
        ts = float(cand[i])
        result = (float(margin[i]), boost, ts, float(h(ts)), float(h(ts + UI)))
        note(f"search pulse: boost {boost}: h0 {result[3] * 1e3:.1f} mV, h1 {result[4] * 1e3:.1f} mV, "
             f"margin {result[0] * 1e3:.1f} mV")
        if best is None or result[0] > best[0]:
            best = result
    margin, boost, ts, h0, h1 = best
    if h0 <= 0:
        raise BenchError("pulse search: no positive main cursor at any boost code")
    return boost, ts, h0, h1, margin


def tap_search(e, folder, boost, ts, h1):
    """The tap code that cancels h1, from the summer's step at tap code 32."""
    n = 48
    victim = [0] * n
    held = pwl([0], T0, TCK, e["vdd"])
    # the odd decision toggles every even sample, t_cq after the odd clock edge before it
    k0 = int(np.ceil((T0 + 4 * UI - ts) / TCK))
    points = [(0.0, 0.0)]
    level = 0.0
    samples = []
    for k in range(k0, k0 + n // 2 - 4):
        t_sw = ts + k * TCK - UI + T_CQ
        if t_sw > T0 + (n - 2) * UI:
            break
        new = e["vdd"] - level
        points += [(t_sw, level), (t_sw + 30e-12, new)]
        level = new
        samples.append((ts + k * TCK, 1 if new > 0 else 0))
    dfo = "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"
    codes = dict(BASE, b=boost, h=32)
    deck = frontend_deck(e, codes, victim, HOLD, {"o": dfo, "e": held}, n // 2 + 2)
    t, v = _summer_e(folder, "tap", deck, T0 + n * UI)
    ys = np.array([np.interp(when, t, v) for when, _ in samples[2:]])
    ds = np.array([d for _, d in samples[2:]])
    if ds.min() == ds.max():
        raise BenchError("tap search: the decision did not toggle")
    step = float(np.mean(ys[ds == 0]) - np.mean(ys[ds == 1]))   # dp = 1 pulls outp down
    if step <= 0:
        raise BenchError(f"tap search: the tap moves the summer the wrong way ({step * 1e3:.1f} mV)")
    per_code = step / 2 / 32
    code = int(np.clip(round(h1 / per_code), 0, 63))
    note(f"search tap: {per_code * 1e3:.3f} mV a code at the sampling instant; h1 "
         f"{h1 * 1e3:.1f} mV -> code {code}")
    return code


def xtalk_wave(e, folder, boost, weight, n=72, tag=""):
    """Even summer output, victim held low, the four neighbours on their seeded PRBS7."""
    seeds = read_seeds()
    neighbours = {name: prbs7(seeds[name], n)
                  for name in ("far_left", "near_left", "near_right", "far_right")}
    held = pwl([0], T0, TCK, e["vdd"])
    codes = dict(BASE, b=boost, w=weight)
    deck = frontend_deck(e, codes, [0] * n, neighbours, {"o": held, "e": held}, n // 2 + 2)
    t, v = _summer_e(folder, f"xtalk_w{weight}{tag}", deck, T0 + n * UI)
    sel = t > T0 + 12 * UI
    return t[sel], v[sel]


def p2p(v):
    return float(v.max() - v.min())


def weight_search(e, folder, boost):
    """The weight code with the least peak-to-peak at the even summer output. Codes 0 and
    32 give the branch's shape; their linear mix predicts the best amplitude. The weight
    grows about as the square root of the code (cells/xt_gm.sp, cells/idac.sp), so three
    codes around that prediction are simulated, then codes 4, 2 and 1 away from the best
    so far; the best measured one is taken.
    Returns (code, p2p at zero weight, p2p at that code, its waveform)."""
    (t0_, v0), (t1_, v1) = _parallel([lambda: xtalk_wave(e, folder, boost, 0),
                                      lambda: xtalk_wave(e, folder, boost, 32)])
    g = np.interp(t0_, t1_, v1) - v0
    alphas = np.linspace(0, 2, 201)
    alpha = float(alphas[int(np.argmin([p2p(v0 + a * g) for a in alphas]))])
    guess = 32 * alpha ** 2
    cands = sorted({int(np.clip(round(guess * f), 1, 63)) for f in (0.75, 1.0, 1.35)} - {32})
    note(f"search weight: p2p at code 0 {p2p(v0) * 1e3:.1f} mV, at code 32 {p2p(v1) * 1e3:.1f} mV; "
         f"best mix {alpha:.2f} of code 32 -> codes {cands}")
    waves = _parallel([lambda c=c: xtalk_wave(e, folder, boost, c) for c in cands])
    measured = {32: (p2p(v1), (t1_, v1))}
    for c, (t, v) in zip(cands, waves):
        measured[c] = (p2p(v), (t, v))
    note("search weight: measured p2p " + ", ".join(
        f"code {c}: {m[0] * 1e3:.1f} mV" for c, m in sorted(measured.items())))
    # refine around the best measured code: steps of 4, 2, 1 (two codes a round)
    for step in (4, 2, 1):
        best = min(measured, key=lambda c: measured[c][0])
        more = [c for c in (best - step, best + step) if 1 <= c <= 63 and c not in measured]
        for c, (t, v) in zip(more, _parallel([lambda c=c: xtalk_wave(e, folder, boost, c) for c in more])):
            measured[c] = (p2p(v), (t, v))
    note("search weight: refined p2p " + ", ".join(
        f"code {c}: {m[0] * 1e3:.1f} mV" for c, m in sorted(measured.items())))
    code = min(measured, key=lambda c: measured[c][0])
    if p2p(v0) <= measured[code][0]:
        note("search weight: the branch does not reduce the crosstalk at any code tried")
        return 0, p2p(v0), p2p(v0), (t0_, v0)
    return code, p2p(v0), measured[code][0], measured[code][1]


def clock_search(e, folder, boost, ts):
    """The delay code whose even-slicer clock edge lies nearest t_s modulo one UI."""
    n_ck = 22

    def one(code):
        deck = clock_deck(e, dict(BASE, b=boost, c=code), n_ck)
        name = f"clock_c{code}"
        run_ngspice(deck + _tran(T0 + n_ck * TCK, f"{name}.raw", "20p", ("v(ck)",)), folder, name)
        raw = read_raw(folder / f"{name}.raw")
        t, ck = vec(raw, "time"), vec(raw, "v(ck)")
        edges = crossings(t, ck, e["vdd"] / 2)
        # the clock lane settles within about 12 cycles of starting (clk_rx's 2 ns input
        # coupling): the phase is read on the last four edges
        edges = edges[edges > T0 + 8 * TCK][-4:]
        if edges.size < 4:
            raise BenchError(f"clock search: no clock at the slicers at delay code {code}")
        periods = np.diff(edges)
        if np.max(np.abs(periods - TCK)) > 5e-12:
            raise BenchError(f"clock search: clock period {np.mean(periods) * 1e12:.1f} ps at code {code}"
                             " (not settled, or a missing or extra edge)")
        angle = np.angle(np.mean(np.exp(2j * np.pi * (edges - T0) / TCK)))
        return float(angle % (2 * np.pi) / (2 * np.pi) * TCK)

    phases = _parallel([lambda c=c: one(c) for c in DELAY_PROBES])
    # unwrap the delay against the code, then find the code nearest t_s mod UI
    delay = np.unwrap(np.array(phases) / TCK * 2 * np.pi) / (2 * np.pi) * TCK
    note("search clock: slicer edge phase " + ", ".join(
        f"code {c}: {d * 1e12:.0f} ps" for c, d in zip(DELAY_PROBES, delay)))
    codes = np.arange(128)
    at = np.interp(codes, DELAY_PROBES, delay)
    target = (ts - T0) % UI
    miss = (at - target + UI / 2) % UI - UI / 2
    code = int(np.argmin(np.abs(miss)))
    note(f"search clock: range {(delay[-1] - delay[0]) * 1e12:.0f} ps; target phase "
         f"{target * 1e12:.0f} ps mod UI -> code {code}, {miss[code] * 1e12:.0f} ps off")
    if abs(miss[code]) > 40e-12:
        raise BenchError("clock search: no delay code reaches the eye's centre")
    return code


def choose(e):
    folder = e["dir"] / "search"
    folder.mkdir(parents=True, exist_ok=True)
    boost, ts, h0, h1, margin = pulse_search(e, folder)
    tap = tap_search(e, folder, boost, ts, h1)
    weight = weight_search(e, folder, boost)[0]
    delay = clock_search(e, folder, boost, ts)
    level = int(np.clip(round(h0 / LEVEL_LSB), 0, 255))
    codes = dict(BASE, b=boost, w=weight, h=tap, c=delay, l=level)
    return codes, "the search in benches/codesearch.py (pulse, tap, weight, clock), not by training"
