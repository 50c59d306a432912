# ============================================================================
# test_model -- the model's measurements, its readers, and the model itself
# ============================================================================
# Eyes and the statistical eye on synthetic samples with known answers; the
# harness parser and the file readers on good, missing and garbled inputs; then the
# Verilator model (stand-in logic, fixed codes) against an independent numpy
# summer, its offsets, dead lane and coupling scale, and its refusal of bad files.
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import run as model_run  # noqa: E402
import synth_params  # noqa: E402

STEP = 5.0
TAUS = STEP * np.arange(-125, 126)


# ---- synthetic eyes ----------------------------------------------------------------------
# ones  y = m + a g(tau - c) + eps,  zeros  y = m - a g(tau - c) + eps,  eps = +-e,
# g(u) = 1 - |u| / T_L left of the centre c, 1 - u / T_R right of it. Every eye edge
# below falls between two 5 ps phases, so the expected widths are exact.

def trapezoid(a=0.2, e=0.02, m=0.01, t_l=300.0, t_r=450.0, c=0.0, n=256):
    bits = np.tile([0, 1, 1, 0], n // 4)
    eps = np.where(np.arange(n) % 3 == 0, e, -e)
    u = TAUS - c
    g = np.where(u < 0, 1 + u / t_l, 1 - u / t_r)
    sign = np.where(bits == 1, 1.0, -1.0)
    return m + sign[:, None] * a * g[None, :] + eps[:, None], bits


def span(lo, hi):
    """Width on the 5 ps grid of the open interval (lo, hi) (ps), grid points inside."""
    k = TAUS[(TAUS > lo) & (TAUS < hi)]
    return k.max() - k.min()


def test_eye_height_and_width_known():
    a, e, m, t_l, t_r = 0.2, 0.021, 0.01, 300.0, 450.0
    y, bits = trapezoid(a, e, m, t_l, t_r)
    h, w, best = budget.eye(y, bits, TAUS, thr=m)
    assert h == pytest.approx(2 * a - 2 * e, abs=1e-9)
    assert best == 0.0
    assert w == pytest.approx(span(-t_l * (1 - e / a), t_r * (1 - e / a)))


def test_eye_best_phase_has_its_sign_and_edges_are_not_swapped():
    y, bits = trapezoid(c=40.0, t_l=200.0, t_r=500.0)
    h, w, best = budget.eye(y, bits, TAUS, thr=0.01)
    assert best == 40.0
    y2, bits2 = trapezoid(c=-40.0, t_l=500.0, t_r=200.0)
    assert budget.eye(y2, bits2, TAUS, thr=0.01)[2] == -40.0
    # the same eye with its threshold near the ones: only the narrow top stays open
    h3, w3, _ = budget.eye(y, bits, TAUS, thr=0.01 + 0.15)
    assert w3 < w / 2


def test_stat_eye_noise_only_height_and_width():
    a, e, m, t_l, t_r, sn = 0.2, 0.02, 0.0, 300.0, 450.0, 2e-3
    y, bits = trapezoid(a, e, m, t_l, t_r)
    q = budget.Q_1E12
    h12, w12 = budget.stat_eye(y, bits, TAUS, m, sigma_n=sn, sigma_j=0.0, residual=0.0)
    assert h12 == pytest.approx(2 * a - 2 * e - 2 * q * sn, abs=1e-9)
    k = (e + q * sn) / a
    assert w12 == pytest.approx(span(-t_l * (1 - k), t_r * (1 - k)))


def test_stat_eye_jitter_takes_q_sigma_off_each_side():
    a, e, t_l, t_r, sj = 0.2, 0.0, 300.0, 450.0, 2.0
    y, bits = trapezoid(a, e, 0.0, t_l, t_r)
    q = budget.Q_1E12
    _, w12 = budget.stat_eye(y, bits, TAUS, 0.0, sigma_n=0.0, sigma_j=sj, residual=0.0)
    assert w12 == pytest.approx(span(-(t_l - q * sj), t_r - q * sj))
    _, w0 = budget.stat_eye(y, bits, TAUS, 0.0, sigma_n=0.0, sigma_j=0.0, residual=0.0)
    assert w0 - w12 == pytest.approx(2 * q * sj, abs=2 * STEP)


def test_centre_offset_is_the_middle_of_the_open_phases_with_its_sign():
    a, e, sn, t_l, t_r = 0.2, 0.02, 2e-3, 300.0, 450.0
    q = budget.Q_1E12
    k = (e + q * sn) / a
    lo, hi = -t_l * (1 - k), t_r * (1 - k)
    inside = TAUS[(TAUS > lo) & (TAUS < hi)]
    y, bits = trapezoid(a, e, 0.0, t_l, t_r)
    got = budget.centre_offset(y, bits, TAUS, 0.0, sigma_n=sn, sigma_j=0.0)
    assert got == pytest.approx((inside.min() + inside.max()) / 2)
    assert got > 0                                    # wider to the right: the middle is late
    y2, bits2 = trapezoid(a, e, 0.0, t_r, t_l)
    assert budget.centre_offset(y2, bits2, TAUS, 0.0, sigma_n=sn, sigma_j=0.0) == pytest.approx(-got)


def test_centre_offset_of_a_shut_eye_is_none():
    y, bits = trapezoid(a=0.01, e=0.02)
    assert budget.centre_offset(y, bits, TAUS, 0.0) is None


def test_stat_eye_residual_takes_the_worse_sign_in_either_order():
    a, e, t_l, t_r, r = 0.2, 0.02, 300.0, 450.0, 0.031
    y, bits = trapezoid(a, e, 0.0, t_l, t_r)
    k = (e + r) / a
    want = span(-t_l * (1 - k), t_r * (1 - k))
    _, w_pos = budget.stat_eye(y, bits, TAUS, 0.0, sigma_n=0.0, sigma_j=0.0, residual=r)
    _, w_neg = budget.stat_eye(y, bits, TAUS, 0.0, sigma_n=0.0, sigma_j=0.0, residual=-r)
    assert w_pos == w_neg == pytest.approx(want)
    # threshold off the centre: the residual that moves it further decides
    d = 0.01
    k2 = (e + r + d) / a
    _, w_off = budget.stat_eye(y, bits, TAUS, d, sigma_n=0.0, sigma_j=0.0, residual=r)
    assert w_off == pytest.approx(span(-t_l * (1 - k2), t_r * (1 - k2)))


def test_bathtub_is_q_of_the_worst_margin():
    a, e = 0.2, 0.02
    y, bits = trapezoid(a, e, 0.0, 300.0, 450.0)
    ber = budget.bathtub(y, bits, TAUS, 0.0, sigma_n=0.01, sigma_j=0.0)
    assert ber[125] == pytest.approx(0.5 * math.erfc((a - e) / 0.01 / math.sqrt(2)), rel=1e-6)
    g = 1 - 125 / 300
    assert ber[100] == pytest.approx(0.5 * math.erfc((a * g - e) / 0.01 / math.sqrt(2)), rel=1e-6)
    assert ber[40] > ber[100] > ber[125] < ber[150] < ber[230]
    # the 1e-12 region has each edge on its own side
    sn, t_l, t_r = 2e-3, 300.0, 450.0
    ber = budget.bathtub(y, bits, TAUS, 0.0, sigma_n=sn, sigma_j=0.0)
    k = (e + budget.Q_1E12 * sn) / a
    inside = TAUS[ber <= budget.qfunc(budget.Q_1E12)]
    assert inside.min() == TAUS[TAUS > -t_l * (1 - k)].min()
    assert inside.max() == TAUS[TAUS < t_r * (1 - k)].max()


def test_worst_lane_in_both_orders():
    f1 = dict(lane=1, height_v=0.10, width_1e12_ui=0.5)
    f2 = dict(lane=2, height_v=0.08, width_1e12_ui=0.6)
    assert budget.worst([f1, f2], "height_v")["lane"] == 2
    assert budget.worst([f2, f1], "height_v")["lane"] == 2
    assert budget.worst([f1, f2], "width_1e12_ui")["lane"] == 1
    assert budget.worst([f2, f1], "width_1e12_ui")["lane"] == 1
    with pytest.raises(budget.BudgetError):
        budget.worst([], "height_v")


# ---- eye and trace files ----------------------------------------------------------------------

def write_eye(path, y, bits, **head):
    h = dict(lane=3, params="p.txt", cases="c.txt", corner="synthetic", channel="long",
             ui_ps=625.0, step_ps=5, phases=251, lsb_trim_v=0.0015, thr_v=0.0, t_ps=800.0,
             codes="dly 30 wgt 40 tap 6 tap_s 0 trim_de 0 lvl 170 cal 0 boost 5")
    h.update(head)
    lines = [f"{k} {v}" for k, v in h.items()]
    lines += [f"sample {b} {2 * i} " + " ".join(f"{v:.6f}" for v in row)
              for i, (b, row) in enumerate(zip(bits, y))]
    Path(path).write_text("\n".join(lines) + "\n")


def test_eye_file_reads_back(tmp_path):
    y, bits = trapezoid()
    write_eye(tmp_path / "e.txt", y, bits)
    e = budget.read_eye(tmp_path / "e.txt")
    assert e["codes"]["wgt"] == 40 and e["lane"] == 3
    assert np.allclose(e["y"], y, atol=1e-6)
    f = budget.lane_figures(e)
    assert f["height_v"] == pytest.approx(0.36, abs=1e-5)
    assert f["residual_v"] == pytest.approx(0.00075)


@pytest.mark.parametrize("damage", ["missing", "short_row", "nan", "text", "bit", "few", "head", "onebit"])
def test_bad_eye_file_fails(tmp_path, damage):
    y, bits = trapezoid()
    p = tmp_path / "e.txt"
    if damage == "missing":
        p = tmp_path / "none.txt"
    elif damage == "few":
        write_eye(p, y[:100], bits[:100])
    elif damage == "onebit":
        write_eye(p, y, np.ones_like(bits))
    else:
        write_eye(p, y, bits)
        lines = p.read_text().splitlines()
        tok = lines[20].split()
        if damage == "short_row":
            tok = tok[:-1]
        elif damage == "nan":
            tok[5] = "nan"
        elif damage == "text":
            tok[5] = "0.1x"
        elif damage == "bit":
            tok[1] = "2"
        lines[20] = " ".join(tok)
        if damage == "head":
            lines = [ln for ln in lines if not ln.startswith("thr_v")]
        p.write_text("\n".join(lines) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.read_eye(p)


def test_trace_reader(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("# t_us ...\n0.0 64 0 0 0 0 0 0 0 0 0 0 1\n2.5 64 24 0 0 -1 -1 -1 -1 128 0 0 0\n")
    t = budget.read_trace(p)
    assert list(t["wgt"]) == [0, 24] and t["cal"][0] == 1
    p.write_text("0.0 64 0 0 0 0 0 0 0 0 0 0 1\n2.5 64 24 0 0 -1 -1\n")
    with pytest.raises(budget.BudgetError):
        budget.read_trace(p)


# ---- the harness's output -------------------------------------------------------------------------

def harness_text(n=8, eye=True):
    out = ["params file p.txt corner synthetic channel long boost 5 npts 1400 grid_ps 5",
           "cases file c.txt seed 1", "run mode long lanes 0xff limit 100 eye_n 256"]
    for i in range(n):
        out.append(f"lane {i} enabled 1 fin 1 time_us {10 + i}.500 stat 0x0000000{i % 4} dly {30 + i} "
                   "wgt 40 tap 6 tap_s 0 trim_de -1 trim_ee 0 trim_do 2 trim_eo 0 lvl 170 lvl_se 0 "
                   "lvl_so 1 cal 0 boost 5 errors 0 bits 1000")
        if eye:
            out.append(f"eye {i} file x_lane{i}.txt done 1")
        out.append(f"model {i} samples 100 dly_jumps 0 boost_wrong 0 eye_moved 0")
    out.append("end cycles 100 done 1 status 0x0000ff02 irq 1 time_us 1.000")
    return "\n".join(out) + "\n"


def test_parser_reads_every_lane():
    d = model_run.parse(harness_text(), eye=True)
    assert [ln["dly"] for ln in d["lane"]] == list(range(30, 38))
    assert d["lane"][3]["time_us"] == 13.5 and d["lane"][3]["stat"] == 3
    assert d["lane"][0]["trim_de"] == -1 and d["end"]["status"] == 0xFF02
    assert d["run"]["lanes"] == 0xFF and d["params"]["channel"] == "long"


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("lane 5 enabled", "lanX 5 enabled"),                 # lane line missing
    lambda t: t.replace("time_us 12.500", "time_us 12.5.0"),                 # garbled number
    lambda t: t.replace("lane 2 enabled 1 fin 1", "lane 2 enabled 1 fim 1"),   # wrong key
    lambda t: t.replace("dly 31 wgt 40", "dly 31"),                          # field dropped
    lambda t: t + "lane 1 enabled 1 fin 1 time_us 1.0 stat 0x0 dly 1 wgt 1 tap 1 tap_s 0 trim_de 0 "
                  "trim_ee 0 trim_do 0 trim_eo 0 lvl 1 lvl_se 0 lvl_so 0 cal 0 boost 5 errors 0 bits 1\n",
    lambda t: t.replace("stat 0x00000002", "stat 2"),                        # hex without 0x
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("end")),
    lambda t: t.replace("eye 4 file", "eye 9 file"),                         # lane out of range
])
def test_parser_refuses_missing_or_garbled_lines(damage):
    with pytest.raises(model_run.RunError):
        model_run.parse(damage(harness_text()), eye=True)


