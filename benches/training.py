# ============================================================================
# training -- measure the blocks, train the model's eight lanes, take a lane's codes
# ============================================================================
import sys

from lanelib import ROOT, BenchError, mode_boost, signed6, note

sys.path.insert(0, str(ROOT / "model"))
import measure                 # noqa: E402
import run as model_run        # noqa: E402

VICTIM = 3                     # the model's lane that the transistor lane stands for
NOMINAL = ROOT / "tests/cases/model_nominal.txt"
LIMIT = 20000                  # clk cycles: 200 us of link time


# ---- the status word of a lane (doc/registers.md, lane STAT) ---------------------
STAT_FLAGS = {"time-out, calibration": 0, "time-out, lock": 1, "time-out, LMS": 2,
              "time-out, centring": 3, "time-out, final pass": 4, "overrange": 8,
              "level overrange": 12, "calibration failed": 16}


def lane_flags(lane):
    """Names of the flags a lane's status word raises; empty when it trained."""
    flags = [name for name, bit in STAT_FLAGS.items() if lane["stat"] >> bit & 1]
    if not lane["fin"]:
        flags.append("not done")
    if lane["errors"]:
        flags.append(f"{lane['errors']} checker errors")
    return flags


# ---- one channel ----------------------------------------------------------------

def train(e, channel, cases=NOMINAL, folder=None, trace_lane=VICTIM, plus=()):
    """Measure the blocks at e's corner on `channel`, write the parameter file, build the
    model and train its eight lanes with the logic in the loop, all in the bench's own
    folder. Returns (params, path, model output)."""
    folder = folder or e["dir"]
    params = measure.measure(e, [channel], folder / "measure")[channel]
    path = folder / f"params_{e['corner']}_{channel}.txt"
    measure.write_params(params, path)
    try:
        out = model_run.run(folder / f"model_{channel}", path, cases, mode=channel, limit=LIMIT,
                            trace_lane=trace_lane, plus=plus)
    except model_run.RunError as error:
        raise BenchError(f"model run on {channel}: {error}") from None
    note(f"model trained {channel} at {e['corner']}: {out['end']['time_us']:.1f} us, "
         f"{out['cpu_s']:.1f} CPU s (build {out['build_cpu_s']:.0f} s)")
    return params, path, out


def lane_codes(out, channel, lane=VICTIM):
    """The codes that the logic left on one model lane, for the transistor lane's deck."""
    ln = out["lane"][lane]
    bad = lane_flags(ln)
    if bad:
        raise BenchError(f"model lane {lane} did not train: " + ", ".join(bad))
    if ln["boost"] != mode_boost(channel):
        raise BenchError(f"model lane {lane} ran at boost {ln['boost']}, the {channel} mode's is "
                         f"{mode_boost(channel)}")
    if ln["lvl"] >= 255:
        raise BenchError(f"model lane {lane}: error level clipped at code {ln['lvl']} (design review N2)")
    codes = {"b": ln["boost"], "cal": 0, "w": ln["wgt"], "h": ln["tap"], "hs": ln["tap_s"],
             "c": ln["dly"], "de": signed6(ln["trim_de"]), "ee": signed6(ln["trim_ee"]),
             "do": signed6(ln["trim_do"]), "eo": signed6(ln["trim_eo"]), "l": ln["lvl"],
             "lse": ln["lvl_se"], "lso": ln["lvl_so"]}
    note(f"trained codes of model lane {lane}: " + ", ".join(f"{k} {ln[k]}" for k in
         ("dly", "wgt", "tap", "tap_s", "trim_de", "trim_ee", "trim_do", "trim_eo", "lvl", "lvl_se", "lvl_so")))
    return codes
