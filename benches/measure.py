#!/usr/bin/env python3
# ============================================================================
# measure -- the model's parameters from the transistor blocks, one corner
# ============================================================================
# Writes the parameter file of doc/interfaces.md, "The model's parameters", for one
# channel (or both, from benches/model.py), from the cells at the sign-off tool's
# corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). Time zero of every pulse is the TX clock
# edge that launches the bit, and the clock path is measured from the same TX clock
# (design review R8).
#
#   python3 benches/measure.py long|short     (through signoff sim; files in $SIGNOFF_DIR)
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import lanelib
from lanelib import (ROOT, UI, TCK, BenchError, env, mode_boost, frontend_deck, clock_deck, control,
                     run_ngspice, read_raw, vec, crossings, pwl, clock_pwl, fail, extracted_frontend)

T0       = 1e-9            # first TX clock edge of every deck
GRID     = 5e-12           # pulse grid
NPTS     = 2000            # 16 UI of pulse
SLOT     = 16              # UI between pulses sharing a simulation
PRE      = 4               # UI of all-zero before the first pulse
TSTEP    = "20p"           # as the lane bench
PULSE_STEP = {"long": "20p",          # as the lane bench
              "short": "10p"}         # the short line's 18.6 ps T line: at 20 ps it rings at 0.7 mV
CLOCK_STEP = "10p"         # clock path: at 20 ps the 34-stage delay line runs 1-1.5 % slow
CHANNELS = {"long": "chan_long", "short": "chan_short"}
NEIGHBOURS = {-2: "far_left", -1: "near_left", 1: "near_right", 2: "far_right"}
SLOT_ORDER = [-2, 2, -1, 1, 0]            # small pulses first: no large tail runs into them
W_BRANCH = 32
MAIN_CODES = [0, 8, 32, 63]   # weight codes of the main path's gain runs
MAIN_UI  = 6               # UI of the victim's pulse fitted at each of them
KICK_TAP = 63              # tap code that puts the summer at +-tap_v/2 in the kickback runs
KICK_NCK = 6               # clock periods of a kickback run, the first two not read
KICK_FROM = -100e-12       # kickback window around the even sampling instant
KICK_TO  = 800e-12         # ... past ck's falling edge, where the slicers reset
KICK_STEP = "5p"           # the notch is about 60 ps wide
KICK_TOGGLE = 240e-12      # odd decision before ck's input edge: where the odd slicer moves the tap
AC_CODES = [1, 2, 4, 8, 16, 32, 48, 63]     # weight codes with an AC run
AC_CHECK = 24
TAP_CODE = 32              # tap code of the settling run
STEP_MV  = 50              # slicer input of the timing runs, each side of zero (mV differential)
CK_LOAD  = ("45f", "40f")  # ck, ckb pin load of two slicers, deser4 and clk_div (cells/clk_buf.sp)
SLICER_CK = 15             # fF of one slicer's clock pin inside that load
DLY_PROBES = [0, 16, 32, 48, 64, 80, 96, 112, 127]   # no gap wider than one 16-code segment
DLY_HOLD = 4               # clock periods a probe code is held (read on the last)
CLOCK_NCK = 13             # periods of the clock lane run (clk_rx settles in about 10)
BISECT   = 10              # steps of each threshold search (0.1 mV on the trim window)
LEVEL_FULL = 255
WORKERS  = 4               # ngspice runs side by side: the lane waits on this measure
ALL_CHANNELS = ("long", "short")

BASE = {"b": 0, "cal": 0, "w": 0, "h": 0, "hs": 0, "c": 0, "de": 0, "ee": 0, "do": 0, "eo": 0,
        "l": 0, "lse": 0, "lso": 0}


# ---- helpers -----------------------------------------------------------------------------
note = lanelib.note


def gray_index(code):
    """The sweep index whose Gray code is `code` (the DC sweeps step codes in Gray order,
    one bit a step, so each point starts from its neighbour's solution)."""
    i = code
    shift = code >> 1
    while shift:
        i ^= shift
        shift >>= 1
    return i


def gray_sources(net, sweep, vdd, width=6):
    """B sources for code bits net5..net0 from a swept voltage v(sweep) = index."""
    bit = lambda k: f"(floor(v({sweep})/{2 ** k}+0.01)-2*floor(v({sweep})/{2 ** (k + 1)}+0.005))"
    return [f"b{net}{k} {net}{k} 0 v={vdd}*abs({bit(k)}-{bit(k + 1)})" for k in range(width)]


def drop(deck, prefixes):
    """The deck without the lines that start with any of prefixes (sources replaced here)."""
    return "\n".join(l for l in deck.splitlines() if not l.startswith(tuple(prefixes))) + "\n"


def log_rows(log, tag):
    rows = [l.split()[1:] for l in log.splitlines() if l.startswith(tag + " ")]
    return [[float(x) for x in r] for r in rows]


def phases(t, v, level, after, rising=True):
    """Edge times of v after `after`, and their phase against the TX clock (mod TCK)."""
    edges = crossings(t, v, level, rising)
    edges = edges[edges > after]
    return edges, (edges - T0) % TCK


def head(e):
    return [f".include {e['header']}", f".include {e['netlist']}"]


# ---- pulses and branches ----------------------------------------------------------------
def pulse_run(e, folder, channel, boost, weight):
    """One simulation: the five one-bit pulses in turn, SLOT UI apart, at one weight code.
    Returns (grid times, waveform on the grid, launch edge of each D)."""
    vdd = e["vdd"]
    n = PRE + SLOT * len(SLOT_ORDER)
    victim = [0] * n
    nb = {name: [0] * n for name in NEIGHBOURS.values()}
    launch = {}
    for k, d in enumerate(SLOT_ORDER):
        start = PRE + SLOT * k
        if d == 0:
            # tx_mux2 puts stream bit i on the line from TX edge i + 1 (cells/tx_mux2.sp);
            # an odd i is an even bit, started by a rising edge
            i = start - 1
            victim[i] = 1
            launch[d] = T0 + (i + 1) * UI
        else:
            # bench drivers (lanelib): bit i leaves 60 ps after TX edge i, as in the lane bench
            nb[NEIGHBOURS[d]][start] = 1
            launch[d] = T0 + start * UI
    held = pwl([0], T0, TCK, vdd)
    codes = dict(BASE, b=boost, w=weight)
    deck = frontend_deck(e, codes, victim, nb, {"o": held, "e": held}, n // 2 + 2,
                         t0=T0, channel=CHANNELS[channel], title="dubxcan model pulses")
    # tx_mux2's latches start in the state of the all-zero stream (else the operating
    # point may hold a 1 on the line that then settles for tens of ns)
    deck += (f".ic v(xtx.xmux.o1)=0 v(xtx.xmux.xo1)={vdd} v(xtx.xmux.e1)=0 v(xtx.xmux.xe1)={vdd}"
             f" v(xtx.xmux.e2)=0 v(xtx.xmux.xe2)={vdd}\n")
    tstop = launch[SLOT_ORDER[-1]] + NPTS * GRID + UI
    name = f"pulse_{channel}_w{weight}"
    run_ngspice(deck + control(tstop, PULSE_STEP[channel], ["sume_p", "sume_n"], [], f"{name}.raw"), folder, name)
    raw = read_raw(folder / f"{name}.raw")
    t = vec(raw, "time")
    v = vec(raw, "v(sume_p)") - vec(raw, "v(sume_n)")
    return t, v, launch


