#!/usr/bin/env python3
# ============================================================================
# budget -- link budget and statistical eye from the model's eye files
# ============================================================================
# Eye at the even summer output (dubxcan architecture, "Budgets"; design review
# R10). Noiseless: height is the largest opening min(y|1) - max(y|0) over the
# phase; width is the span of phases about the best one over which the data
# threshold separates the bits (as benches/eye.py measures the transistor lane).
# At BER 1e-12: each sample's y carries Gaussian noise and, through its slope,
# Gaussian jitter, sigma^2 = sn^2 + (dy/dtau sj)^2; a phase is open when every
# sample clears the threshold by Q sigma, Q(1e-12) = 7.03 (the worst pattern's
# error probability at most 1e-12), with the threshold off by the slicer's trim
# residual, one trim LSB / 2, taken at its worse sign.
import argparse
import math
import sys
from pathlib import Path

import numpy as np

Q_1E12     = 7.03
SIGMA_N_V  = 2e-3
SIGMA_J_PS = 2.0
# architecture, "Budgets": eye rows and the allowances of R10
EYE_ROW_V    = 50e-3           # vertical eye, slow (row)
EYE_AIM_V    = 70e-3           # noiseless design aim, slow
TRIM_BUDGET_V = 10e-3
NOISE_BUDGET_V = 14e-3
WIDTH_ROW_UI = 0.40
WIDTH_1E12_ROW_UI = 0.20

HEADER = {"lane": int, "params": str, "cases": str, "corner": str, "channel": str,
          "ui_ps": float, "step_ps": float, "phases": int, "lsb_trim_v": float,
          "thr_v": float, "t_ps": float, "codes": str}
MIN_ROWS = 254


class BudgetError(Exception):
    pass


# ---- eye file ---------------------------------------------------------------------------

def read_eye(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"eye file '{path}' does not exist")
    head, bits, idx, rows = {}, [], [], []
    for no, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, _, rest = line.partition(" ")
        rest = rest.strip()
        where = f"eye file '{path}' line {no}"
        if key == "sample":
            f = rest.split()
            if "phases" not in head:
                raise BudgetError(f"{where}: a sample before the header's 'phases'")
            if len(f) != 2 + head["phases"]:
                raise BudgetError(f"{where}: {len(f) - 2} values, expected {head['phases']}")
            try:
                b, n = int(f[0]), int(f[1])
                y = [float(v) for v in f[2:]]
            except ValueError:
                raise BudgetError(f"{where}: a value is not a number") from None
            if b not in (0, 1):
                raise BudgetError(f"{where}: bit {b} is neither 0 nor 1")
            if not all(math.isfinite(v) for v in y):
                raise BudgetError(f"{where}: a value is not finite")
            bits.append(b)
            idx.append(n)
            rows.append(y)
        elif key in HEADER:
            if key in head:
                raise BudgetError(f"{where}: '{key}' repeated")
            try:
                head[key] = HEADER[key](rest)
            except ValueError:
                raise BudgetError(f"{where}: '{key}' = '{rest}' is not a {HEADER[key].__name__}") from None
        else:
            raise BudgetError(f"{where}: unknown key '{key}'")
    missing = [k for k in HEADER if k not in head]
    if missing:
        raise BudgetError(f"eye file '{path}' lacks {', '.join(missing)}")
    if len(rows) < MIN_ROWS:
        raise BudgetError(f"eye file '{path}': {len(rows)} samples, at least {MIN_ROWS} needed")
    bits = np.array(bits)
    if bits.all() or not bits.any():
        raise BudgetError(f"eye file '{path}': every bit is {bits[0]}")
    half = (head["phases"] - 1) // 2
    head["taus_ps"] = head["step_ps"] * np.arange(-half, half + 1)
    head["bits"] = bits
    head["index"] = np.array(idx)
    head["y"] = np.array(rows)
    head["codes"] = dict(zip(head["codes"].split()[0::2], map(int, head["codes"].split()[1::2])))
    head["path"] = str(path)
    return head


