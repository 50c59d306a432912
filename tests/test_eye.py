# ============================================================================
# test_eye -- the lane benches' measurements on signals with known answers
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import eye  # noqa: E402
import lanelib  # noqa: E402

UI = lanelib.UI


# ---- a synthetic NRZ with straight edges: known height and widths -----------------

def nrz(bits, offset=0.0, amp=1.0, dt=1e-12):
    """+-amp at each bit's centre (k + 1/2) UI, straight lines between centres."""
    centres = (np.arange(len(bits)) + 0.5) * UI
    t = np.arange(0.0, len(bits) * UI, dt)
    v = np.interp(t, centres, amp * (2 * np.array(bits) - 1)) + offset
    return t, v, centres


BITS = lanelib.prbs7(127, 160)
SEL = slice(4, 150)


def test_height_width_and_phase_of_a_known_eye():
    t, v, centres = nrz(BITS)
    h, w, tau = eye.eye_at(t, v, centres[SEL], BITS[SEL])
    assert h == pytest.approx(2.0, abs=0.01)           # +-1 V: a factor of 2 fails here
    assert w == pytest.approx(UI, abs=5e-12)            # straight edges cross 0 half a UI out
    assert abs(tau) <= 2e-12


def test_width_is_taken_at_a_fixed_threshold():
    t, v, centres = nrz(BITS, offset=0.5)              # zeros at -0.5 V, ones at +1.5 V
    h, w, _ = eye.eye_at(t, v, centres[SEL], BITS[SEL], threshold=0.0)
    assert h == pytest.approx(2.0, abs=0.01)           # the height does not move
    assert w == pytest.approx(UI / 2, abs=5e-12)       # a floating midpoint would give 1 UI
    _, w_mid, _ = eye.eye_at(t, v, centres[SEL], BITS[SEL], threshold=0.5)
    assert w_mid == pytest.approx(UI, abs=5e-12)


def test_a_shifted_truth_moves_the_phase_or_closes_the_eye():
    t, v, centres = nrz(BITS)
    late = BITS[SEL.start + 1:SEL.stop + 1]              # truth one bit late: the scan finds it one UI out
    h, _, tau = eye.eye_at(t, v, centres[SEL], late)
    assert tau == pytest.approx(UI, abs=2e-12) and h == pytest.approx(2.0, abs=0.01)
    wrong = BITS[SEL.start + 2:SEL.stop + 2]             # two bits late: beyond the scan, closed
    h, w, _ = eye.eye_at(t, v, centres[SEL], wrong)
    assert h < 0 and w == 0.0


def test_opening_at_instants():
    t, v, centres = nrz(BITS, amp=0.2)
    assert eye.opening(t, v, centres[SEL], BITS[SEL]) == pytest.approx(0.4, abs=1e-3)
    assert eye.opening(t, -v, centres[SEL], BITS[SEL]) == pytest.approx(-0.4, abs=1e-3)


@pytest.mark.parametrize("bad", ["nan", "short_truth", "one_value", "outside", "not_bits"])
def test_garbled_inputs_fail(bad):
    t, v, centres = nrz(BITS)
    edges, truth = centres[SEL], list(BITS[SEL])
    if bad == "nan":
        v = v.copy()
        v[100] = np.nan
    elif bad == "short_truth":
        truth = truth[:-1]
    elif bad == "one_value":
        truth = [1] * len(truth)
    elif bad == "outside":
        edges = edges + 10 * UI
    elif bad == "not_bits":
        truth[3] = 2
    with pytest.raises(lanelib.BenchError):
        eye.eye_at(t, v, edges, truth)


# ---- peak-to-peak ---------------------------------------------------------------------

def test_p2p():
    assert eye.p2p([0.1, -0.3, 0.2]) == pytest.approx(0.5)
    with pytest.raises(lanelib.BenchError):
        eye.p2p([])
    with pytest.raises(lanelib.BenchError):
        eye.p2p([0.0, np.nan])


# ---- error slicers -----------------------------------------------------------------

def test_error_slicer_misses_count_both_signs():
    y = np.array([0.40, 0.20, -0.40, -0.20, 0.305])
    data = np.array([1, 1, 0, 0, 1])
    thr = np.where(data == 1, 0.30, -0.30)              # +level on ones, -level on zeros
    right = np.array([1, 0, 0, 1, 0])
    assert eye.error_slicer_misses(y, right, thr, 0.01) == (4, 0)      # 0.305 is in the band
    assert eye.error_slicer_misses(y, 1 - right, thr, 0.01) == (4, 4)
    # one fixed threshold (a lane's level sign held): only y above +0.3 V gives a 1
    assert eye.error_slicer_misses(y, np.array([1, 0, 0, 0, 1]), 0.30, 0.01) == (4, 0)
    assert eye.error_slicer_misses(y, np.array([0, 0, 0, 0, 1]), 0.30, 0.01) == (4, 1)
    with pytest.raises(lanelib.BenchError):
        eye.error_slicer_misses(y[:-1], right, thr, 0.01)
    with pytest.raises(lanelib.BenchError):
        eye.error_slicer_misses(y, right * 2, thr, 0.01)


def test_signed_trim_codes():
    assert [eye.signed_code(c) for c in (0, 31, 32, 63)] == [0, 31, -32, -1]
    with pytest.raises(lanelib.BenchError):
        eye.signed_code(64)


# ---- model agreement and energy --------------------------------------------------------