def pulses_from(runs):
    """Pulses (weight 0), branches (weight 32 minus 0) and the checks of tails and overlap."""
    out = {}
    for weight, (t, v, launch) in runs.items():
        first = min(launch.values())
        quiet = (t > T0 + UI) & (t < first)
        base = float(np.mean(v[quiet]))
        drift = float(np.ptp(v[quiet]))
        if drift > 1e-3:
            raise BenchError(f"pulses: all-zero level not settled at weight {weight} "
                             f"({drift * 1e3:.2f} mV before the first pulse)")
        grid = np.arange(NPTS) * GRID
        out[weight] = {d: np.interp(launch[d] + grid, t, v) - base for d in launch}
    pulse, branch = out[0], {d: out[W_BRANCH][d] - out[0][d] for d in out[0]}
    peak = {d: float(np.max(np.abs(pulse[d]))) for d in pulse}
    last = NPTS - int(round(UI / GRID))
    tail = {d: float(np.max(np.abs(pulse[d][last:]))) for d in pulse}
    for k, d in enumerate(SLOT_ORDER[:-1]):
        nxt = SLOT_ORDER[k + 1]
        share = tail[d] / peak[nxt]
        note(f"pulse {d:+d}: peak {peak[d] * 1e3:.2f} mV, tail over its 16th UI {tail[d] * 1e3:.3f} mV "
             f"({tail[d] / peak[d] * 100:.2f} % of its peak); runs into pulse {nxt:+d} at "
             f"{share * 100:.3f} % of that pulse's peak")
        if share >= 0.01:
            raise BenchError(f"pulses: pulse {d:+d} overlaps the next by {share * 100:.2f} % of its peak")
    note(f"pulse 0 (last, SLOT {SLOT} UI): peak {peak[0] * 1e3:.1f} mV, tail over its 16th UI "
         f"{tail[0] * 1e3:.3f} mV ({tail[0] / peak[0] * 100:.2f} % of the peak)")
    if tail[0] / peak[0] > 0.01:
        raise BenchError(f"pulses: the victim's pulse has not decayed in 16 UI "
                         f"({tail[0] / peak[0] * 100:.1f} % of its peak left)")
    return pulse, branch


def cursors(pulse):
    """h0 and h1 of the victim (half the 0-1 pulse: the NRZ cursor) at the phase of the
    largest h0, and that phase from the launch edge."""
    p = pulse[0] / 2
    i = int(np.argmax(p))
    j = i + int(round(UI / GRID))
    return float(p[i]), float(p[j]), i * GRID


