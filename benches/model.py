#!/usr/bin/env python3
# ============================================================================
# model -- the model bench: both channels measured, then the model with the logic
# ============================================================================
# Sign-off command bench `model`, one corner: the parameters of both channels from the
# transistor blocks (benches/measure.py) into $SIGNOFF_DIR, then the eight-lane model with
# the logic (model/run.py) on each channel and the statistical eye (model/budget.py).
# overrange_flag is 1 when, with the coupling at 1.1x, 1.3x and 2x the weight's range, every lane
# ends with a flag (LSTAT: a time-out or overrange, as STATUS.FLAG counts them; the
# specification: "the sequencer times out and sets a flag"), and none at 0.9x (design
# review R7). Which flag fired is noted.
import resource
import sys
import time

import measure
from lanelib import ROOT, BenchError, env, note, say, fail

sys.path.insert(0, str(ROOT / "model"))
import budget          # noqa: E402
import run as harness  # noqa: E402

CASES      = ROOT / "tests/cases/model_nominal.txt"
LIMIT      = 20000          # clk cycles (200 us) before a run gives up
OVR_BIT    = 8              # LSTAT.OVR (doc/registers.md)
DONE_BIT   = 22             # LSTAT.DONE
FLAG_MASK  = 0x1111F        # LSTAT's flags: TO, OVR, LVL_OVR, CAL_FAIL (STATUS.FLAG)
R7_SCALES  = (0.9, 1.1, 1.3, 2.0)
R4_CASES   = ROOT / "tests/cases/model_r4_skew.txt"       # start phases over two UI
R5_CASES   = ROOT / "tests/cases/model_r5_offsets.txt"    # offsets at their budget edges


def model_run(folder, binary, params, cases, mode):
    """One model run in `folder`, which every run shares (each run's eye files are read
    before the next)."""
    try:
        return harness.run(folder, params, cases, mode=mode, limit=LIMIT, binary=binary)
    except harness.RunError as error:
        raise BenchError(f"model {mode}: {error}") from None


def eye_figures(out, what):
    try:
        return [budget.lane_figures(budget.read_eye(f)) for f in out["eye_files"]]
    except budget.BudgetError as error:
        raise BenchError(f"budget {what}: {error}") from None


def train_time(out, what):
    """The last enabled lane's training time; None when one did not train to the end."""
    late = [i for i, l in enumerate(out["lane"]) if l["enabled"] and not (l["fin"] and l["stat"] >> DONE_BIT & 1)]
    if late:
        note(f"{what}: lanes {late} did not train to the end within {LIMIT} cycles; no training time")
        return None
    return max(l["time_us"] for l in out["lane"] if l["enabled"])


def weight_reach(p, w):
    """The coupling, over today's, that weight code 63 cancels when code w cancels today's.
    The coupled crosstalk rides on the main path, whose gain falls with the code, while
    the canceller's share follows wlaw (design review D4)."""
    law = p["wlaw"] / p["main_gain"]
    return float(law[63] / law[w])