# ---- the model in Verilator, stand-in logic -------------------------------------------------------------

SHIFT = 32   # dubxcan_pkg: lane i's PRBS7 is lane 0's advanced by 32 i bits
CODES = dict(sdly=30, swgt=40, stap=6, slvl=175)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    base = tmp_path_factory.mktemp("model")
    synth_params.write("long", base / "synth_long.txt")
    folder = base / "runs"
    binary, _ = model_run.build(folder, "standin")
    return dict(base=base, folder=folder, binary=binary, params=base / "synth_long.txt")


def cases_file(path, **over):
    rows = dict(slicer_de_mv=[0] * 8, slicer_ee_mv=[0] * 8, slicer_do_mv=[0] * 8,
                slicer_eo_mv=[0] * 8, frontend_mv=[0] * 8, pad_mv=[0] * 8, dead=[0] * 8,
                coupling=[1] * 8, skew_ps=[0] * 8, noise_mv=[0] * 8)
    rows.update(over)
    Path(path).write_text("".join(f"{k} " + " ".join(str(v) for v in vals) + "\n"
                                  for k, vals in rows.items()))
    return path


def run_model(model, name, cases, limit=500, seed=1, **plus):
    codes = dict(CODES, sdone=limit - 100)
    codes.update(plus)
    return model_run.run(model["folder"] / name, model["params"], cases, limit=limit, seed=seed,
                         logic="standin", trace_lane=3, plus=[f"{k}={v}" for k, v in codes.items()],
                         binary=model["binary"])


