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


# ---- the main path's gain against the weight code (measure.main_gain_law) -----------------

WLAW = np.r_[0.0, np.linspace(0.06, 1.0, 32), np.linspace(1.0, 1.34, 32)[1:]]


def main_pulses(gains, n=240):
    t = np.arange(n) * 5e-12
    ref = 0.6 * np.exp(-((t - 1.2e-9) / 0.3e-9) ** 2)
    return {c: g * ref for c, g in gains.items()}


def test_main_gain_law_known_answer():
    assert WLAW.size == 64 and WLAW[32] == pytest.approx(1.0)
    gains = {0: 1.0, 8: 0.86, 32: 0.71, 63: 0.60}
    law = measure.main_gain_law(main_pulses(gains), WLAW)
    for c, g in gains.items():
        assert law[c] == pytest.approx(g, abs=1e-9)
    # between the codes run the loss goes as wlaw: at 16, (1 - 0.86) / wlaw[8] ... (1 - 0.71) / 1
    share = np.interp(16, [8, 32], [0.14 / WLAW[8], 0.29])
    assert law[16] == pytest.approx(1 - share * WLAW[16], abs=1e-9)


def test_main_gain_law_refuses_garbled_pulses():
    good = main_pulses({0: 1.0, 8: 0.86, 32: 0.71, 63: 0.60})
    short = dict(good)
    del short[8]
    nan = {**good, 32: good[32].copy()}
    nan[32][10] = np.nan
    cut = {**good, 63: good[63][:-1]}
    flipped = {**good, 63: -good[63]}
    for bad in (short, nan, cut, flipped):
        with pytest.raises(lanelib.BenchError):
            measure.main_gain_law(bad, WLAW)
    with pytest.raises(lanelib.BenchError):
        measure.main_gain_law(good, WLAW[:63])


# ---- the slicers' kickback (measure.kick_from) -----------------------------------------------

def kick_runs(c0=-2e-3, k1=12e-3, swap=False):
    """A clocked and a held run: the summer at +-0.1 V in turn, a common dip c0 and a notch
    k1 against each decision 10 ps after each instant; the decisions follow the sign."""
    T0, TCK, vdd, s_delay = measure.T0, lanelib.TCK, 1.2, 33e-12
    t = np.arange(0.0, T0 + 6 * TCK, 1e-12)
    edges = T0 + np.arange(6) * TCK + 190e-12
    k = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, 5)
    sign = np.where(k % 2 == 0, 1.0, -1.0)
    held = 0.1 * sign
    bump = lambda x: np.exp(-(x / 15e-12) ** 2)
    inst = edges[k] + s_delay
    kick = c0 * bump(t - inst) - sign * k1 * bump(t - inst - 10e-12)
    ck = np.where(((t - edges[k]) % TCK < TCK / 2) & (t >= edges[0]), vdd, 0.0)
    dec = np.where(sign > 0, vdd, 0.0)
    clocked = (t, held + kick, ck, vdd - dec if swap else dec, dec)
    return clocked, (t, held, ck, dec, dec), s_delay, vdd


def test_kick_from_known_notch():
    clocked, held, s_delay, vdd = kick_runs()
    kick_c, kick_s = measure.kick_from(clocked, held, s_delay, vdd)
    taus = measure.KICK_FROM + np.arange(kick_c.size) * measure.GRID
    at = int(np.argmin(np.abs(taus - 10e-12)))
    # both slicers' common part, and one slicer's part against its own decision (half of
    # the notch each, the sign opposite to the decision)
    assert kick_c[int(np.argmin(np.abs(taus)))] == pytest.approx(-2e-3 + 0.0, abs=2e-4)
    assert kick_s[at] == pytest.approx(-6e-3, abs=1e-4)
    assert abs(kick_s[0]) < 1e-6 and abs(kick_c[-1]) < 1e-6


def test_kick_from_refuses_wrong_decisions():
    clocked, held, s_delay, vdd = kick_runs(swap=True)
    with pytest.raises(lanelib.BenchError, match="decided"):
        measure.kick_from(clocked, held, s_delay, vdd)