# ---- noiseless eye --------------------------------------------------------------------------

def _span(inside, centre, step):
    if centre is None:
        return 0.0
    lo = hi = centre
    while lo > 0 and inside[lo - 1]:
        lo -= 1
    while hi < inside.size - 1 and inside[hi + 1]:
        hi += 1
    return (hi - lo) * step


def _centre(inside, best):
    if inside[best]:
        return best
    if not inside.any():
        return None
    where = np.flatnonzero(inside)
    return int(where[np.argmin(np.abs(where - best))])


def eye(y, bits, taus, thr):
    """(height V, width ps, best phase ps) of samples y[k, phase] with bits[k]."""
    y = np.asarray(y, float)
    ones = np.asarray(bits) == 1
    low1 = y[ones].min(axis=0)
    high0 = y[~ones].max(axis=0)
    gap = low1 - high0
    best = int(np.argmax(gap))
    inside = (low1 > thr) & (high0 < thr)
    step = float(taus[1] - taus[0])
    return float(gap[best]), _span(inside, _centre(inside, best), step), float(taus[best])


# ---- statistical eye ----------------------------------------------------------------------------

def sigma(y, taus, sigma_n, sigma_j):
    """Per sample and phase: rms of noise plus jitter through the slope dy/dtau."""
    slope = np.gradient(np.asarray(y, float), np.asarray(taus, float), axis=1)
    return np.sqrt(sigma_n ** 2 + (slope * sigma_j) ** 2)


def stat_eye(y, bits, taus, thr, sigma_n=SIGMA_N_V, sigma_j=SIGMA_J_PS, residual=0.0, q=Q_1E12):
    """Eye at the error probability Q(q): (height V at the best phase, width ps with the
    threshold off by +-residual, worse sign)."""
    y = np.asarray(y, float)
    ones = np.asarray(bits) == 1
    s = sigma(y, taus, sigma_n, sigma_j)
    low1 = (y - q * s)[ones].min(axis=0)
    high0 = (y + q * s)[~ones].max(axis=0)
    gap = low1 - high0
    best = int(np.argmax(gap))
    step = float(taus[1] - taus[0])
    widths = []
    for r in (-residual, residual):
        inside = (low1 > thr + r) & (high0 < thr + r)
        widths.append(_span(inside, _centre(inside, best), step))
    return float(gap[best]), min(widths)


def centre_offset(y, bits, taus, thr, sigma_n=SIGMA_N_V, sigma_j=SIGMA_J_PS, q=Q_1E12):
    """The middle of the eye's opening at the error probability Q(q), in ps from the
    trained instant (tau = 0): the open run of phases that holds tau = 0, or the nearest
    one. None when the eye is shut at every phase."""
    y = np.asarray(y, float)
    taus = np.asarray(taus, float)
    ones = np.asarray(bits) == 1
    s = sigma(y, taus, sigma_n, sigma_j)
    inside = ((y - q * s)[ones].min(axis=0) > thr) & ((y + q * s)[~ones].max(axis=0) < thr)
    at = _centre(inside, int(np.argmin(np.abs(taus))))
    if at is None:
        return None
    lo = hi = at
    while lo > 0 and inside[lo - 1]:
        lo -= 1
    while hi < inside.size - 1 and inside[hi + 1]:
        hi += 1
    return float(taus[lo] + taus[hi]) / 2


def qfunc(x):
    return 0.5 * np.vectorize(math.erfc)(np.asarray(x, float) / math.sqrt(2.0))