def read_params(path):
    d = {}
    for line in Path(path).read_text().splitlines():
        f = line.split("#")[0].split()
        if not f:
            continue
        if f[0] in ("pulse", "branch"):
            d[(f[0], int(f[1]))] = np.array(f[2:], float)
        elif len(f) == 2:
            try:
                d[f[0]] = float(f[1])
            except ValueError:
                d[f[0]] = f[1]
        else:
            d[f[0]] = np.array(f[1:], float)
    return d


def kick_rows(p, taus, y0, bits, level):
    """The kickback the eye rows carry: both slicers' common part, and each slicer's part
    times its decision (data: the cursor bit of an error-free lane; error: y at the instant
    with the common part against the level)."""
    n = int(p["kick_n"])
    at = int(np.argmin(np.abs(taus)))

    def along(v, tau):
        u = (tau - p["kick_t0_ps"]) / p["grid_ps"]
        return np.where((u >= 0) & (u < n - 1), np.interp(u, np.arange(n), v), 0.0)

    kc, ks = along(p["kick_c"], taus), along(p["kick_s"], taus)
    sd = np.where(bits == 1, 1.0, -1.0)
    se = np.where(y0[:, at] + kc[at] > level, 1.0, -1.0)
    return kc[None, :] + (sd + se)[:, None] * ks[None, :]


