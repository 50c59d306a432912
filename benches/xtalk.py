#!/usr/bin/env python3
# ============================================================================
# xtalk -- residual crosstalk at the trained weight, victim held
# ============================================================================
from concurrent.futures import ThreadPoolExecutor

import eye
import training
from lanelib import (UI, TCK, BenchError, env, mode_boost, frontend_deck, run_ngspice, read_raw,
                     vec, prbs7, read_seeds, pwl, say, note, fail)

# ---- the run --------------------------------------------------------------------------
T0      = 1e-9
N_BITS  = 72              # 45 ns: the four neighbours' seeded PRBS7
SKIP    = 12              # bits before the window: bias and CM loops settled
CODES   = {"b": 0, "cal": 0, "w": 0, "h": 0, "hs": 0, "c": 0, "de": 0, "ee": 0, "do": 0, "eo": 0,
           "l": 0, "lse": 0, "lso": 0}


def summer_wave(e, folder, weight):
    """Even summer output (p - n) and the victim's pad in the window: the victim held low
    from time zero, the neighbours on their seeded PRBS7."""
    seeds = read_seeds()
    neighbours = {name: prbs7(seeds[name], N_BITS)
                  for name in ("far_left", "near_left", "near_right", "far_right")}
    held = pwl([0], T0, TCK, e["vdd"])
    codes = dict(CODES, b=mode_boost("long"), w=weight)
    deck = frontend_deck(e, codes, [0] * N_BITS, neighbours, {"o": held, "e": held}, N_BITS // 2 + 2,
                         victim_settled=True)
    name = f"xtalk_w{weight}"
    tstop = T0 + N_BITS * UI
    run_ngspice(deck + "\n".join([".save v(sume_p) v(sume_n) v(rp3)", ".control", "set num_threads=1",
                                  f"tran 20p {tstop:.4e}", "set filetype=binary", f"write {name}.raw",
                                  "quit", ".endc", ".end"]) + "\n", folder, name)
    raw = read_raw(folder / f"{name}.raw")
    t, v = vec(raw, "time"), vec(raw, "v(sume_p)") - vec(raw, "v(sume_n)")
    window = t > T0 + SKIP * UI
    return v[window], vec(raw, "v(rp3)")[window]


def main():
    e = env()
    _, _, out = training.train(e, "long")
    weight = training.lane_codes(out, "long")["w"]
    folder = e["dir"] / "xtalk"
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        (v0, pad0), (vw, padw) = pool.map(lambda w: summer_wave(e, folder, w), (0, weight))
    zero, left = eye.p2p(v0), eye.p2p(vw)
    note(f"weight code {weight} trained by the logic on the model of this corner (model lane "
         f"{training.VICTIM}); victim held low from time zero, four neighbours on their seeded PRBS7")
    say("boost_code", mode_boost("long"), "{:d}")
    say("weight_code", weight, "{:d}")
    say("p2p_zero_mv", zero * 1e3, "{:.2f}")
    say("p2p_mv", left * 1e3, "{:.2f}")
    say("residual_pct", eye.residual_pct(v0, vw), "{:.2f}")
    # what the victim's own pad did in the window: its share of the crosstalk it receives
    say("victim_pad_p2p_mv", max(eye.p2p(pad0), eye.p2p(padw)) * 1e3, "{:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