def bathtub(y, bits, taus, thr, sigma_n=SIGMA_N_V, sigma_j=SIGMA_J_PS, residual=0.0):
    """The worst sample's error probability at each phase, threshold at its worse offset."""
    y = np.asarray(y, float)
    ones = np.asarray(bits) == 1
    s = sigma(y, taus, sigma_n, sigma_j)
    worst = np.zeros(y.shape[1])
    for r in (-residual, residual):
        margin = np.where(ones[:, None], y - (thr + r), (thr + r) - y)
        worst = np.maximum(worst, qfunc(margin / s).max(axis=0))
    return worst


# ---- one lane's figures ---------------------------------------------------------------------------

def lane_figures(e, sigma_n=SIGMA_N_V, sigma_j=SIGMA_J_PS):
    ui = e["ui_ps"]
    taus = e["taus_ps"]
    res = e["lsb_trim_v"] / 2.0
    h, w, tb = eye(e["y"], e["bits"], taus, e["thr_v"])
    h12, w12 = stat_eye(e["y"], e["bits"], taus, e["thr_v"], sigma_n, sigma_j, res)
    mid = centre_offset(e["y"], e["bits"], taus, e["thr_v"], sigma_n, sigma_j)
    k0 = int(np.argmin(np.abs(taus - tb)))
    slope = np.abs(np.gradient(e["y"], taus, axis=1)[:, k0]).max()
    return dict(lane=e["lane"], height_v=h, width_ui=w / ui, best_ps=tb,
                height_1e12_v=h12, width_1e12_ui=w12 / ui, residual_v=res,
                centre_offset_ui=None if mid is None else mid / ui,
                jitter_v=Q_1E12 * sigma_j * slope, noise_v=Q_1E12 * sigma_n,
                codes=e["codes"], corner=e["corner"], channel=e["channel"])


def worst(figs, key):
    """The lane with the smallest figure (ties: the first)."""
    if not figs:
        raise BudgetError("no lane to pick the worst of")
    return min(figs, key=lambda f: f[key])


# ---- margin table (R10) -------------------------------------------------------------------------------

def margin_table(f):
    half = f["height_v"] / 2.0
    rows = [
        ("noiseless eye height, even summer output", f"row >= {EYE_ROW_V * 1e3:.0f} (slow), aim >= {EYE_AIM_V * 1e3:.0f}", f["height_v"]),
        ("half eye", "", half),
        ("trim residual (budget; model: one trim LSB / 2)", f"{TRIM_BUDGET_V * 1e3:.0f}", f["residual_v"]),
        (f"noise at 1e-12 ({Q_1E12} x {SIGMA_N_V * 1e3:.0f} mV)", f"{NOISE_BUDGET_V * 1e3:.0f}", f["noise_v"]),
        (f"jitter at 1e-12 ({Q_1E12} x {SIGMA_J_PS:.0f} ps x worst slope)", "", f["jitter_v"]),
        ("margin, budget allowances", ">= 0", half - TRIM_BUDGET_V - NOISE_BUDGET_V - f["jitter_v"]),
        ("margin, model residual", ">= 0", half - f["residual_v"] - f["noise_v"] - f["jitter_v"]),
        ("eye height at 1e-12 (noise and jitter)", "", f["height_1e12_v"]),
    ]
    lines = ["| item | budget, mV | lane %d, mV |" % f["lane"], "|---|---|---|"]
    lines += [f"| {a} | {b} | {c * 1e3:.1f} |" for a, b, c in rows]
    lines.append(f"| noiseless eye width | row >= {WIDTH_ROW_UI} UI (slow) | {f['width_ui']:.3f} UI |")
    lines.append(f"| eye width at 1e-12, threshold off by the residual | stretch >= {WIDTH_1E12_ROW_UI} UI | {f['width_1e12_ui']:.3f} UI |")
    return "\n".join(lines)


# ---- link budget from the parameter file ------------------------------------------------------------

