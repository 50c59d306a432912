# ============================================================================
# test_benches -- the lane bench's joined segments and the measurement's channels
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import eye  # noqa: E402
import lane  # noqa: E402
import lanelib  # noqa: E402
import measure  # noqa: E402

UI = lanelib.UI


# ---- join: segments on one rising time axis, instants moved with their wave ------------

def seg(t0, bits, amp):
    centres = t0 + (np.arange(len(bits)) + 0.5) * UI
    t = np.arange(t0, t0 + len(bits) * UI, 1e-12)
    v = np.interp(t, centres, amp * (2 * np.array(bits) - 1))
    return {"t": t, "v": v, "inst": centres[2:-2], "truth": np.array(bits[2:-2])}


def test_join_keeps_each_segment_and_its_instants():
    bits = lanelib.prbs7(127, 40)
    a, b = seg(18e-9, bits, 0.4), seg(18e-9, bits[::-1], 0.2)   # same start time, as the runs have
    t, v, inst, truth = lane.join([a, b])
    assert np.all(np.diff(t) > 0)
    assert t.size == a["t"].size + b["t"].size and inst.size == a["inst"].size + b["inst"].size
    assert t[a["t"].size] - t[a["t"].size - 1] == pytest.approx(lane.SEAM, rel=1e-9)
    # the second segment's instants still fall on its own bit centres: the opening is the
    # smaller segment's, 2 x 0.2 V, not a mix of the two
    assert eye.opening(t, v, inst, truth) == pytest.approx(0.4, abs=2e-3)
    assert eye.opening(t, v, inst[: a["inst"].size], truth[: a["inst"].size]) == pytest.approx(0.8, abs=2e-3)


def test_join_in_either_order_gives_the_same_worst_eye():
    bits = lanelib.prbs7(127, 40)
    a, b = seg(18e-9, bits, 0.4), seg(18e-9, bits, 0.25)
    one = lane.join([a, b])
    two = lane.join([b, a])
    assert eye.opening(*one) == pytest.approx(eye.opening(*two), abs=1e-9) == pytest.approx(0.5, abs=2e-3)


# ---- the measurement: channels it knows ------------------------------------------------

@pytest.fixture
def corner(tmp_path):
    return {"header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice"),
            "dir": tmp_path, "corner": "tt", "vdd": 1.2}


@pytest.mark.parametrize("channels", [["medium"], ["long", "medium"], []])
def test_measure_refuses_an_unknown_channel_or_none(corner, channels):
    with pytest.raises(lanelib.BenchError):
        measure.measure(corner, channels)
    assert not (corner["dir"] / "measure").exists()