# ---- the model bench: R7, training time, worst lanes --------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as model_bench  # noqa: E402


def test_r7_runs_every_scale_and_needs_all():
    assert model_bench.R7_SCALES == (0.9, 1.1, 1.3, 2.0)
    every = {s: [s > 1.0] * 8 for s in model_bench.R7_SCALES}
    assert model_bench.overrange_figure(every) == 1
    one_short = {**every, 1.1: [True] * 7 + [False]}
    assert model_bench.overrange_figure(one_short) == 0
    flag_low = {**every, 0.9: [False] * 7 + [True]}
    assert model_bench.overrange_figure(flag_low) == 0
    without = {s: f for s, f in every.items() if s != 1.1}
    with pytest.raises(lanelib.BenchError):
        model_bench.overrange_figure(without)
    with pytest.raises(lanelib.BenchError):
        model_bench.overrange_behaves(1.3, [])


def test_weight_reach_takes_the_main_gain_out():
    codes = np.arange(64)
    p = {"wlaw": codes / 32.0, "main_gain": 1 - 0.4 * codes / 63}
    # the crosstalk rides on the main path: at code 63 it is 0.6 of itself, so the weight
    # reaches (63 / 0.6) / (20 / (1 - 0.4 * 20 / 63)) of today's coupling
    want = (63 / 0.6) / (20 / (1 - 0.4 * 20 / 63))
    assert model_bench.weight_reach(p, 20) == pytest.approx(want)
    assert model_bench.weight_reach(dict(p, main_gain=np.ones(64)), 20) == pytest.approx(63 / 20)


def lane_record(t_us, done=True, enabled=1):
    return {"enabled": enabled, "fin": 1, "stat": (1 << model_bench.DONE_BIT) if done else 0, "time_us": t_us}


def test_training_time_is_the_worst_lane_in_both_orders():
    lanes = [lane_record(40.0), lane_record(64.5), lane_record(52.0), lane_record(99.0, enabled=0)]
    assert model_bench.train_time({"lane": lanes}, "long") == 64.5
    assert model_bench.train_time({"lane": lanes[::-1]}, "long") == 64.5
    failed = lanes[:2] + [lane_record(30.0, done=False)]
    assert model_bench.train_time({"lane": failed}, "long") is None
    assert model_bench.train_time({"lane": failed[::-1]}, "long") is None


def test_worst_figures_in_both_orders():
    a = dict(height_v=0.40, width_1e12_ui=0.80, centre_offset_ui=0.01)
    b = dict(height_v=0.52, width_1e12_ui=0.70, centre_offset_ui=-0.03)
    c = dict(height_v=0.50, width_1e12_ui=0.86, centre_offset_ui=0.02)
    for figs in ({"long": [a, b], "short": [b, c]}, {"long": [b, a], "short": [c, b]}):
        assert model_bench.worst_figures(figs) == (0.50, 0.70, 0.03)
    shut = dict(c, centre_offset_ui=None)
    assert model_bench.worst_figures({"long": [a], "short": [shut, b]})[2] is None
    with pytest.raises(lanelib.BenchError):
        model_bench.worst_figures({"long": [a], "short": []})


def test_coupling_range_through_two_points():
    codes = np.arange(64)
    p = {"wlaw": codes / 32.0, "main_gain": np.ones(64)}
    # a law through the origin: the two-point line agrees with the one-point estimate
    assert model_bench.coupling_range(p, 16, 2.0, 32) == pytest.approx(63 / 16)
    # with an offset: weight 16 at 1, 40 at 2 -> 24 codes a unit, code 63 at 1 + 47 / 24
    assert model_bench.coupling_range(p, 16, 2.0, 40) == pytest.approx(1 + 47 / 24)
    for bad in ((16, 2.0, 12), (0, 2.0, 20), (16, 2.0, 63), (16, 1.0, 20)):
        with pytest.raises(lanelib.BenchError):
            model_bench.coupling_range(p, *bad)
    assert model_bench.inner_weight({"lane": [{"wgt": w} for w in (40, 12, 15, 13, 14, 11, 20, 41)]}) == 14