def read_pulses(path):
    pulses, scal = {}, {}
    for line in Path(path).read_text().splitlines():
        f = line.split("#", 1)[0].split()
        if not f:
            continue
        if f[0] in ("pulse", "branch"):
            pulses[(f[0], int(f[1]))] = np.array([float(v) for v in f[2:]])
        elif f[0] in ("grid_ps", "ui_ps", "lsb_trim_v", "lsb_level_v", "tap_settle"):
            scal[f[0]] = float(f[1])
        elif f[0] in ("wlaw", "main_gain", "tap_v", "dly_ps"):
            scal[f[0]] = np.array([float(v) for v in f[1:]])
    for k in ("grid_ps", "ui_ps", "wlaw", "main_gain", "tap_v", "dly_ps"):
        if k not in scal:
            raise BudgetError(f"parameter file '{path}' lacks {k}")
    if len(pulses) != 10:
        raise BudgetError(f"parameter file '{path}': {len(pulses)} of 10 pulses and branches")
    return pulses, scal


def link_budget(e):
    """From the parameter file, at the lane's trained instant and weight: main cursor,
    h1 and h-1, and the crosstalk's peak-to-peak (victim held, every aggressor pattern,
    worst phase) at zero and at the trained weight."""
    pulses, p = read_pulses(e["params"])
    g, ui = p["grid_ps"], p["ui_ps"]
    main = pulses[("pulse", 0)]

    def cursors(v, t):
        """v at the instant for every bit sent before it, the latest bit first."""
        ts = np.arange(t % ui, (v.size - 1) * g, ui)
        return np.interp(ts / g, np.arange(v.size), v)

    def xtalk_pp(w):
        wl, mg = p["wlaw"][w], p["main_gain"][w]
        return max(sum(np.abs(cursors(mg * pulses[("pulse", d)] + wl * pulses[("branch", d)], ph)).sum()
                       for d in (-2, -1, 1, 2)) for ph in np.arange(0.0, ui, g))

    c0 = cursors(main, e["t_ps"])
    k = int(np.argmax(c0))
    return dict(main_cursor_v=float(main.max()), cursor_v=float(c0[k]),
                h1_v=float(c0[k + 1]) if k + 1 < c0.size else 0.0,
                h_minus1_v=float(c0[k - 1]) if k > 0 else 0.0,
                xtalk_pp_zero_weight_v=xtalk_pp(0),
                xtalk_pp_trained_v=xtalk_pp(e["codes"]["wgt"]),
                tap_step_v=float(p["tap_v"][e["codes"]["tap"]]))


# ---- plots -------------------------------------------------------------------------------------------

