#!/usr/bin/env python3
# ============================================================================
# xtalk -- residual crosstalk at the trained weight, victim held
# ============================================================================
import codesearch
import eye
import training
from lanelib import BenchError, env, mode_boost, say, note, fail


def main():
    e = env()
    _, _, out = training.train(e, "long")
    weight = training.lane_codes(out, "long")["w"]
    boost = mode_boost("long")
    folder = e["dir"] / "xtalk"
    folder.mkdir(parents=True, exist_ok=True)
    (_, v0), (_, vw) = codesearch._parallel([lambda: codesearch.xtalk_wave(e, folder, boost, 0),
                                             lambda: codesearch.xtalk_wave(e, folder, boost, weight)])
    zero, left = eye.p2p(v0), eye.p2p(vw)
    if zero <= 0:
        raise BenchError("no crosstalk at zero weight: the neighbours did not reach the summer")
    note(f"weight code {weight} trained by the logic on the model of this corner (model lane "
         f"{training.VICTIM}); victim held low, four neighbours on their seeded PRBS7")
    say("boost_code", boost, "{:d}")
    say("weight_code", weight, "{:d}")
    say("p2p_zero_mv", zero * 1e3, "{:.2f}")
    say("p2p_mv", left * 1e3, "{:.2f}")
    say("residual_pct", left / zero * 100, "{:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