# ---- the main path's gain against the weight code (design review D4) ----------------------
def main_gain_run(e, folder, channel, boost, weight):
    """The victim's pulse at one weight code with xt_shape's inputs held at the neighbours'
    pads' operating point, so that only the main path reaches the summer. Returns the
    pulse on the grid from its launch edge, MAIN_UI long."""
    vdd = e["vdd"]
    n = PRE + MAIN_UI + 2
    victim = [0] * n
    victim[PRE - 1] = 1
    launch = T0 + PRE * UI
    quiet = {name: [0] * n for name in NEIGHBOURS.values()}
    held = pwl([0], T0, TCK, vdd)
    deck = frontend_deck(e, dict(BASE, b=boost, w=weight), victim, quiet, {"o": held, "e": held},
                         n // 2 + 2, t0=T0, channel=CHANNELS[channel], title="dubxcan model main gain")
    if "\nxfe rp3 rp2 rp4 " not in deck:
        raise BenchError("main gain: the front end's pad pins are not rp3 rp2 rp4")
    deck = deck.replace("\nxfe rp3 rp2 rp4 ", "\nxfe rp3 hold_l hold_r ")
    # A 1 s memory holds each pad's operating point, and its buffer does not load the pad.
    for side, pad in (("l", "rp2"), ("r", "rp4")):
        deck += (f"rmem_{side} {pad} mem_{side} 1meg\ncmem_{side} mem_{side} 0 1\n"
                 f"ehold_{side} hold_{side} 0 mem_{side} 0 1\n")
    deck += (f".ic v(xtx.xmux.o1)=0 v(xtx.xmux.xo1)={vdd} v(xtx.xmux.e1)=0 v(xtx.xmux.xe1)={vdd}"
             f" v(xtx.xmux.e2)=0 v(xtx.xmux.xe2)={vdd}\n")
    name = f"main_{channel}_w{weight}"
    run_ngspice(deck + control(launch + MAIN_UI * UI + UI, PULSE_STEP[channel], ["sume_p", "sume_n"], [],
                               f"{name}.raw"), folder, name)
    raw = read_raw(folder / f"{name}.raw")
    t = vec(raw, "time")
    v = vec(raw, "v(sume_p)") - vec(raw, "v(sume_n)")
    before = (t > T0 + UI) & (t < launch)
    if np.ptp(v[before]) > 1e-3:
        raise BenchError(f"main gain: all-zero level not settled at weight {weight} "
                         f"({np.ptp(v[before]) * 1e3:.2f} mV before the pulse)")
    grid = np.arange(int(round(MAIN_UI * UI / GRID))) * GRID
    return np.interp(launch + grid, t, v) - float(np.mean(v[before]))


def main_gain_law(pulses, wlaw):
    """The main path's gain at every weight code over its gain at code 0: each pulse fitted
    as a multiple of the code-0 pulse (least squares). The loss follows the canceller's own
    law within a few per cent (both are the xt_gm pairs' current), so loss over wlaw is taken
    linearly between the codes run and times wlaw at every code."""
    codes = sorted(pulses)
    if codes != sorted(MAIN_CODES):
        raise BenchError(f"main gain: pulses at codes {codes}, needs {MAIN_CODES}")
    ref = np.asarray(pulses[0], dtype=float)
    if not np.all(np.isfinite(ref)) or np.max(np.abs(ref)) <= 0:
        raise BenchError("main gain: the code-0 pulse is empty or not a number")
    gain, misfit = {}, {}
    for c in codes:
        p = np.asarray(pulses[c], dtype=float)
        if p.shape != ref.shape or not np.all(np.isfinite(p)):
            raise BenchError(f"main gain: the pulse at code {c} differs in length or is not a number")
        gain[c] = float(np.dot(p, ref) / np.dot(ref, ref))
        misfit[c] = float(np.max(np.abs(p - gain[c] * ref)) / np.max(np.abs(ref)))
    if min(gain.values()) <= 0:
        raise BenchError("main gain: a pulse of the wrong sign")
    wlaw = np.asarray(wlaw, dtype=float)
    if wlaw.shape != (64,) or wlaw[0] != 0 or np.any(wlaw[1:] <= 0):
        raise BenchError("main gain: the weight law is not 64 codes rising from 0")
    run = codes[1:]
    share = [(1 - gain[c]) / wlaw[c] for c in run]
    law = 1 - np.interp(np.arange(64), run, share) * wlaw
    note("main path's gain over code 0: " + ", ".join(f"{gain[c]:.4f} at {c}" for c in codes)
         + "; loss over wlaw " + " / ".join(f"{x:.3f}" for x in share)
         + f"; largest misfit of the shape {max(misfit.values()) * 100:.2f} % of the peak")
    return law


# ---- DC and small-signal sweeps of the front end ------------------------------------------
def dc_run(e, folder, channel, boost):
    """Front end with the ctle on vmid (cal = 1), the summer at balance, where decisions are
    taken. Gray-code DC sweeps of the tap (decision 1) and of the weight (xt_gm's gm), AC
    runs of the weight from the left neighbour's pad. Returns the summer CM, tap_v[64], the
    gm law, the AC gains and the tap step at code 63 with the all-zero input."""
    vdd = e["vdd"]
    zero = {name: [0] * 8 for name in NEIGHBOURS.values()}
    codes = dict(BASE, b=boost, cal=1)
    deck = frontend_deck(e, codes, [0] * 8, zero, {"o": "dc 0", "e": "dc 0"}, 6, t0=T0,
                         channel=CHANNELS[channel], title="dubxcan model DC sweeps")
    # the victim's TX is idle and the ctle on vmid: its mux latches only trouble the
    # operating points
    deck = drop(deck, [f"vk_{c}{k} " for c in "hw" for k in range(6)] + ["xtx "])
    # one device of the left even-half xt_gm (drawn: its fingers, named by layout/merge_extracted.py)
    gm = ("@n.xfe.xm_xlp_tel_xte_p.nsg13_lv_nmos[gm]" if extracted_frontend(e)
          else "@n.xfe.xgel.xm1.nsg13_lv_nmos[gm]")
    lines = ["* code sweeps: index v(sh), v(sw); codes in Gray order",
             "vsh sh 0 0", "vsw sw 0 0"] + gray_sources("k_h", "sh", vdd) + gray_sources("k_w", "sw", vdd) + [
             "* AC check of the weight law: current into the left neighbour's pad",
             "iinj 0 rp2 dc 0 ac 1",
             f".save v(sume_p) v(sume_n) {gm}",
             ".control", "set num_threads=1",
             "op", "let cm = (v(sume_p) + v(sume_n))/2", 'echo "cm $&cm"', "destroy all",
             f"alter vdfo = {vdd}", "dc vsh 0 63 1", "set filetype=binary", "write dc_tap.raw", "destroy all",
             "dc vsw 0 63 1", "write dc_wgt.raw", "destroy all"]
    for code in [0] + AC_CODES + [AC_CHECK]:
        lines += [f"alter vsw = {gray_index(code)}", "ac lin 1 400e6 400e6",
                  "let hr = real(v(sume_p) - v(sume_n))", "let hi = imag(v(sume_p) - v(sume_n))",
                  f'echo "ac {code} $&hr $&hi"', "destroy all"]
    # code 63 at the other decision (symmetry), then both decisions with the all-zero input
    lines += ["alter vsw = 0", f"alter vsh = {gray_index(63)}"]
    for tag, s, cal in (("sym", 0, 1), ("zero", 1, 0), ("zero", 0, 0)):
        lines += [f"alter vdfo = {vdd * s}", f"alter vk_cal = {vdd * cal}", "op",
                  "let d = v(sume_p) - v(sume_n)", f'echo "{tag} {s} $&d"', "destroy all"]
    lines += ["quit", ".endc", ".end"]
    name = f"dc_{channel}"
    log, _ = run_ngspice(deck + "\n".join(lines) + "\n", folder / name, name)
    cm = log_rows(log, "cm")
    ac = {int(r[0]): complex(r[1], r[2]) for r in log_rows(log, "ac")}
    zs = {int(r[0]): r[1] for r in log_rows(log, "zero")}
    sym = log_rows(log, "sym")
    if len(cm) != 1 or len(ac) != len(AC_CODES) + 2 or len(zs) != 2 or len(sym) != 1:
        raise BenchError(f"DC sweeps: a measure did not run ({folder / name / name}.log)")
    tap = read_raw(folder / name / "dc_tap.raw")
    d = vec(tap, "v(sume_p)") - vec(tap, "v(sume_n)")
    wgt = read_raw(folder / name / "dc_wgt.raw")
    g = vec(wgt, gm.lower())
    if d.size != 64 or g.size != 64:
        raise BenchError("DC sweeps: the code sweeps are short")
    # the summer at balance is symmetric: the step is twice the move from code 0 (no tail
    # current, the decision does not matter there); checked at code 63 against dfo = 0
    mid = d[0]
    step = np.array([-2 * (mid - d[gray_index(c)]) for c in range(64)])
    step_63 = d[gray_index(63)] - sym[0][1]
    if abs(step_63 / step[63] - 1) > 0.01:
        raise BenchError(f"DC sweeps: the tap step is not symmetric at code 63 ({step_63 * 1e3:.2f} "
                         f"against {step[63] * 1e3:.2f} mV)")
    gms = np.array([g[gray_index(c)] for c in range(64)])
    return {"cm": cm[0][0], "tap_v": step, "gm": gms, "ac": ac, "zero_step": zs[1] - zs[0]}


def weight_law(dc):
    """wlaw: the branch's gain at 400 MHz from the left neighbour's pad, over code 32. The AC
    gain at AC_CODES divided by the xt_gm gm of the Gray sweep is smooth in the code (the
    summer's load, not the pair, bends it), so that ratio is taken linearly between them
    and times gm at every code; AC at AC_CHECK checks it. An AC run costs an operating
    point from scratch, about twenty times a point of the DC sweep."""
    ac, gm = dc["ac"], dc["gm"]
    gain = {c: abs(ac[c] - ac[0]) for c in AC_CODES + [AC_CHECK]}
    ratio = np.interp(np.arange(64), AC_CODES, [gain[c] / gm[c] for c in AC_CODES])
    law = gm * ratio / (gm[W_BRANCH] * ratio[W_BRANCH])
    law[0] = 0.0
    miss = law[AC_CHECK] / (gain[AC_CHECK] / gain[W_BRANCH]) - 1
    note(f"weight law: {law[8]:.4f} / {law[16]:.4f} / {law[63]:.4f} at codes 8 / 16 / 63 (gm alone "
         f"{gm[8] / gm[32]:.4f} / {gm[16] / gm[32]:.4f} / {gm[63] / gm[32]:.4f}); at code {AC_CHECK} "
         f"{miss * 100:+.2f} % from its own AC run")
    if abs(miss) > 0.02:
        raise BenchError(f"weight law: {miss * 100:.1f} % off the AC run at code {AC_CHECK}")
    if np.any(np.diff(law) <= 0):
        raise BenchError("weight law: not monotonic")
    return law


# ---- clock path -------------------------------------------------------------------------
def clock_lane_run(e, folder, channel):
    """TX clock to clk (clock lane, clk_rx) on one channel: lanelib's clock deck with the
    lane's rx_clock and slicers taken out, the lane's delay-line input left as its gate
    load. Phases of the last edges against the TX clock (clk_rx's input coupling settles
    within about ten periods), and one settled period of clk."""
    name = f"clock_{channel}"
    deck = clock_deck(e, dict(BASE), CLOCK_NCK, t0=T0, channel=CHANNELS[channel],
                      title="dubxcan model clock lane")
    deck = drop(deck, ["xrx ", "xhe ", "xho "]) + "* the lane's dly_line input inverter (0.8u + 1.35u of gate)\ncdl clk 0 3f\n"
    nodes = ["cpt", "cpr", "clk"]
    run_ngspice(deck + control(T0 + CLOCK_NCK * TCK, CLOCK_STEP, nodes, [], f"{name}.raw"), folder, name)
    raw = read_raw(folder / f"{name}.raw")
    t = vec(raw, "time")
    out = {}
    for node in nodes:
        v = vec(raw, f"v({node})")
        late = t > T0 + 4 * TCK
        level = 0.5 * (v[late].max() + v[late].min()) if node != "clk" else e["vdd"] / 2
        _, ph = phases(t, v, level, T0 + 3 * TCK)
        if ph.size < 4:
            raise BenchError(f"clock lane {channel}: too few edges of {node}")
        p = np.unwrap(ph / TCK * 2 * np.pi) / (2 * np.pi) * TCK
        if abs(p[-1] - p[-2]) > 1.0e-12:
            raise BenchError(f"clock lane {channel}: {node} not settled (last period moved "
                             f"{(p[-1] - p[-2]) * 1e12:.2f} ps)")
        out[node] = p[-1] % TCK
        out[node + "_moved"] = p[-1] - p[-2]
    # clk's last settled period as a trapezoid: rising and falling crossings against the TX
    # clock, 20-80 % times (a replay that starts high, as clk_rx's output at the operating point)
    v = vec(raw, "v(clk)")
    vdd = e["vdd"]
    wave = {}
    for kind, rising in (("rise", True), ("fall", False)):
        mid = crossings(t, v, vdd / 2, rising)
        mid = mid[mid < t[-1] - 0.4 * TCK][-1]
        a = crossings(t, v, (0.2 if rising else 0.8) * vdd, rising)
        b = crossings(t, v, (0.8 if rising else 0.2) * vdd, rising)
        a, b = a[a < mid][-1], b[b > mid][0]
        wave[kind] = ((mid - T0) % TCK, (b - a) / 0.6)
    out["wave"] = wave
    return out


def replay(wave, n, vdd):
    """A PWL source value: clk's trapezoid (`wave`) for n + 1 periods, high at t = 0, its
    edges at the phases they had against the TX clock."""
    edges = []
    for k in range(-1, n + 2):
        for kind, hi in (("rise", vdd), ("fall", 0.0)):
            ph, dur = wave[kind]
            c = T0 + k * TCK + ph
            edges.append((c - dur / 2, vdd - hi, c + dur / 2, hi))
    edges.sort()
    pts = [(0.0, vdd)]
    for a, va, b, vb in edges:
        if a > 0 and a > pts[-1][0]:
            pts += [(a, va), (b, vb)]
    return "pwl(" + " ".join(f"{a:.5e} {b:.4g}" for a, b in pts) + ")"


def clock_load_run(e, folder, wave):
    """clk_buf into the lane's real clock loads at delay code 0 (ckd -> ck, and ckb after
    ck): lanelib's clock deck with the clock lane replaced by a replay of clk (`wave`, from
    the clock lane run: clk_rx's edges and duty). Two buffer stages: the lane's time step
    serves. Read on the last edges."""
    vdd = e["vdd"]
    n = 4
    deck = clock_deck(e, dict(BASE), n, t0=T0, title="dubxcan model clock loads")
    deck = drop(deck, ["vtck ", "vtckb ", "xbcck", "xctx ", "ccpt ", "ccpr ", "xchc ", "xcrx ", ".ic v(xcrx"])
    deck += f"vclk clk 0 {replay(wave, n, vdd)}\n"
    run_ngspice(deck + control(T0 + n * TCK + 0.3 * TCK, TSTEP, ["xrx.ckd", "ck", "ckb"], [], "clock_load.raw"),
                folder, "clock_load")
    raw = read_raw(folder / "clock_load.raw")
    t = vec(raw, "time")
    edges = {x: crossings(t, vec(raw, f"v({x})"), vdd / 2) for x in ("xrx.ckd", "ck", "ckb")}
    if min(v.size for v in edges.values()) < 3:
        raise BenchError("clock loads: too few edges at the slicers")
    ph = {x: (v[-1] - T0) % TCK for x, v in edges.items()}
    return {"buf": (ph["ck"] - ph["xrx.ckd"]) % TCK, "odd": (ph["ckb"] - ph["ck"]) % TCK}


def delay_run(e, folder, wave):
    """dly_line and clk_buf from a replay of clk (`wave`), loads as benches/delay.sp, the code
    stepped through DLY_PROBES and held DLY_HOLD periods each; each code read on its last
    period. The line starts at rest at code 0: its first edge gives the whole delay."""
    vdd = e["vdd"]
    n = DLY_HOLD * len(DLY_PROBES)
    lines = ["* dubxcan model delay law, corner " + e["corner"]] + head(e) + [
             "vdd vdd 0 {vdd}",
             f"vin clk 0 {replay(wave, n, vdd)}"]
    for k in range(7):
        bits = [(c >> k) & 1 for c in DLY_PROBES]
        pts = [f"0 {vdd * bits[0]}"]
        for j in range(1, len(bits)):
            tc = T0 + j * DLY_HOLD * TCK + 0.25 * TCK
            pts.append(f"{tc:.4e} {vdd * bits[j - 1]} {tc + 20e-12:.4e} {vdd * bits[j]}")
        lines.append(f"vc{k} c{k} 0 pwl({' '.join(pts)})")
    lines += ["xdly clk ckd c6 c5 c4 c3 c2 c1 c0 vdd 0 dly_line",
              "xbuf ckd ck ckb vdd 0 clk_buf",
              f"cl_ck ck 0 {CK_LOAD[0]}", f"cl_ckb ckb 0 {CK_LOAD[1]}",
              "* switched-off units float at DC (cells/dly_line.sp)",
              ".options rshunt=1e12"]
    tstop = T0 + n * TCK + 0.3 * TCK
    run_ngspice("\n".join(lines) + "\n" + control(tstop, CLOCK_STEP, ["clk", "ckd", "ck", "ckb"], [], "delay.raw"),
                folder, "delay")
    raw = read_raw(folder / "delay.raw")
    t = vec(raw, "time")
    half = vdd / 2
    ck, ckb = (vec(raw, f"v({x})") for x in ("ck", "ckb"))
    e_clk, e_ckd = (crossings(t, vec(raw, f"v({x})"), half) for x in ("clk", "ckd"))
    lo = T0 + (DLY_HOLD - 1) * TCK + 0.25 * TCK
    a, b = e_clk[(e_clk > lo - TCK) & (e_clk <= lo)], e_ckd[(e_ckd > lo) & (e_ckd <= lo + TCK)]
    if a.size != 1 or b.size != 1:
        raise BenchError("delay law: no settled clk and ckd edges at code 0")
    line = (b[0] - a[0]) % TCK
    line += TCK * round((e_ckd[0] - e_clk[0] - line) / TCK)
    law, odd = [], []
    for j in range(len(DLY_PROBES)):
        lo = T0 + (j * DLY_HOLD + DLY_HOLD - 1) * TCK + 0.25 * TCK
        e_ck = crossings(t, ck, half)
        e_ckb = crossings(t, ckb, half)
        a = e_ck[(e_ck > lo) & (e_ck <= lo + TCK)]
        b = e_ckb[(e_ckb > lo) & (e_ckb <= lo + TCK)]
        if a.size != 1 or b.size != 1:
            raise BenchError(f"delay law: {a.size} ck and {b.size} ckb edges in one period at code {DLY_PROBES[j]}")
        law.append((a[0] - T0) % TCK)
        odd.append((b[0] - a[0]) % TCK)
    law = np.unwrap(np.array(law) / TCK * 2 * np.pi) / (2 * np.pi) * TCK
    steps = np.diff(law)
    if np.any(steps <= 0) or np.any(steps > TCK / 2):
        raise BenchError("delay law: not monotonic over the probe codes")
    return {"law": law - law[0], "odd": np.array(odd), "line": line}


def sampling_run(e, folder, deltas, tag):
    """The even data slicer on clk_buf's ck: one trial a period, the input stepping from
    -STEP to +STEP (odd trials: the other way) at delta after the ideal clock's edge.
    Returns (decisions, ck edge after the input edge)."""
    vdd = e["vdd"]
    a = STEP_MV * 1e-3
    n = 2 * len(deltas)
    pts = [(0.0, -a)]
    for k in range(n):
        edge = T0 + (k + 1) * TCK
        sign = 1 if k % 2 == 0 else -1
        start = -a * sign
        pts += [(edge - 0.2 * TCK, pts[-1][1]), (edge - 0.2 * TCK + 30e-12, start),
                (edge + deltas[k // 2], start), (edge + deltas[k // 2] + 30e-12, -start)]
    src = "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"
    th = 0.625 * vdd
    cm = 0.75                    # the summer's output CM
    lines = ["* dubxcan model slicer sampling instant, corner " + e["corner"]] + head(e) + [
             "vdd vdd 0 {vdd}",
             f"vin cin 0 {clock_pwl(T0, TCK, n + 2, vdd)}",
             "xbuf cin ck ckb vdd 0 clk_buf",
             f"cl_ck ck 0 {int(CK_LOAD[0][:-1]) - SLICER_CK}f", f"cl_ckb ckb 0 {CK_LOAD[1]}",
             f"vsd sd 0 {src}",
             f"bip inp 0 v={cm}+v(sd)/2", f"bin inn 0 v={cm}-v(sd)/2",
             "* thresholds at thr_dac's output CM, trim 0",
             f"vthp thp 0 {th}", f"vthn thn 0 {th}",
             "xs inp inn thp thn ck q qb vdd 0 slicer",
             "cq q 0 2f", "cqb qb 0 2f",
             f".nodeset v(q)=0 v(qb)={vdd}"]
    name = f"sample_{tag}"
    tstop = T0 + (n + 1) * TCK
    run_ngspice("\n".join(lines) + "\n" + control(tstop, "5p", ["cin", "ck", "q", "sd"], [], f"{name}.raw"),
                folder, name)
    raw = read_raw(folder / f"{name}.raw")
    t = vec(raw, "time")
    q = vec(raw, "v(q)")
    dec = [int(np.interp(T0 + (k + 1) * TCK + 0.9 * TCK, t, q) > vdd / 2) for k in range(n)]
    cin = crossings(t, vec(raw, "v(cin)"), vdd / 2)
    ck = crossings(t, vec(raw, "v(ck)"), vdd / 2)
    d_buf = float(np.median([ck[ck > c][0] - c for c in cin[2:-1]]))
    return dec, d_buf


def boundary(deltas, dec, sign):
    """The step time where the decision turns (trials of one sign): last delta that the
    slicer still saw as the new level, and the next."""
    seen = [(d, x == (1 if sign > 0 else 0)) for d, x in zip(deltas, dec)]
    if not seen[0][1] or seen[-1][1]:
        raise BenchError("sampling instant: the step sweep does not bracket the decision")
    for (d0, s0), (d1, s1) in zip(seen, seen[1:]):
        if s0 and not s1:
            if any(s for _, s in seen[seen.index((d1, s1)):]):
                raise BenchError("sampling instant: the decision turns more than once")
            return d0, d1
    raise BenchError("sampling instant: no turn")


def sampling_delay(e, folder):
    """StrongARM's own sampling delay after ck's 50 % crossing: a coarse then a fine sweep of
    a step's timing against the decision (rising and falling steps, averaged)."""
    coarse = list(np.arange(100e-12, 501e-12, 25e-12))
    dec, d_buf = sampling_run(e, folder, coarse, "coarse")
    br = [boundary(coarse, dec[0::2], +1), boundary(coarse, dec[1::2], -1)]
    lo, hi = min(b[0] for b in br), max(b[1] for b in br)
    fine = list(np.linspace(lo, hi, int(round((hi - lo) / 2e-12)) + 1))
    dec, d_buf2 = sampling_run(e, folder, fine, "fine")
    edges = []
    for sign, ds in ((+1, dec[0::2]), (-1, dec[1::2])):
        a, b = boundary(fine, ds, sign)
        edges.append(0.5 * (a + b))
    s = float(np.mean(edges)) - d_buf2
    note(f"slicer sampling instant {s * 1e12:.1f} ps after ck at 50 % (rising step "
         f"{(edges[0] - d_buf2) * 1e12:.1f}, falling {(edges[1] - d_buf2) * 1e12:.1f} ps; "
         f"+-{STEP_MV} mV, 2 ps steps)")
    return s


# ---- tap settling with the real odd slicer ------------------------------------------------
def tap_run(e, folder, channel, boost):
    """Front end (cal = 1, tap code TAP_CODE) with the odd data slicer on clk_buf's ckb
    driving the even summer's tap: the slicer's input goes -STEP, +STEP, -STEP, so its
    decision toggles 0 -> 1 -> 0. Returns the even summer's waveform and the clocks."""
    vdd = e["vdd"]
    a = STEP_MV * 1e-3
    zero = {name: [0] * 24 for name in NEIGHBOURS.values()}
    codes = dict(BASE, b=boost, cal=1, h=TAP_CODE)
    deck = frontend_deck(e, codes, [0] * 24, zero, {"o": "dc 0", "e": "dc 0"}, 14, t0=T0,
                         channel=CHANNELS[channel], title="dubxcan model tap settling")
    deck = drop(deck, ["vdfo ", "bdfob ", "xtx "])
    up, down = T0 + 3 * TCK + 0.1e-9, T0 + 6 * TCK + 0.1e-9
    th = 0.625 * vdd
    cm = 0.75                    # the summer's output CM
    lines = ["* the odd data slicer drives the even summer's tap (dfo, dfob)",
             f"vcin cin 0 {clock_pwl(T0, TCK, 11, vdd)}",
             "xcb cin ck ckb vrx 0 clk_buf",
             f"cl_ck ck 0 {CK_LOAD[0]}", f"cl_ckb ckb 0 {int(CK_LOAD[1][:-1]) - SLICER_CK}f",
             f"vsd sd 0 pwl(0 {-a} {up:.4e} {-a} {up + 30e-12:.4e} {a} {down:.4e} {a} {down + 30e-12:.4e} {-a})",
             f"bsip sip 0 v={cm}+v(sd)/2", f"bsin sin 0 v={cm}-v(sd)/2",
             f"vthp thp 0 {th}", f"vthn thn 0 {th}",
             "xso sip sin thp thn ckb dfo dfob vrx 0 slicer",
             "cdq dfo 0 2f", "cdqb dfob 0 2f",
             f".ic v(dfo)=0 v(dfob)={vdd}"]
    name = f"tap_{channel}"
    tstop = T0 + 10 * TCK
    run_ngspice(deck + "\n".join(lines) + "\n" + control(tstop, TSTEP, ["sume_p", "sume_n", "ck", "ckb", "dfo"], [],
                                                          f"{name}.raw"), folder, name)
    raw = read_raw(folder / f"{name}.raw")
    return {k: vec(raw, k) for k in ("time", "v(sume_p)", "v(sume_n)", "v(ckb)", "v(dfo)")}, (up, down)


def tap_settle(e, run, s_delay):
    """Share of the settled step at the even sampling instant: one UI after the odd clock
    edge that took the decision, plus the StrongARM's own sampling delay. Before and settled
    are read at the same clock phase one period before and two after (the slicer's clock
    edges move the summer by a few mV each period)."""
    w, (up, down) = run
    t = w["time"]
    v = w["v(sume_p)"] - w["v(sume_n)"]
    half = e["vdd"] / 2
    ckb = crossings(t, w["v(ckb)"], half)
    q_up = crossings(t, w["v(dfo)"], half)
    q_dn = crossings(t, w["v(dfo)"], half, rising=False)
    if q_up.size != 1 or q_dn.size != 1:
        raise BenchError(f"tap settling: the odd decision toggled {q_up.size} / {q_dn.size} times")
    shares, tcq = [], []
    for tq, t_in in ((q_up[0], up), (q_dn[0], down)):
        edge = ckb[ckb < tq][-1]
        if edge < t_in:
            raise BenchError("tap settling: the decision came before its input")
        at = edge + UI + s_delay
        if at + 2 * TCK > t[-1]:
            raise BenchError("tap settling: the run ends before the step settles")
        before, now, after = (float(np.interp(at + k * TCK, t, v)) for k in (-1, 0, 2))
        shares.append((now - before) / (after - before))
        tcq.append(tq - edge)
    note(f"tap settling: {shares[0]:.3f} (0 -> 1) and {shares[1]:.3f} (1 -> 0) of the step at the even "
         f"instant; odd slicer clock-to-q {tcq[0] * 1e12:.0f} / {tcq[1] * 1e12:.0f} ps at +-{STEP_MV} mV")
    return float(np.mean(shares))


# ---- the slicers' kickback on the even summer (design review D5) ----------------------------
def kick_run(e, folder, channel, boost, clocked):
    """Front end (cal = 1, tap code KICK_TAP) with the even half's data and error slicers
    on its summer as rx_half wires them, trim and level at 0, on clk_buf's ck; the
    reference run holds their clock pins low. The odd decision toggles each period about
    one UI and a clock-to-q after the even instant, as in the lane, so the even slicers see
    +-tap_v/2 in turn. Returns (time,
    summer p - n, ck, data and error decisions)."""
    vdd = e["vdd"]
    zero = {name: [0] * (2 * KICK_NCK + 4) for name in NEIGHBOURS.values()}
    codes = dict(BASE, b=boost, cal=1, h=KICK_TAP)
    toggle = pwl([k % 2 for k in range(KICK_NCK + 2)], T0 - KICK_TOGGLE, TCK, vdd, delay=0.0)
    deck = frontend_deck(e, codes, [0] * (2 * KICK_NCK + 4), zero, {"o": toggle, "e": "dc 0"},
                         KICK_NCK + 2, t0=T0, channel=CHANNELS[channel], title="dubxcan model kickback")
    deck = drop(deck, ["xtx ", "csep ", "csen "])
    pins = "ck" if clocked else "ckoff"
    load = int(CK_LOAD[0][:-1]) - (2 * SLICER_CK if clocked else 0)
    lines = ["* the even half's slicers and DACs (lane/rx_half.sp), trim and level at code 0",
             f"vcin cin 0 {clock_pwl(T0, TCK, KICK_NCK + 1, vdd)}",
             "xcb cin ck ckb vrx 0 clk_buf",
             f"cl_ck ck 0 {load}f", f"cl_ckb ckb 0 {CK_LOAD[1]}",
             "vckoff ckoff 0 0",
             "xthd 0 0 0 0 0 0 thd_p thd_n vrx 0 thr_trim",
             f"xsld sume_p sume_n thd_p thd_n {pins} d db vrx 0 slicer",
             "xthe 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 the_p the_n vrx 0 thr_dac",
             f"xsle sume_p sume_n the_p the_n {pins} ed edb vrx 0 slicer",
             "cd d 0 2f", "cdb db 0 2f", "ced ed 0 2f", "cedb edb 0 2f",
             ".nodeset v(xthe.nb)=0.2",
             f".nodeset v(d)=0 v(db)={vdd} v(ed)=0 v(edb)={vdd}"]
    name = f"kick_{channel}_{'clocked' if clocked else 'held'}"
    run_ngspice(deck + "\n".join(lines) + "\n" + control(T0 + KICK_NCK * TCK, KICK_STEP,
                                                          ["sume_p", "sume_n", "ck", "d", "ed"], [],
                                                          f"{name}.raw"), folder, name)
    raw = read_raw(folder / f"{name}.raw")
    t = vec(raw, "time")
    return (t, vec(raw, "v(sume_p)") - vec(raw, "v(sume_n)"), vec(raw, "v(ck)"), vec(raw, "v(d)"),
            vec(raw, "v(ed)"))


def kick_from(clocked, held, s_delay, vdd):
    """The kickback around each even sampling instant (ck's rising edge plus the StrongARM's
    delay) after the first two periods: the clocked run's summer less the reference's.
    Returns (kick_c, kick_s) on the grid from KICK_FROM: kick_c both slicers' part that
    does not follow the decisions, kick_s one slicer's part times its decision (+1 or -1)."""
    t, v, ck, d, ed = clocked
    t_ref, v_ref = held[0], held[1]
    taus = KICK_FROM + np.arange(int(round((KICK_TO - KICK_FROM) / GRID)) + 1) * GRID
    edges = crossings(t, ck, vdd / 2)
    edges = edges[(edges > T0 + 2 * TCK - UI) & (edges + s_delay + KICK_TO < t[-1])]
    kicks = {1: [], -1: []}
    for edge in edges:
        at = edge + s_delay
        y = float(np.interp(at, t_ref, v_ref))
        sign = 1 if y > 0 else -1
        dd, de = (int(np.interp(edge + 0.4 * TCK, t, x) > vdd / 2) for x in (d, ed))
        if dd != (sign > 0) or de != (sign > 0):
            raise BenchError(f"kickback: the slicers decided {dd} / {de} on {y * 1e3:.1f} mV")
        kicks[sign].append(np.interp(at + taus, t, v) - np.interp(at + taus, t_ref, v_ref))
    if min(len(k) for k in kicks.values()) < 2:
        raise BenchError(f"kickback: {len(kicks[1])} instants above zero and {len(kicks[-1])} below, "
                         "needs two of each")
    up, down = (np.mean(kicks[s], axis=0) for s in (1, -1))
    spread = max(float(np.max(np.ptp(kicks[s], axis=0))) for s in (1, -1))
    kick_c, kick_s = (up + down) / 2, (up - down) / 4
    at0 = int(round(-KICK_FROM / GRID))
    deep = int(np.argmax(np.abs(up - down)))
    note(f"kickback of the two even slicers: {up[at0] * 1e3:+.1f} mV on a 1 and {down[at0] * 1e3:+.1f} mV "
         f"on a 0 at the instant, the eye's notch {(down[deep] - up[deep]) * 1e3:.1f} mV deepest at "
         f"{taus[deep] * 1e12:+.0f} ps; {spread * 1e3:.2f} mV between instants of one sign")
    return kick_c, kick_s


# ---- threshold DAC LSBs, input-referred ----------------------------------------------------
LSB_CASES = [("lo", -32, 0), ("hi", 31, 0), ("lv", 31, LEVEL_FULL)]


def dac_pins(trim, level):
    """thr_dac's code pins t5..t0 l7..l0 ls, tied to the rails (ls = 0)."""
    bits = [(trim & 0x3F) >> k & 1 for k in range(5, -1, -1)] + [level >> k & 1 for k in range(7, -1, -1)] + [0]
    return " ".join("vdd" if b else "0" for b in bits)


def dac_run(e, folder):
    """thr_dac's DC outputs at trim -32, +31 and +31 with level 255 (ls = 0)."""
    vdd = e["vdd"]
    lines = ["* dubxcan model thr_dac outputs, corner " + e["corner"]] + head(e) + ["vdd vdd 0 {vdd}"]
    for tag, trim, level in LSB_CASES:
        lines.append(f"x{tag} {dac_pins(trim, level)} thp_{tag} thn_{tag} vdd 0 thr_dac")
    lines += [".nodeset " + " ".join(f"v(x{tag}.nb)=0.2" for tag, _, _ in LSB_CASES),
              ".control", "set num_threads=1", "op"]
    for tag, _, _ in LSB_CASES:
        lines += [f"let p_{tag} = v(thp_{tag})", f"let n_{tag} = v(thn_{tag})", f'echo "th {tag} $&p_{tag} $&n_{tag}"']
    lines += ["quit", ".endc", ".end"]
    log, _ = run_ngspice("\n".join(lines) + "\n", folder, "thr_dac")
    rows = {l.split()[1]: (float(l.split()[2]), float(l.split()[3]))
            for l in log.splitlines() if l.startswith("th ")}
    if len(rows) != len(LSB_CASES):
        raise BenchError("thr_dac operating point: a measure did not run")
    return rows


def lsb_run(e, folder, dac, cm):
    """Input-referred thresholds of slicer and thr_dac together (the DAC's output resistance
    takes the slicer's kickback), the slicer's input searched by bisection at the summer's
    output CM, second decision after the operating point as in the slicer bench. DC of
    thp - thn alone leaves out the threshold pair's gain against the main pair and the
    kickback; `dac` (DC outputs) only centres the search. The data slicers' thr_trim has the
    same trim LSB within 0.3 % at every corner (bench trim), so one trim LSB serves all four."""
    vdd = e["vdd"]
    lines = ["* dubxcan model input-referred thresholds, corner " + e["corner"]] + head(e) + [
             "vdd vdd 0 {vdd}", f"vck ck 0 pulse(0 {vdd} 0.485n 30p 30p 595p 1.25n)"]
    for tag, trim, level in LSB_CASES:
        lines += [f"vdn_{tag} dn_{tag} 0 0",
                  f"bip_{tag} inp_{tag} 0 v={cm}+v(dn_{tag})/2", f"bin_{tag} inn_{tag} 0 v={cm}-v(dn_{tag})/2",
                  f"x{tag} {dac_pins(trim, level)} thp_{tag} thn_{tag} vdd 0 thr_dac",
                  f"xs_{tag} inp_{tag} inn_{tag} thp_{tag} thn_{tag} ck q_{tag} qb_{tag} vdd 0 slicer",
                  f"cq_{tag} q_{tag} 0 2f", f"cqb_{tag} qb_{tag} 0 2f"]
    lines.append(".nodeset " + " ".join(f"v(x{tag}.nb)=0.2" for tag, _, _ in LSB_CASES))
    lines.append(".nodeset " + " ".join(f"v(q_{tag})=0 v(qb_{tag})={vdd}" for tag, _, _ in LSB_CASES))
    lines += [".control", "set num_threads=1"]
    for tag, _, _ in LSB_CASES:
        p, n = dac[tag]
        span = 0.3 * abs(p - n) + 15e-3
        lines += [f"let lo_{tag} = {p - n - span}", f"let hi_{tag} = {p - n + span}"]
    lines += ["let k = 0", f"while k < {BISECT}"]
    for tag, _, _ in LSB_CASES:
        lines += [f"  let mid_{tag} = (lo_{tag} + hi_{tag})/2", f"  alter vdn_{tag} = $&mid_{tag}"]
    lines += ["  tran 5p 2.2n"]
    for tag, _, _ in LSB_CASES:
        lines += [f"  let qv_{tag} = v(q_{tag})[length(v(q_{tag})) - 1]"]
    for tag, _, _ in LSB_CASES:
        lines += [f"  set qs_{tag} = \"$&qv_{tag}\""]
    lines += ["  setplot const", "  destroy all"]
    for tag, _, _ in LSB_CASES:
        lines += [f"  let qv_{tag} = $qs_{tag}",
                  f"  if qv_{tag} > {vdd / 2}", f"    let hi_{tag} = mid_{tag}", "  else",
                  f"    let lo_{tag} = mid_{tag}", "  end"]
    lines += ["  let k = k + 1", "end"]
    for tag, _, _ in LSB_CASES:
        lines += [f"let th_{tag} = (lo_{tag} + hi_{tag})/2", f'echo "thr {tag} $&th_{tag}"']
    lines += ["quit", ".endc", ".end"]
    log, _ = run_ngspice("\n".join(lines) + "\n", folder, "lsb")
    rows = {l.split()[1]: float(l.split()[2]) for l in log.splitlines() if l.startswith("thr ")}
    if len(rows) != len(LSB_CASES):
        raise BenchError("threshold search: a measure did not run")
    for tag, _, _ in LSB_CASES:
        p, n = dac[tag]
        span = 0.3 * abs(p - n) + 15e-3
        if abs(rows[tag] - (p - n)) > span * 0.98:
            raise BenchError(f"threshold search: case {tag} ended at the edge of its window")
    trim = (rows["hi"] - rows["lo"]) / 63
    level = (rows["lv"] - rows["hi"]) / LEVEL_FULL
    dc_trim = ((dac["hi"][0] - dac["hi"][1]) - (dac["lo"][0] - dac["lo"][1])) / 63
    dc_level = ((dac["lv"][0] - dac["lv"][1]) - (dac["hi"][0] - dac["hi"][1])) / LEVEL_FULL
    note(f"thr_dac LSBs input-referred: trim {trim * 1e3:.3f} mV, level {level * 1e3:.3f} mV "
         f"(DC thp - thn: {dc_trim * 1e3:.3f}, {dc_level * 1e3:.3f} mV; slicer input CM {cm:.3f} V)")
    return trim, level


# ---- the whole measure ---------------------------------------------------------------------
class Pool:
    """Independent simulations WORKERS at a time."""

    def __init__(self, workers=WORKERS):
        self.ex = ThreadPoolExecutor(max_workers=workers)

    def go(self, fn, *args):
        return self.ex.submit(fn, *args)


def measure(e, channels, folder=None):
    """Parameters of each channel in `channels` at e's corner: {channel: dict}, simulated in
    `folder` (default $SIGNOFF_DIR/measure). The slicer, DAC and delay-line parts do not
    depend on the channel and run once."""
    bad = [ch for ch in channels if ch not in ALL_CHANNELS]
    if bad or not channels:
        raise BenchError(f"measure: unknown channel {bad or 'list (empty)'}")
    folder = folder or e["dir"] / "measure"
    folder.mkdir(parents=True, exist_ok=True)
    pool = Pool()
    try:
        return _measure(e, list(dict.fromkeys(channels)), folder, pool)
    finally:
        pool.ex.shutdown(cancel_futures=True)


def _measure(e, channels, folder, pool):
    boost = {ch: mode_boost(ch) for ch in channels}
    jobs = {}
    # longest first; the threshold search waits for the summer's CM and the DAC's outputs
    for ch in channels:
        jobs[("clock", ch)] = pool.go(clock_lane_run, e, folder, ch)
    for ch in channels:
        for w in (0, W_BRANCH):
            jobs[("pulse", ch, w)] = pool.go(pulse_run, e, folder, ch, boost[ch], w)
    # the front end's DC sweeps and tap settling hold the ctle on vmid: they do not see the
    # channel or the boost (same to 1e-4 at tt, long at boost 5 and short at boost 1)
    first = channels[0]
    jobs["dc"] = pool.go(dc_run, e, folder, first, boost[first])
    jobs["tap"] = pool.go(tap_run, e, folder, first, boost[first])
    for clocked in (True, False):
        jobs[("kick", clocked)] = pool.go(kick_run, e, folder, first, boost[first], clocked)
    # the main path's gain change is the summer's: one channel serves both
    for w in MAIN_CODES:
        jobs[("main", w)] = pool.go(main_gain_run, e, folder, first, boost[first], w)
    jobs["dac"] = pool.go(dac_run, e, folder)
    jobs["sample"] = pool.go(sampling_delay, e, folder)
    wave = jobs[("clock", first)].result()["wave"]
    jobs["delay"] = pool.go(delay_run, e, folder, wave)
    jobs["loads"] = pool.go(clock_load_run, e, folder, wave)
    cm = jobs["dc"].result()["cm"]
    jobs["lsb"] = pool.go(lsb_run, e, folder, jobs["dac"].result(), cm)

    s_delay = jobs["sample"].result()
    lsb_trim, lsb_level = jobs["lsb"].result()
    delay = jobs["delay"].result()
    loads = jobs["loads"].result()
    note(f"delay law (clk replayed, pin loads of benches/delay.sp): {delay['law'][-1] * 1e12:.0f} ps from code 0 to 127; "
         f"ckb after ck {delay['odd'].min() * 1e12:.1f} to {delay['odd'].max() * 1e12:.1f} ps over the probe codes")
    note(f"clk to ck at code 0: delay line {delay['line'] * 1e12:.0f} ps, clk_buf into the slicers "
         f"{loads['buf'] * 1e12:.0f} ps; ckb {loads['odd'] * 1e12:.1f} ps after ck")
    dc = jobs["dc"].result()
    law = weight_law(dc)
    settle = tap_settle(e, jobs["tap"].result(), s_delay)
    kick_c, kick_s = kick_from(jobs[("kick", True)].result(), jobs[("kick", False)].result(), s_delay, e["vdd"])
    main_gain = main_gain_law({w: jobs[("main", w)].result() for w in MAIN_CODES}, law)
    note(f"tap step at code 63 {dc['tap_v'][63] * 1e3:.1f} mV at balance (ctle on vmid), "
         f"{dc['zero_step'] * 1e3:.1f} mV with the all-zero input; summer CM {dc['cm']:.3f} V")
    out = {}
    for ch in channels:
        runs = {w: jobs[("pulse", ch, w)].result() for w in (0, W_BRANCH)}
        pulse, branch = pulses_from(runs)
        # the branch less the main path's own loss at that code: the canceller's share alone
        cancel = {d: branch[d] - (main_gain[W_BRANCH] - 1) * pulse[d] for d in branch}
        clk = jobs[("clock", ch)].result()
        # TX clock -> TX pad -> RX pad -> clk, each step under one period
        tx_clk = clk["cpt"] + (clk["cpr"] - clk["cpt"]) % TCK + (clk["clk"] - clk["cpr"]) % TCK
        total = tx_clk + delay["line"] + loads["buf"]
        odd = loads["odd"]
        dly = total + s_delay + np.interp(np.arange(128), DLY_PROBES, delay["law"])
        note(f"clock path {ch}: TX edge to TX pad {clk['cpt'] * 1e12:.0f} ps, RX pad "
             f"{((clk['cpr'] - clk['cpt']) % TCK) * 1e12:.0f}, clk {((clk['clk'] - clk['cpr']) % TCK) * 1e12:.0f} ps "
             f"later (last period moved {clk['clk_moved'] * 1e12:+.2f} ps); "
             f"ck at code 0 {total * 1e12:.0f} ps; even sampling instant {dly[0] * 1e12:.0f} to {dly[-1] * 1e12:.0f} ps")
        h0, h1, tp = cursors(pulse)
        note(f"{ch}: victim cursor h0 {h0 * 1e3:.1f} mV at {tp * 1e12:.0f} ps from the launch edge, "
             f"h1 {h1 * 1e3:.1f} mV; branch 0 at code {W_BRANCH} peaks {np.max(np.abs(branch[0])) * 1e3:.1f} mV, "
             f"branch -1 {np.max(np.abs(branch[-1])) * 1e3:.1f} mV; the canceller's share of them "
             f"{np.max(np.abs(cancel[0])) * 1e3:.1f} and {np.max(np.abs(cancel[-1])) * 1e3:.1f} mV")
        out[ch] = {"corner": e["corner"], "channel": ch, "boost": boost[ch], "pulse": pulse,
                   "branch": cancel, "wlaw": law, "main_gain": main_gain, "kick_c": kick_c,
                   "kick_s": kick_s, "tap_v": dc["tap_v"], "tap_settle": settle,
                   "lsb_trim_v": lsb_trim, "lsb_level_v": lsb_level, "dly_ps": dly * 1e12,
                   "odd_ps": odd * 1e12, "h0": h0, "h1": h1, "s_delay": s_delay}
    return out


def write_params(p, path):
    """The parameter file of doc/interfaces.md, 'The model's parameters'."""
    f = lambda xs, fmt="{:.6e}": " ".join(fmt.format(x) for x in xs)
    lines = [
        f"# dubxcan model parameters: corner {p['corner']}, channel {p['channel']} (benches/measure.py)",
        "# pulse D: even summer p - n, a one-bit 1 on conductor 3 + D against all-zero (a 0-1 pulse,",
        "#   twice the NRZ cursor), weight and tap at code 0; t = 0 at the TX clock edge that launches",
        "#   the bit: the victim through tx_mux2, the neighbours from the lane bench's drivers (their",
        f"#   bit 60 ps after its edge); {SLOT} UI apart in one run, {PULSE_STEP[p['channel']]} time step",
        f"# branch D: the canceller's share at weight code {W_BRANCH}: the pulse there minus main_gain",
        f"#   there times the pulse at code 0",
        "# main_gain: the victim's pulse with xt_shape's inputs held, at each weight code over code",
        f"#   0 (runs at codes {' '.join(str(c) for c in MAIN_CODES)}, the loss as wlaw between; long channel's",
        "#   front end)",
        "# kick_c, kick_s: the even data and error slicers clocked against held, ctle on vmid, the",
        f"#   summer at +-tap_v[{KICK_TAP}]/2; tau from kick_t0_ps on the pulse grid around the even",
        "#   sampling instant; kick_c both slicers' part, kick_s one slicer's times its decision (+-1)",
        "# wlaw, tap_v: ctle on vmid (summer at balance), long channel's front end (they do not see",
        "#   the channel or the boost); wlaw: AC at 400 MHz from a neighbour's pad at 8 codes, between",
        "#   them xt_gm's gm; tap_v: DC, negative: dp = 1 pulls outp down",
        f"# tap_settle: the odd data slicer (+-{STEP_MV} mV in) drives the tap; one UI after its clock",
        "#   edge plus the StrongARM's sampling delay",
        "# dly_ps: TX rising edge (even bits) to the even slicer's sampling instant: clock lane and",
        "#   clk_rx, dly_line at code 0, clk_buf into the slicers, the StrongARM's own delay; the",
        f"#   delay law at codes {' '.join(str(c) for c in DLY_PROBES)}, linear between; {CLOCK_STEP} step",
        f"corner      {p['corner']}",
        f"channel     {p['channel']}",
        f"boost       {p['boost']}",
        f"ui_ps       {UI * 1e12:.0f}",
        f"grid_ps     {GRID * 1e12:.0f}",
        f"npts        {NPTS}",
    ]
    for kind in ("pulse", "branch"):
        for d in (-2, -1, 0, 1, 2):
            lines.append(f"{kind} {d} " + f(p[kind][d]))
    lines.append("wlaw " + f(p["wlaw"], "{:.5f}"))
    lines.append("main_gain " + f(p["main_gain"], "{:.5f}"))
    lines.append(f"kick_t0_ps  {KICK_FROM * 1e12:.1f}")
    lines.append(f"kick_n      {len(p['kick_c'])}")
    lines.append("kick_c " + f(p["kick_c"]))
    lines.append("kick_s " + f(p["kick_s"]))
    lines.append("tap_v " + f(p["tap_v"]))
    lines.append(f"tap_settle  {p['tap_settle']:.4f}")
    lines.append(f"lsb_trim_v  {p['lsb_trim_v']:.5e}")
    lines.append(f"lsb_level_v {p['lsb_level_v']:.5e}")
    lines.append("dly_ps " + f(p["dly_ps"], "{:.2f}"))
    lines.append(f"odd_ps      {p['odd_ps']:.2f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in CHANNELS:
        fail("usage: measure.py long|short")
    e = env()
    started = time.time()
    p = measure(e, [sys.argv[1]])[sys.argv[1]]
    path = e["dir"] / f"params_{e['corner']}_{sys.argv[1]}.txt"
    write_params(p, path)
    note(f"wrote {path} in {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