def plot_bathtub(eyes, run, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for e in eyes:
        ber = bathtub(e["y"], e["bits"], e["taus_ps"], e["thr_v"], residual=e["lsb_trim_v"] / 2)
        ax.semilogy(e["taus_ps"] / e["ui_ps"], np.clip(ber, 1e-24, 1.0), lw=1.0,
                    label=f"lane {e['lane']}")
    ax.axhline(1e-12, color="k", ls="--", lw=0.8)
    ax.set_ylim(1e-22, 1.0)
    ax.set_xlim(-0.75, 0.75)
    ax.set_xlabel("phase from the trained sampling instant (UI)")
    ax.set_ylabel("worst pattern's error probability")
    ax.set_title(f"bathtub at the even summer output, {SIGMA_N_V * 1e3:.0f} mV rms noise, "
                 f"{SIGMA_J_PS:.0f} ps rms jitter\nrun: {run}", fontsize=9)
    ax.legend(fontsize=7, ncol=4, loc="lower center")
    ax.grid(True, which="major", lw=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


TRACE_COLS = ["t_us", "dly", "wgt", "tap", "tap_s", "trim_de", "trim_ee", "trim_do", "trim_eo",
              "lvl", "lvl_se", "lvl_so", "cal"]


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"trace file '{path}' does not exist")
    rows = []
    for no, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        f = line.split()
        if len(f) != len(TRACE_COLS):
            raise BudgetError(f"trace file '{path}' line {no}: {len(f)} columns, expected {len(TRACE_COLS)}")
        try:
            rows.append([float(v) for v in f])
        except ValueError:
            raise BudgetError(f"trace file '{path}' line {no}: a value is not a number") from None
    if len(rows) < 2:
        raise BudgetError(f"trace file '{path}': fewer than two lines")
    a = np.array(rows)
    return {c: a[:, i] for i, c in enumerate(TRACE_COLS)}


def plot_training(trace, run, lane, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = trace["t_us"]
    fig, axs = plt.subplots(3, 1, figsize=(6.4, 5.2), dpi=90, sharex=True)
    axs[0].step(t, trace["dly"], where="post", label="dly")
    axs[0].set_ylabel("delay code")
    axs[1].step(t, trace["wgt"], where="post", label="weight")
    axs[1].step(t, np.where(trace["tap_s"] > 0, -1, 1) * trace["tap"], where="post", label="tap (signed)")
    for k in ("trim_de", "trim_do"):
        axs[1].step(t, trace[k], where="post", lw=0.8, label=k)
    axs[1].set_ylabel("code")
    axs[1].legend(fontsize=7, ncol=4, loc="center right")
    axs[2].step(t, trace["lvl"] * np.where(trace["lvl_se"] > 0, -1, 1), where="post", lw=0.8,
                label="even level (signed)")
    axs[2].step(t, trace["cal"] * trace["lvl"].max(), where="post", lw=0.8, label="cal")
    axs[2].set_ylabel("level code")
    axs[2].set_xlabel("time from reset release (us)")
    axs[2].legend(fontsize=7, loc="lower right")
    axs[0].set_title(f"training, lane {lane}\nrun: {run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


# ---- command line -------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description="link budget and statistical eye from model eye files")
    ap.add_argument("--run", required=True, help="the run's name, for the plots' titles")
    ap.add_argument("--eye", nargs="+", required=True, help="eye files, one a lane")
    ap.add_argument("--trace", help="code trace of one lane")
    ap.add_argument("--trace-lane", type=int, default=0)
    ap.add_argument("--bathtub", help="PNG to write")
    ap.add_argument("--training", help="PNG to write")
    a = ap.parse_args(argv)
    try:
        eyes = [read_eye(p) for p in a.eye]
        figs = [lane_figures(e) for e in eyes]
        print("| lane | height mV | width UI | height 1e-12 mV | width 1e-12 UI | codes |")
        print("|---|---|---|---|---|---|")
        for f in figs:
            print(f"| {f['lane']} | {f['height_v'] * 1e3:.1f} | {f['width_ui']:.3f} | "
                  f"{f['height_1e12_v'] * 1e3:.1f} | {f['width_1e12_ui']:.3f} | "
                  + " ".join(f"{k} {v}" for k, v in f["codes"].items()) + " |")
        wh = worst(figs, "height_v")
        ww = worst(figs, "width_1e12_ui")
        print()
        print(margin_table(wh))
        lb = link_budget(eyes[figs.index(wh)])
        print()
        print("link budget, lane %d: " % wh["lane"] + ", ".join(f"{k} {v * 1e3:.1f} mV" for k, v in lb.items()))
        print(f"figure eye_height_mv {wh['height_v'] * 1e3:.2f} lane {wh['lane']}")
        print(f"figure eye_width_ui {worst(figs, 'width_ui')['width_ui']:.4f} lane {worst(figs, 'width_ui')['lane']}")
        print(f"figure eye_width_1e12_ui {ww['width_1e12_ui']:.4f} lane {ww['lane']}")
        if a.bathtub:
            plot_bathtub(eyes, a.run, a.bathtub)
        if a.training:
            if not a.trace:
                raise BudgetError("--training needs --trace")
            plot_training(read_trace(a.trace), a.run, a.trace_lane, a.training)
    except BudgetError as e:
        print(f"budget: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