def reference_rows(e, p, lane, coupling=1.0, offset=0.0):
    """The summer written out again in numpy, from the victim's own cursor bits (PRBS7,
    period 127) and the lanes' fixed PRBS offsets, for an error-free lane."""
    g, ui = p["grid_ps"], 625.0
    main = p[("pulse", 0)]
    k_c = int(np.argmax(np.interp((e["t_ps"] + ui * np.arange(12)) / g, np.arange(main.size), main)))
    seq = {}
    for n, b in zip(e["index"] - k_c, e["bits"]):
        assert seq.setdefault(n % 127, b) == b
    assert len(seq) == 127

    def bit(n):
        return seq[n % 127]

    c = e["codes"]
    wl = p["wlaw"][c["wgt"]]
    mg = p["main_gain"][c["wgt"]]
    tap = (-1 if c["tap_s"] else 1) * p["tap_v"][c["tap"]] * p["tap_settle"]
    taus = e["taus_ps"]
    out = np.zeros_like(e["y"])
    for r, nl in enumerate(e["index"]):
        y = np.zeros(taus.size)
        for d in range(-2, 3):
            j = lane + d
            if not 0 <= j < 8:
                continue
            cp = 1.0 if d == 0 else coupling if abs(d) == 1 else coupling ** 2
            cb = 1.0 if abs(d) == 1 else coupling
            v = cp * mg * p[("pulse", d)] + wl * cb * p[("branch", d)]
            for k in range(-3, 16):
                tr = e["t_ps"] + taus + k * ui
                live = (tr >= 0) & (tr < (v.size - 1) * g)
                y += (bit(nl - k + SHIFT * (j - lane)) - 0.5) * live * np.interp(tr / g, np.arange(v.size), v)
        out[r] = y + tap * (bit(nl - k_c - 1) - 0.5) + offset
    return out


