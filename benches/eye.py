# ============================================================================
# eye -- the lane benches' measurements of a waveform
# ============================================================================
import numpy as np

from lanelib import UI, BenchError, sample


# ---- checks on the inputs -----------------------------------------------------

def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BenchError(f"waveform: time and value differ in shape ({t.shape} against {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("waveform: not a number in the time or value vector")
    if np.any(np.diff(t) <= 0):
        raise BenchError("waveform: time does not rise")
    return t, v


def _bits(truth, n):
    truth = np.asarray(truth)
    if truth.shape != (n,):
        raise BenchError(f"eye: {truth.size} bits for {n} sampling instants")
    if not np.all((truth == 0) | (truth == 1)):
        raise BenchError("eye: a bit that is neither 0 nor 1")
    ones = truth == 1
    if ones.all() or (~ones).all():
        raise BenchError("eye: the compared bits are all one value")
    return ones


# ---- vertical and horizontal eye -----------------------------------------------

def opening(t, v, times, truth):
    """min(v | bit 1) - max(v | bit 0) at the given instants (V; negative when closed)."""
    t, v = _wave(t, v)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise BenchError("eye: the sampling instants are empty, not a list or not numbers")
    ones = _bits(truth, times.size)
    if times.min() < t[0] or times.max() > t[-1]:
        raise BenchError("eye: a sampling instant lies outside the waveform")
    s = sample(t, v, times)
    return float(s[ones].min() - s[~ones].max())


def eye_at(t, v, edges, truth, threshold=0.0, step=2e-12):
    """Eye of v folded on the sampling edges, phases tau in [-UI, +UI].
    height  the largest opening min(v|1) - max(v|0) over tau (V)
    width   the contiguous span of tau around the best phase over which the fixed threshold
            separates the bits: min(v|1) > threshold > max(v|0) (s); 0 if it never does
    tau     the phase of the largest opening (s, from the edges)"""
    t, v = _wave(t, v)
    edges = np.asarray(edges, dtype=float)
    ones = _bits(truth, edges.size)
    if edges.min() - UI < t[0] or edges.max() + UI > t[-1]:
        raise BenchError("eye: the phase scan runs off the waveform")
    taus = np.arange(-UI, UI + step / 2, step)
    low1 = np.empty(taus.size)
    high0 = np.empty(taus.size)
    for k, tau in enumerate(taus):
        s = sample(t, v, edges + tau)
        low1[k] = s[ones].min()
        high0[k] = s[~ones].max()
    gap = low1 - high0
    best = int(np.argmax(gap))
    inside = (low1 > threshold) & (high0 < threshold)
    centre = best if inside[best] else None
    if centre is None and inside.any():
        centre = int(np.flatnonzero(inside)[np.argmin(np.abs(np.flatnonzero(inside) - best))])
    width = 0.0
    if centre is not None:
        lo = hi = centre
        while lo > 0 and inside[lo - 1]:
            lo -= 1
        while hi < taus.size - 1 and inside[hi + 1]:
            hi += 1
        width = (hi - lo) * step
    return float(gap[best]), float(width), float(taus[best])


def p2p(v):
    v = np.asarray(v, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise BenchError("peak-to-peak: empty or not-a-number waveform")
    return float(v.max() - v.min())


def residual_pct(zero, left):
    """Residual crosstalk: the peak-to-peak left at the trained weight over that at weight
    0, per cent."""
    base = p2p(zero)
    if base <= 0:
        raise BenchError("no crosstalk at zero weight: the neighbours did not reach the summer")
    return p2p(left) / base * 100.0


# ---- the even decisions against the sent stream ---------------------------------------

def even_truth(dec, period):
    """The alignment of the even data decisions with the periodic stream: the even half
    decides every second bit, so decision k is period[(2k + offset) % n]. Returns
    (mismatches, the stream's bits at the decisions, offset) at the best offset."""
    dec = np.asarray(dec)
    n = len(period)
    if n == 0 or dec.size == 0 or not np.all((dec == 0) | (dec == 1)):
        raise BenchError("alignment: no decisions, no stream, or a decision that is not 0 or 1")
    best = None
    for offset in range(n):
        truth = np.array([period[(2 * k + offset) % n] for k in range(dec.size)])
        mism = int(np.sum(truth != dec))
        if best is None or mism < best[0]:
            best = (mism, truth, offset)
    return best

# ---- error slicers against their level ---------------------------------------------

def error_slicer_misses(y, err, thr, band_v):
    """Error decisions that contradict the summer voltage y at their instant: the slicer
    gives 1 when y > thr (thr: the threshold, scalar or one a decision: +level on ones,
    -level on zeros while the level's sign follows the data). Decisions whose y lies within
    band_v of thr are not judged. Returns (judged, misses)."""
    y = np.asarray(y, dtype=float)
    err = np.asarray(err)
    thr = np.broadcast_to(np.asarray(thr, dtype=float), y.shape) if np.ndim(thr) == 0 else np.asarray(thr, float)
    if not (y.shape == err.shape == thr.shape) or y.size == 0:
        raise BenchError("error slicer check: samples, thresholds and error bits differ in length")
    if not np.all((err == 0) | (err == 1)) or not np.all(np.isfinite(y)):
        raise BenchError("error slicer check: a decision that is not 0 or 1, or a sample that is not a number")
    judged = np.abs(y - thr) > band_v
    misses = judged & ((y > thr) != (err == 1))
    return int(judged.sum()), int(misses.sum())


def signed_code(code):
    """A 6-bit two's-complement trim code (0..63) as its value (-32..31)."""
    if not 0 <= code < 64:
        raise BenchError(f"trim code {code} is not a 6-bit code")
    return code - 64 if code >= 32 else code


# ---- model against transistors -----------------------------------------------------

def delay_shift_ps(dly_ps, trained, code):
    """How far the model's sampling instant moves from the trained delay code to `code`
    (ps, positive when later), by its delay table."""
    if not (0 <= trained < len(dly_ps) and 0 <= code < len(dly_ps)):
        raise BenchError(f"delay code {code} or {trained} outside 0..{len(dly_ps) - 1}")
    return float(dly_ps[code] - dly_ps[trained])


def model_opening(taus_ps, y, bits, shift_ps=0.0):
    """The model eye's opening min(y | 1) - max(y | 0) in the column of phase shift_ps
    (the instant itself at 0). Returns (V, the column's phase in ps)."""
    taus_ps = np.asarray(taus_ps, dtype=float)
    y = np.asarray(y, dtype=float)
    bits = np.asarray(bits)
    if y.ndim != 2 or y.shape[1] != taus_ps.size or bits.shape != (y.shape[0],):
        raise BenchError("model eye: rows, phases and bits differ in size")
    col = int(np.argmin(np.abs(taus_ps - shift_ps)))
    step = np.min(np.diff(taus_ps)) if taus_ps.size > 1 and shift_ps != 0 else 0.0
    if abs(taus_ps[col] - shift_ps) > step / 2 + 1e-6:
        raise BenchError(f"model eye: no phase within half a step of {shift_ps:+.1f} ps")
    ones = _bits(bits, y.shape[0])
    return float(y[ones, col].min() - y[~ones, col].max()), float(taus_ps[col])


def model_error_pct(model_v, lane_v):
    """|model - transistors| over the transistors' figure, per cent."""
    if not (np.isfinite(model_v) and np.isfinite(lane_v)):
        raise BenchError("model agreement: a figure is not a number")
    if lane_v <= 0:
        raise BenchError(f"model agreement: the transistor lane's eye is closed ({lane_v * 1e3:.1f} mV)")
    return float(abs(model_v - lane_v) / lane_v * 100.0)


# ---- energy ----------------------------------------------------------------------

def energy_per_bit(t, currents, vdd, lo, hi, bits, shared=()):
    """Energy per bit over [lo, hi] from supply currents {name: i(t)} at vdd; the
    currents named in `shared` count one eighth (the clock lane serves eight lanes).
    Returns (J per bit, {name: J per bit})."""
    t = np.asarray(t, dtype=float)
    if bits <= 0 or hi <= lo or lo < t[0] or hi > t[-1]:
        raise BenchError("energy: the window lies outside the simulation or holds no bits")
    sel = (t >= lo) & (t <= hi)
    parts = {}
    for name, i in currents.items():
        _, i = _wave(t, i)
        joules = vdd * np.trapezoid(i[sel], t[sel])
        # a block returns no energy to its supply: a negative part is an ammeter turned round
        if joules < 0:
            raise BenchError(f"energy: {name} gives {joules * 1e12:.3f} pJ back to its supply")
        if name in shared:
            joules /= 8
        parts[name] = joules / bits
    return float(sum(parts.values())), parts