def test_model_error_in_both_orders():
    assert eye.model_error_pct(0.110, 0.100) == pytest.approx(10.0)
    assert eye.model_error_pct(0.090, 0.100) == pytest.approx(10.0)
    assert eye.model_error_pct(0.100, 0.050) == pytest.approx(100.0)   # not 50: over the transistors'
    with pytest.raises(lanelib.BenchError):
        eye.model_error_pct(0.1, -0.01)
    with pytest.raises(lanelib.BenchError):
        eye.model_error_pct(float("nan"), 0.1)


def test_energy_per_bit_with_a_shared_clock_lane():
    t = np.linspace(0, 20e-9, 2001)
    one_ma = np.full(t.size, 1e-3)
    total, parts = eye.energy_per_bit(t, {"lane": one_ma, "clock": one_ma}, 1.2, 5e-9, 15e-9, 16,
                                      shared=("clock",))
    assert parts["lane"] == pytest.approx(1.2 * 1e-3 * 10e-9 / 16)
    assert parts["clock"] == pytest.approx(parts["lane"] / 8)
    assert total == pytest.approx(parts["lane"] * 9 / 8)
    with pytest.raises(lanelib.BenchError):
        eye.energy_per_bit(t, {"lane": one_ma}, 1.2, 5e-9, 25e-9, 16)


# ---- garbled inputs of the opening, a negative energy part -----------------------------------

@pytest.mark.parametrize("bad", ["nan_time", "no_instants", "two_d", "short_truth", "nan_wave"])
def test_opening_refuses_garbled_inputs(bad):
    t, v, centres = nrz(BITS)
    times, truth = centres[SEL], BITS[SEL]
    if bad == "nan_time":
        times = times.copy()
        times[5] = np.nan
    elif bad == "no_instants":
        times, truth = times[:0], truth[:0]
    elif bad == "two_d":
        times = np.vstack([times, times])
    elif bad == "short_truth":
        truth = truth[:-1]
    elif bad == "nan_wave":
        v = v.copy()
        v[500] = np.nan
    with pytest.raises(lanelib.BenchError):
        eye.opening(t, v, times, truth)


def test_a_negative_energy_part_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(lanelib.BenchError, match="back to its supply"):
        eye.energy_per_bit(t, {"lane": np.full(t.size, 1e-3), "ctle": np.full(t.size, -1e-4)},
                           1.2, 5e-9, 15e-9, 16)


# ---- residual crosstalk: left over zero ------------------------------------------------------

def test_residual_is_left_over_zero():
    zero = 0.2 * np.sin(np.linspace(0, 20, 400))           # 0.4 V peak-to-peak
    left = 0.05 * np.sin(np.linspace(0, 20, 400))          # 0.1 V
    assert eye.residual_pct(zero, left) == pytest.approx(25.0, rel=1e-3)   # inverted: 400
    assert eye.residual_pct(left, zero) == pytest.approx(400.0, rel=1e-3)
    with pytest.raises(lanelib.BenchError):
        eye.residual_pct(np.zeros(10), left)
    with pytest.raises(lanelib.BenchError):
        eye.residual_pct(zero, [])


# ---- the agreement's inputs: alignment, the model's column, the delay shift ------------------

def test_even_truth_finds_the_offset():
    period = lanelib.prbs7(127, 127)
    dec = np.array([period[(2 * k + 37) % 127] for k in range(70)])
    mism, truth, offset = eye.even_truth(dec, period)
    assert (mism, offset) == (0, 37) and np.array_equal(truth, dec)
    dec[9] ^= 1
    mism, _, offset = eye.even_truth(dec, period)
    assert (mism, offset) == (1, 37)
    with pytest.raises(lanelib.BenchError):
        eye.even_truth([], period)
    with pytest.raises(lanelib.BenchError):
        eye.even_truth([0, 1, 2], period)


def model_rows():
    """A model eye: ones at +0.2 V and zeros at -0.1 V at tau = 0, the eye closing linearly
    to 0.1 V less at +-100 ps on the late side only."""
    taus = 5.0 * np.arange(-125, 126)
    bits = np.array([1, 0] * 20)
    late = np.clip(taus / 100.0, 0, None) * 0.05
    y = np.where(bits[:, None] == 1, 0.2 - late, -0.1 + late)
    return taus, y, bits


def test_model_opening_reads_its_column():
    taus, y, bits = model_rows()
    assert eye.model_opening(taus, y, bits) == pytest.approx((0.3, 0.0))
    # a later instant: the late side, 0.3 - 2 x 0.05 x 0.5 at +50 ps; the early side is open
    assert eye.model_opening(taus, y, bits, 50.0) == pytest.approx((0.25, 50.0))
    assert eye.model_opening(taus, y, bits, -50.0) == pytest.approx((0.3, -50.0))
    assert eye.model_opening(taus, y, bits, 52.0)[1] == 50.0
    with pytest.raises(lanelib.BenchError):
        eye.model_opening(taus + 2.5, y, bits)              # no phase at the instant
    with pytest.raises(lanelib.BenchError):
        eye.model_opening(taus, y, bits, 700.0)              # beyond the rows
    with pytest.raises(lanelib.BenchError):
        eye.model_opening(taus[:-1], y, bits)
    with pytest.raises(lanelib.BenchError):
        eye.model_opening(taus, y, bits[:-1])


def test_delay_shift_sign():
    dly = 2600.0 + 11.1 * np.arange(128)
    assert eye.delay_shift_ps(dly, 80, 96) == pytest.approx(+177.6)     # a later code, later
    assert eye.delay_shift_ps(dly, 80, 64) == pytest.approx(-177.6)
    with pytest.raises(lanelib.BenchError):
        eye.delay_shift_ps(dly, 120, 130)
