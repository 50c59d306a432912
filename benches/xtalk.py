#!/usr/bin/env python3
"""benches/xtalk.py: residual crosstalk at the chosen weight (sign-off command bench `xtalk`).

Front end only (victim TX, long channel with 150 fF pads, bench drivers on the four
neighbours, rx_frontend with bias_gen), at this corner. The victim is held low and the four
neighbours send their seeded PRBS7. The boost code is the one the lane uses (the pulse
search of benches/codesearch.py); the weight is the best simulated code of the search (codes 0
and 32, then three codes around their best linear mix), each simulated on its own. Until the training logic exists
this search stands for the trained weight, and the output says so.
Prints: residual_pct = peak-to-peak of the even summer output at that weight, as a share
of the peak-to-peak at zero weight; p2p_zero_mv, p2p_mv, weight_code, boost_code.
"""
import codesearch
from lanelib import BenchError, env, say, note, fail


def main():
    e = env()
    folder = e["dir"] / "search"
    folder.mkdir(parents=True, exist_ok=True)
    boost = codesearch.pulse_search(e, folder)[0]
    weight, zero, chosen, (t, v) = codesearch.weight_search(e, folder, boost)
    if zero <= 0:
        raise BenchError("no crosstalk at zero weight: the neighbours did not reach the summer")
    note("weight chosen by the search in benches/codesearch.py, not by training")
    say("boost_code", boost, "{:d}")
    say("weight_code", weight, "{:d}")
    say("p2p_zero_mv", zero * 1e3, "{:.2f}")
    say("p2p_mv", codesearch.p2p(v) * 1e3, "{:.2f}")
    say("residual_pct", codesearch.p2p(v) / zero * 100, "{:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