def inner_weight(out):
    """The median weight of the lanes with two neighbours."""
    inner = sorted(l["wgt"] for l in out["lane"][1:-1])
    if not inner:
        raise BenchError("overrange: no inner lanes")
    return inner[len(inner) // 2]


def coupling_range(p, w1, c2, w2):
    """The coupling at which the weight reaches code 63: wlaw / main_gain taken as a straight
    line in the coupling through weight w1 at coupling 1 and w2 at c2."""
    law = p["wlaw"] / p["main_gain"]
    if not (0 < w1 < w2 <= 63) or c2 <= 1:
        raise BenchError(f"overrange: weights {w1} at coupling 1 and {w2} at {c2:.3f} do not rise "
                         "inside the range, so the range is not defined")
    if w2 == 63:
        raise BenchError(f"overrange: the weight is at code 63 already at coupling {c2:.3f}")
    slope = (law[w2] - law[w1]) / (c2 - 1)
    return float(1 + (law[63] - law[w1]) / slope)


def overrange_behaves(scale, flags):
    """Every lane flags above 1x the weight's range and none at or below it."""
    if not flags:
        raise BenchError(f"overrange at {scale}x: no lanes")
    return all(bool(f) == (scale > 1.0) for f in flags)


def worst_figures(figs):
    """Over the lanes: the short channel's least eye height, the least width at 1e-12 on
    either channel, and the largest offset of an instant from its eye's middle (None when
    an eye is shut there)."""
    if not figs.get("short") or not figs.get("long"):
        raise BenchError("model figures: a channel has no lanes")
    short_eye = min(f["height_v"] for f in figs["short"])
    width = min(f["width_1e12_ui"] for ch in figs for f in figs[ch])
    offsets = [f["centre_offset_ui"] for ch in figs for f in figs[ch]]
    instant = None if None in offsets else max(abs(o) for o in offsets)
    return short_eye, width, instant


def overrange_figure(flags_by_scale):
    """overrange_flag: 1 when the runs at every scale of R7_SCALES behave, 0 when one does
    not; a scale that was not run fails the bench."""
    missing = [scale for scale in R7_SCALES if scale not in flags_by_scale]
    if missing:
        raise BenchError(f"overrange: no run at {missing}x the weight's range")
    return int(all(overrange_behaves(scale, flags_by_scale[scale]) for scale in R7_SCALES))


def cases_with(coupling, path):
    """The nominal cases with every lane's coupling scaled."""
    lines = []
    for line in CASES.read_text().splitlines():
        if line.split()[:1] == ["coupling"]:
            line = "coupling " + " ".join(f"{coupling:.4f}" for _ in line.split()[1:])
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    e = env()
    started = time.time()
    folder = e["dir"]
    params = measure.measure(e, ["long", "short"])
    files = {}
    for ch, p in params.items():
        files[ch] = folder / f"params_{e['corner']}_{ch}.txt"
        measure.write_params(p, files[ch])
        note(f"{ch}: h0 {p['h0'] * 1e3:.1f} mV, h1 {p['h1'] * 1e3:.1f} mV, tap_v[63] "
             f"{p['tap_v'][63] * 1e3:.1f} mV, tap_settle {p['tap_settle']:.3f}, LSBs trim "
             f"{p['lsb_trim_v'] * 1e3:.3f} / level {p['lsb_level_v'] * 1e3:.3f} mV, sampling "
             f"{p['dly_ps'][0]:.0f} to {p['dly_ps'][-1]:.0f} ps, odd {p['odd_ps']:.1f} ps; {files[ch].name}")
    self_cpu = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    measure_cpu = kids.ru_utime + kids.ru_stime + self_cpu.ru_utime + self_cpu.ru_stime
    note(f"measuring: {measure_cpu:.0f} CPU s, {time.time() - started:.0f} s")

    # ---- the model with the logic, nominal lanes, each channel ----
    try:
        binary, build_cpu = harness.build(folder / "model_build")
    except harness.RunError as error:
        raise BenchError(f"model build: {error}") from None
    note(f"model built in {build_cpu:.0f} CPU s")
    runs, figs, times = {}, {}, {}
    for ch in ("long", "short"):
        runs[ch] = out = model_run(folder / "model", binary, files[ch], CASES, ch)
        times[ch] = train_time(out, ch)
        figs[ch] = eye_figures(out, ch)
        note(f"model {ch}: codes " + "; ".join(
            f"lane {i} dly {l['dly']} wgt {l['wgt']} tap {l['tap']}{'-' if l['tap_s'] else '+'} "
            f"lvl {l['lvl']} err {l['errors']}/{l['bits']}" for i, l in enumerate(out["lane"])))
        note(f"model {ch}: eye height " + ", ".join(f"{f['height_v'] * 1e3:.1f}" for f in figs[ch])
             + " mV; width at 1e-12 " + ", ".join(f"{f['width_1e12_ui']:.3f}" for f in figs[ch]) + " UI")

    # ---- overrange (R7): the coupling against the weight's range on the long channel ----
    p = params["long"]
    w = inner_weight(runs["long"])
    overrange = weight_range = None
    if w <= 0 or w >= 63:
        # a lane trained at a rail leaves the range undefined: its rows get no figure (and
        # fail), while the rest of the bench still prints
        note(f"overrange: the long channel trains to weight {w}, so the weight's range is not defined")
    else:
        first = weight_reach(p, w)
        # the weight's law in coupling has an offset (the trained phase and the far
        # neighbours move with it): a second coupling inside the range fixes it
        c2 = 1 + (first - 1) / 2
        out = model_run(folder / "model", binary, files["long"],
                        cases_with(c2, folder / "cases_r7_second.txt"), "long")
        w2 = inner_weight(out)
        try:
            reach = coupling_range(p, w, c2, w2)
        except BenchError as err:
            note(str(err))
            reach = None
        if reach is not None:
            note(f"overrange: lanes train to weight {w} at coupling 1 and {w2} at {c2:.3f} (weights "
                 f"{[l['wgt'] for l in out['lane']]}); wlaw / main_gain through them reaches code 63 at "
                 f"coupling {reach:.3f}, the weight's range (from code {w} alone {first:.3f})")
            flagged = {}
            for scale in R7_SCALES:
                c = scale * reach
                out = model_run(folder / "model", binary, files["long"],
                                cases_with(c, folder / f"cases_r7_{scale:.1f}.txt"), "long")
                flags = [bool(l["stat"] & FLAG_MASK) for l in out["lane"]]
                ovr = [i for i, l in enumerate(out["lane"]) if l["stat"] >> OVR_BIT & 1]
                behaves = overrange_behaves(scale, flags)
                flagged[scale] = flags
                note(f"overrange at {scale}x the range (coupling {c:.3f}): flagged lanes "
                     f"{[i for i, f in enumerate(flags) if f]}, OVR on {ovr}, LSTAT flags "
                     f"{sorted({hex(l['stat'] & FLAG_MASK) for l in out['lane']})}, weights "
                     f"{[l['wgt'] for l in out['lane']]} -> {'as it should' if behaves else 'NOT as it should'}")
            overrange = overrange_figure(flagged)
            weight_range = reach

    # ---- design review R4 and R5: every lane trains from any start phase, and with its
    # offsets at their budget edges, on both channels ----
    trained = {}
    for tag, cases in (("r4", R4_CASES), ("r5", R5_CASES)):
        counts = []
        for ch in ("long", "short"):
            out = model_run(folder / "model", binary, files[ch], cases, ch)
            good = [i for i, l in enumerate(out["lane"]) if l["fin"] and l["stat"] >> DONE_BIT & 1
                    and not l["stat"] & FLAG_MASK and l["errors"] == 0]
            eyes = eye_figures(out, f"{tag} {ch}")
            counts.append(len(good))
            note(f"{tag} {ch} ({cases.name}): lanes trained without a flag or an error {good}; eye "
                 + ", ".join(f"{f['height_v'] * 1e3:.0f}" for f in eyes) + " mV; dly "
                 + ", ".join(str(l["dly"]) for l in out["lane"]))
        trained[tag] = min(counts)

    # ---- design review R3 and N2: the error level's reach against the trained level ----
    top = max(l["lvl"] for ch in runs for l in runs[ch]["lane"])
    note(f"R3: highest trained level code {top} of 255 ({top * p['lsb_level_v'] * 1e3:.0f} mV at the summer)")

    # ---- design review D14: the trained instant against the 1e-12 eye's middle ----
    offsets = [f["centre_offset_ui"] for ch in figs for f in figs[ch]]
    note("instant against the 1e-12 eye's middle (UI), long then short: " + ", ".join(
        "shut" if o is None else f"{o:+.3f}" for o in offsets))

    short_eye, width, instant = worst_figures(figs)
    say("short_eye_mv", short_eye * 1e3, "{:.2f}")
    if overrange is not None:
        say("overrange_flag", overrange, "{:d}")
    if weight_range is not None:
        say("weight_range", weight_range, "{:.3f}")
    if times["long"] is not None:
        say("train_long_us", times["long"], "{:.2f}")
    if times["short"] is not None:
        say("train_short_us", times["short"], "{:.2f}")
    say("eye_width_1e12_ui", width, "{:.4f}")
    if instant is not None:
        say("instant_offset_ui", instant, "{:.4f}")
    say("r4_lanes_trained", trained["r4"], "{:d}")
    say("r5_lanes_trained", trained["r5"], "{:d}")
    say("level_reach_ratio", 255 / max(top, 1), "{:.3f}")
    self_cpu = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    say("cpu_s", kids.ru_utime + kids.ru_stime + self_cpu.ru_utime + self_cpu.ru_stime, "{:.0f}")
    note(f"bench wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