def test_model_matches_numpy_summer_and_is_error_free(model):
    out = run_model(model, "nominal", cases_file(model["base"] / "nominal.txt"))
    p = read_params(model["params"])
    for lane in (0, 1, 3, 7):
        e = budget.read_eye(out["eye_files"][lane])
        assert np.abs(reference_rows(e, p, lane) - e["y"]).max() < 2e-6, lane
    for ln in out["lane"]:
        assert ln["errors"] == 0 and ln["bits"] > 2000
        assert (ln["dly"], ln["wgt"], ln["tap"]) == (30, 40, 6)
    assert all(m["dly_jumps"] == 0 and m["eye_moved"] == 0 for m in out["model"])
    assert out["cpu_s"] < 20


def test_model_main_gain_and_kickback(model):
    gains = 1 - 0.3 * np.sqrt(np.arange(64) / 63)
    taus = -50.0 + 5.0 * np.arange(41)
    kc = -2e-3 * np.exp(-((taus - 10) / 20) ** 2)
    ks = -6e-3 * np.exp(-((taus - 10) / 15) ** 2)
    path = model["base"] / "synth_kick.txt"
    synth_params.write("long", path, main_gain=gains, kick=(-50.0, kc, ks))
    codes = dict(CODES, sdone=400)
    out = model_run.run(model["folder"] / "kick", path, cases_file(model["base"] / "kick.txt"), limit=500,
                        logic="standin", trace_lane=3, plus=[f"{k}={v}" for k, v in codes.items()],
                        binary=model["binary"])
    p = read_params(path)
    assert p["main_gain"][CODES["swgt"]] == pytest.approx(gains[CODES["swgt"]], abs=1e-5)
    for lane in (0, 3):
        e = budget.read_eye(out["eye_files"][lane])
        y0 = reference_rows(e, p, lane)
        kick = kick_rows(p, e["taus_ps"], y0, e["bits"], CODES["slvl"] * p["lsb_level_v"])
        assert np.abs(y0 + kick - e["y"]).max() < 2e-6, lane
        # the notch is there, at the instant only
        assert np.abs(kick).max() > 5e-3 and np.abs(kick[:, np.abs(e["taus_ps"]) > 200]).max() == 0
    # the main gain rides on the pulses: the file without it is another eye
    plain = read_params(model["params"])
    assert np.abs(reference_rows(e, plain, 3) - e["y"]).max() > 0.02
    assert all(ln["errors"] == 0 for ln in out["lane"])


