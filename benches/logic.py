#!/usr/bin/env python3
# ============================================================================
# logic -- the logic bench: dubxcan_logic trained around the eight-lane model
# ============================================================================
"""Self-checking runs of the RTL (rtl/) with the real-number model (model/) on
synthetic parameters (model/synth_params.py), in Verilator, and a reset test of the
RTL alone in Icarus. Writes only under $SIGNOFF_DIR (build/logic when unset).

Figures: failures (failed checks of every run) and reset_unknowns (output bits of
dubxcan_logic that are X or Z in and after reset). Each failed check is printed on a
line of its own, without an equals sign. Exits non-zero when a build or a run fails;
then no figure is printed.

    python3 benches/logic.py
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
sys.dont_write_bytecode = True          # nothing written outside OUT
sys.path.insert(0, str(ROOT / "model"))
import synth_params  # noqa: E402  (model/synth_params.py: the synthetic link)

N = 8
RTL = ["rtl/dubxcan_pkg.sv"] + sorted(p.relative_to(ROOT).as_posix() for p in (ROOT / "rtl").glob("*.sv")
                                     if p.name != "dubxcan_pkg.sv")
MODEL = ["model/keyfile_pkg.sv", "model/link_pkg.sv", "model/lane_rx.sv", "model/link_model.sv"]
VFLAGS = ["--binary", "--timing", "--timescale", "1ps/1fs", "-O3", "-Wno-fatal",
          "--top-module", "logic_tb", "-CFLAGS", "-O2", "-j", "2"]
LIMIT = 20000          # clk cycles from start to give up (200 us)
HOLD = 1000            # clk cycles run after done before the counters are read
SEED = 1

# ---- LSTAT fields (doc/registers.md) ------------------------------------------------------
TO_MASK, TO2, OVR, OVR_W, RAIL3, LVL_OVR = 0x1F, 1 << 1, 1 << 8, 1 << 9, 1 << 11, 1 << 12
CAL_FAIL, LOCK, SWAP, DONE, STOPPED = 1 << 16, 1 << 20, 1 << 21, 1 << 22, 1 << 23


class BenchError(Exception):
    """A build or a run failed: the bench exits non-zero and prints no figure."""


def pkg_code(name):
    """A code constant of rtl/dubxcan_pkg.sv, e.g. WGT_START_LONG."""
    m = re.search(rf"\b{name}\s*=\s*\d+'s?d(\d+)\s*;", (ROOT / "rtl/dubxcan_pkg.sv").read_text())
    if not m:
        raise BenchError(f"rtl/dubxcan_pkg.sv: no {name}")
    return int(m[1])


def note(text):
    """A comment line: no 'name = number' in it, so the tool reads no figure from it."""
    print("# " + text.replace("=", ":"), flush=True)


def run_cmd(cmd, log, cwd=ROOT):
    res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise BenchError(f"{' '.join(map(str, cmd[:2]))} failed (log {log}):\n" + (res.stdout + res.stderr)[-2000:])
    return res.stdout


# ---- builds ----------------------------------------------------------------------------------
def build_model():
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on PATH")
    obj = OUT / "obj"
    if obj.exists():
        shutil.rmtree(obj)
    srcs = RTL + MODEL + ["benches/logic_tb.sv"]
    run_cmd(["verilator", *VFLAGS, "-Mdir", str(obj), *srcs], OUT / "build.log")
    binary = obj / "Vlogic_tb"
    if not binary.exists():
        raise BenchError(f"no harness binary after the build (log {OUT / 'build.log'})")
    return binary


def reset_test():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not on PATH")
    vvp = OUT / "reset.vvp"
    run_cmd(["iverilog", "-g2012", "-o", str(vvp), "-s", "logic_reset", "benches/logic_reset.sv", *RTL],
            OUT / "reset_build.log")
    text = run_cmd(["vvp", "-n", str(vvp)], OUT / "reset.log")
    m = re.search(r"^reset_unknowns = (\d+)$", text, re.M)
    if not m:
        raise BenchError(f"the reset test printed no count (log {OUT / 'reset.log'})")
    for line in text.splitlines():
        if "unknown bits" in line:
            note("reset test: " + line)
    return int(m[1])


# ---- one run of the harness ------------------------------------------------------------------
LANE_KEYS = ["fin", "time_us", "stat", "errors", "bits", "wgt", "tap", "tap_s", "dly", "trim_de",
             "trim_ee", "trim_do", "trim_eo", "lvl_p", "lvl_n", "cal_de", "cal_do"]


def harness(binary, name, params, cases, mode="long", plus=()):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    args = [str(binary), f"+params={params}", f"+cases={ROOT / cases}", f"+mode={mode}",
            f"+limit={LIMIT}", f"+hold={HOLD}", f"+seed={SEED}", *[f"+{p}" for p in plus]]
    text = run_cmd(args, folder / "run.log", cwd=folder)
    out = {"lane": [None] * N, "end": None, "check": [], "jumps": [None] * N, "first": [None] * N}
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "check" and len(tok) == 3:
            out["check"].append((tok[1], tok[2] == "pass"))
        elif tok[0] == "lane" and len(tok) == 2 + 2 * len(LANE_KEYS):
            rec = dict(zip(tok[2::2], tok[3::2]))
            if list(rec) != LANE_KEYS:
                raise BenchError(f"{name}: lane line with other keys: {line}")
            out["lane"][int(tok[1])] = {k: (int(v, 16) if v.startswith("0x") else float(v))
                                        for k, v in rec.items()}
        elif tok[0] == "model" and len(tok) == 4 and tok[2] == "dly_jumps":
            out["jumps"][int(tok[1])] = int(tok[3])
        elif tok[0] == "first" and len(tok) == 4 and tok[2] == "lock_wgt":
            out["first"][int(tok[1])] = int(tok[3])
        elif tok[0] == "end":
            rec = dict(zip(tok[1::2], tok[2::2]))
            out["end"] = {k: (int(v, 16) if v.startswith("0x") else int(v)) for k, v in rec.items()}
    if out["end"] is None:
        raise BenchError(f"{name}: the harness printed no end line (log {folder / 'run.log'})")
    if "regs" not in plus and any(r is None for r in out["lane"] + out["jumps"] + out["first"]):
        raise BenchError(f"{name}: a lane line is missing (log {folder / 'run.log'})")
    return out


# ---- checks ----------------------------------------------------------------------------------
class Checks:
    def __init__(self):
        self.n = 0
        self.failed = []

    def __call__(self, name, ok, detail=""):
        self.n += 1
        if not ok:
            self.failed.append(f"{name}{' (' + detail + ')' if detail else ''}")


def healthy(ck, run, i, tag):
    """Lane i trained to the end: done, no flag, locked, error-free over the hold."""
    r = run["lane"][i]
    st = int(r["stat"])
    ck(f"{tag} lane {i} done", r["fin"] == 1 and st & DONE and not st & STOPPED, f"stat 0x{st:08x}")
    ck(f"{tag} lane {i} no flag", not st & (TO_MASK | OVR | CAL_FAIL | LVL_OVR), f"stat 0x{st:08x}")
    ck(f"{tag} lane {i} locked", bool(st & LOCK), f"stat 0x{st:08x}")
    ck(f"{tag} lane {i} error-free", r["errors"] == 0 and r["bits"] >= 16 * HOLD // 2,
       f"{int(r['errors'])} errors in {int(r['bits'])} bits")


def finished(ck, run, tag):
    """Training ended, irq raised, every delay code moved one LSB a ck200 cycle (R4)."""
    e = run["end"]
    ck(f"{tag} training done", e["done"] == 1, f"status 0x{e['status']:08x}")
    ck(f"{tag} irq at done", e["irq_done"] == 1)
    for i, j in enumerate(run["jumps"]):
        ck(f"{tag} lane {i} delay code in single steps", j == 0, f"{j} jumps")


def overrange_case(ck, binary, params, name, tag, case, ratio, rail_from):
    """Lanes 3 and 6 beyond the weight's range flag with the weight at rail_from or above;
    the others train as usual."""
    run = harness(binary, name, params["long"], case, plus=(f"ratio={ratio}",))
    summary(run, tag)
    finished(ck, run, tag)
    for i in (3, 6):
        r = run["lane"][i]
        st = int(r["stat"])
        ck(f"{tag} lane {i} flagged", bool(st & OVR) and bool(st & OVR_W) and bool(st & DONE),
           f"stat 0x{st:08x}")
        ck(f"{tag} lane {i} weight at its rail", r["wgt"] >= rail_from, f"wgt {int(r['wgt'])}")
    for i in (0, 1, 2, 4, 5, 7):
        healthy(ck, run, i, tag)


def summary(run, tag):
    for i, r in enumerate(run["lane"]):
        note(f"{tag} lane {i}: {r['time_us']:.1f} us, stat 0x{int(r['stat']):08x}, dly {int(r['dly'])}, "
             f"wgt {int(r['wgt'])}, tap {'-' if r['tap_s'] else '+'}{int(r['tap'])}, "
             f"trims {int(r['trim_de'])} {int(r['trim_ee'])} {int(r['trim_do'])} {int(r['trim_eo'])}, "
             f"levels {int(r['lvl_p'])} {int(r['lvl_n'])}, {int(r['errors'])} errors in {int(r['bits'])} bits")


def read_lsb(params):
    keys = {}
    for line in Path(params).read_text().splitlines():
        tok = line.split()
        if len(tok) == 2 and tok[0] in ("lsb_trim_v", "lsb_level_v"):
            keys[tok[0]] = float(tok[1])
    if len(keys) != 2:
        raise BenchError(f"{params}: no lsb_trim_v or lsb_level_v")
    return keys["lsb_trim_v"], keys["lsb_level_v"]


def read_cases(path):
    rows = {}
    for line in (ROOT / path).read_text().splitlines():
        tok = line.split("#")[0].split()
        if tok:
            rows[tok[0]] = [float(x) for x in tok[1:]]
    return rows


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    ck = Checks()
    try:
        params = {ch: OUT / f"params_{ch}.txt" for ch in ("long", "short")}
        for ch, p in params.items():
            synth_params.write(ch, p)
        lsb_t, lsb_l = read_lsb(params["long"])
        ratio = round(64 * lsb_l / lsb_t)
        note(f"synthetic parameters: trim LSB {lsb_t * 1e3:.2f} mV, level LSB {lsb_l * 1e3:.2f} mV, "
             f"LVL_RATIO {ratio}")
        binary = build_model()

        # ---- registers: reset values, writes in range, writes out of range ----
        run = harness(binary, "regs", params["long"], "tests/cases/logic_nominal.txt", plus=("regs",))
        ck("regs checks ran", len(run["check"]) >= 100, f"{len(run['check'])} checks")
        for name, ok in run["check"]:
            ck(f"regs {name}", ok)

        # ---- both channels, nominal lanes ----
        for mode in ("long", "short"):
            run = harness(binary, f"train_{mode}", params[mode], "tests/cases/logic_nominal.txt", mode,
                          plus=(f"ratio={ratio}",))
            summary(run, mode)
            finished(ck, run, mode)
            for i in range(N):
                healthy(ck, run, i, mode)
            worst = max(r["time_us"] for r in run["lane"])
            note(f"{mode}: training took {worst:.1f} us (slowest lane)")

        # ---- start phases spread over two UI (design review R4) ----
        for mode in ("long", "short"):
            run = harness(binary, f"phases_{mode}", params[mode], "tests/cases/logic_phases.txt", mode,
                          plus=(f"ratio={ratio}",))
            summary(run, f"phases {mode}")
            finished(ck, run, f"phases {mode}")
            for i in range(N):
                healthy(ck, run, i, f"phases {mode}")

        # ---- halves exchanged: the odd half holds the earlier bit ----
        run = harness(binary, "swapped", params["long"], "tests/cases/logic_nominal.txt",
                      plus=(f"ratio={ratio}", "swap_halves"))
        summary(run, "swapped")
        finished(ck, run, "swapped")
        for i in range(N):
            healthy(ck, run, i, "swapped")
            st = int(run["lane"][i]["stat"])
            ck(f"swapped lane {i} odd half first", bool(st & SWAP), f"stat 0x{st:08x}")

        # ---- offsets inside the trim range (design review R5), skewed lane clocks ----
        cases = "tests/cases/logic_offsets.txt"
        run = harness(binary, "offsets", params["long"], cases, plus=(f"ratio={ratio}",))
        summary(run, "offsets")
        finished(ck, run, "offsets")
        c = read_cases(cases)
        for i in range(N):
            healthy(ck, run, i, "offsets")
            r = run["lane"][i]
            for half in ("de", "do"):
                cal = (c["frontend_mv"][i] - c[f"slicer_{half}_mv"][i]) * 1e-3 / lsb_t
                fin = cal + c["pad_mv"][i] * 1e-3 / lsb_t
                ck(f"offsets lane {i} calibrated trim_{half}", abs(r[f"cal_{half}"] - cal) <= 2.0,
                   f"{int(r[f'cal_{half}'])} against {cal:.1f}")
                ck(f"offsets lane {i} midpoint trim_{half}", abs(r[f"trim_{half}"] - fin) <= 3.0,
                   f"{int(r[f'trim_{half}'])} against {fin:.1f}")

        # ---- a calibration that cannot succeed: that lane stops, the others train ----
        run = harness(binary, "calfail", params["long"], "tests/cases/logic_calfail.txt",
                      plus=(f"ratio={ratio}",))
        summary(run, "calfail")
        finished(ck, run, "calfail")
        st = int(run["lane"][2]["stat"])
        ck("calfail lane 2 flagged", bool(st & CAL_FAIL) and bool(st & STOPPED), f"stat 0x{st:08x}")
        for i in (0, 1, 3, 4, 5, 6, 7):
            healthy(ck, run, i, "calfail")

        # ---- a dead lane: step 2 times out, that lane stops ----
        run = harness(binary, "dead", params["long"], "tests/cases/logic_dead.txt", plus=(f"ratio={ratio}",))
        summary(run, "dead")
        finished(ck, run, "dead")
        st = int(run["lane"][5]["stat"])
        ck("dead lane 5 time-out", bool(st & TO2) and bool(st & STOPPED), f"stat 0x{st:08x}")
        ck("dead lane 5 no overrange", not st & (OVR | OVR_W), f"stat 0x{st:08x}")
        for i in (0, 1, 2, 3, 4, 6, 7):
            healthy(ck, run, i, "dead")

        # ---- coupling beyond the weight range: overrange; inside it: none ----
        overrange_case(ck, binary, params, "overrange", "overrange", "tests/cases/logic_overrange.txt",
                       ratio, 63)

        # ---- coupling just inside the range and just beyond it (R7) ----
        overrange_case(ck, binary, params, "overrange_near", "overrange near",
                       "tests/cases/logic_overrange_near.txt", ratio, 61)

        # ---- coupling so far beyond the range that the start weight cannot lock (R7) ----
        run = harness(binary, "overrange_far", params["long"], "tests/cases/logic_overrange_far.txt",
                      plus=(f"ratio={ratio}",))
        summary(run, "overrange far")
        w_start = pkg_code("WGT_START_LONG")
        finished(ck, run, "overrange far")
        for i in (2, 5, 7):
            r = run["lane"][i]
            st = int(r["stat"])
            ck(f"overrange far lane {i} no lock at the start weight", run["first"][i] != w_start,
               f"first lock at weight {run['first'][i]}")
            ck(f"overrange far lane {i} flagged", bool(st & OVR) and bool(st & OVR_W), f"stat 0x{st:08x}")
            ck(f"overrange far lane {i} weight at its rail", r["wgt"] == 63, f"wgt {int(r['wgt'])}")
            ck(f"overrange far lane {i} trained or stopped in step 2",
               bool(st & DONE) or (bool(st & TO2) and bool(st & STOPPED)), f"stat 0x{st:08x}")
        st = int(run["lane"][5]["stat"])
        ck("overrange far lane 5 step 2 timed out at the rail", run["first"][5] == -1 and bool(st & TO2)
           and bool(st & STOPPED), f"stat 0x{st:08x}, first lock at weight {run['first'][5]}")
        for i in (0, 1, 3, 4, 6):
            healthy(ck, run, i, "overrange far")

        unknowns = reset_test()
    except (BenchError, OSError, subprocess.SubprocessError) as e:
        print(f"logic bench error: {e}", file=sys.stderr)
        return 1

    note(f"{ck.n} checks")
    for f in ck.failed:
        print("failed: " + f.replace("=", ":"))
    print(f"failures = {len(ck.failed)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