def test_model_offsets_coupling_and_dead_lane(model):
    cases = cases_file(model["base"] / "skewed.txt", frontend_mv=[20] + [0] * 7,
                       pad_mv=[-7] + [0] * 7, coupling=[1, 1, 1, 1.5, 1, 1, 1, 1],
                       dead=[0] * 6 + [1, 0])
    out = run_model(model, "skewed", cases)
    p = read_params(model["params"])
    e0 = budget.read_eye(out["eye_files"][0])
    assert np.abs(reference_rows(e0, p, 0, offset=0.013) - e0["y"]).max() < 2e-6
    e3 = budget.read_eye(out["eye_files"][3])
    assert np.abs(reference_rows(e3, p, 3, coupling=1.5) - e3["y"]).max() < 2e-6
    assert np.abs(reference_rows(e3, p, 3, coupling=1.0) - e3["y"]).max() > 5e-3
    # the dead lane: no signal, only its tap on its own decisions
    e6 = budget.read_eye(out["eye_files"][6])
    assert np.ptp(e6["y"], axis=1).max() < 1e-9
    assert np.abs(e6["y"]).max() <= abs(p["tap_v"][6]) * p["tap_settle"] / 2 + 1e-6


def test_model_noise_is_seeded(model):
    cases = cases_file(model["base"] / "noisy.txt", noise_mv=[80] * 8)
    a = run_model(model, "noisy_a", cases, limit=300)
    b = run_model(model, "noisy_b", cases, limit=300)
    c = run_model(model, "noisy_c", cases, limit=300, seed=2)
    errs_a = [ln["errors"] for ln in a["lane"]]
    assert errs_a == [ln["errors"] for ln in b["lane"]]
    assert errs_a != [ln["errors"] for ln in c["lane"]]
    assert min(errs_a) > 0


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("npts        1400", "npts        1401"),
    lambda t: t.replace("odd_ps      622.0", "odd_ps      6x2"),
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("branch 2")),
    lambda t: t + "tap_settle 0.5\n",
    lambda t: t + "extra_key 1\n",
    lambda t: t.replace("tap_v 0.000000e+00 -1.800000e-03", "tap_v 0.000000e+00 -1.8O0000e-03"),
])
def test_model_refuses_garbled_parameters(model, damage):
    bad = model["base"] / "bad_params.txt"
    bad.write_text(damage(Path(model["params"]).read_text()))
    with pytest.raises(model_run.RunError, match="parameter file"):
        model_run.run(model["folder"] / "bad", bad, cases_file(model["base"] / "ok.txt"),
                      limit=50, logic="standin", eye=False, binary=model["binary"])


def test_model_refuses_missing_or_garbled_cases(model, tmp_path):
    def attempt(cases):
        model_run.run(model["folder"] / "bad", model["params"], cases, limit=50, logic="standin",
                      eye=False, binary=model["binary"])

    with pytest.raises(model_run.RunError, match="does not exist"):
        attempt(tmp_path / "none.txt")
    bad = cases_file(tmp_path / "c.txt")
    bad.write_text("\n".join(ln for ln in bad.read_text().splitlines() if not ln.startswith("skew")))
    with pytest.raises(model_run.RunError, match="no key 'skew_ps'"):
        attempt(bad)
    with pytest.raises(model_run.RunError, match="dead of lane 2"):
        attempt(cases_file(tmp_path / "c2.txt", dead=[0, 0, 2, 0, 0, 0, 0, 0]))
    with pytest.raises(model_run.RunError, match="has 7 values, needs 8"):
        attempt(cases_file(tmp_path / "c3.txt", noise_mv=[0] * 7))
    # the binary itself, without run.py's own check
    binary = model["folder"] / "obj_standin" / "Vtb_link"
    res = subprocess.run([str(binary), f"+params={model['params']}", f"+cases={tmp_path / 'none.txt'}",
                          "+limit=10"], capture_output=True, text=True)
    assert res.returncode != 0 and "cannot open the cases file" in res.stdout + res.stderr
