#!/usr/bin/env python3
# ============================================================================
# run -- build the model harness in Verilator, run it, read what it printed
# ============================================================================
# Every line the harness prints is checked against its expected keys: a missing line,
# an unknown key or a value that is not a number stops with RunError.
import argparse
import json
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
N = 8

MODEL_SOURCES = ["model/keyfile_pkg.sv", "model/link_pkg.sv", "model/lane_rx.sv",
                 "model/link_model.sv", "model/tb_link.sv"]
STANDIN = "tests/standin_logic.sv"
VFLAGS = ["--binary", "--timing", "--timescale", "1ps/1fs", "-O3", "-Wno-fatal",
          "--top-module", "tb_link", "-CFLAGS", "-O1"]

# ---- the harness's lines: key order and kind (i int, f real, x hex, s text) ----------
LINES = {
    "params": [("file", "s"), ("corner", "s"), ("channel", "s"), ("boost", "i"), ("npts", "i"),
               ("grid_ps", "f")],
    "cases": [("file", "s"), ("seed", "i")],
    "run":   [("mode", "s"), ("lanes", "x"), ("limit", "i"), ("eye_n", "i")],
    "model": [("samples", "i"), ("dly_jumps", "i"), ("boost_wrong", "i"), ("eye_moved", "i")],
    "lane":  [("enabled", "i"), ("fin", "i"), ("time_us", "f"), ("stat", "x"), ("dly", "i"),
              ("wgt", "i"), ("tap", "i"), ("tap_s", "i"), ("trim_de", "i"), ("trim_ee", "i"),
              ("trim_do", "i"), ("trim_eo", "i"), ("lvl", "i"), ("lvl_se", "i"), ("lvl_so", "i"),
              ("cal", "i"), ("boost", "i"), ("errors", "i"), ("bits", "i")],
    "eye":   [("file", "s"), ("done", "i")],
    "end":   [("cycles", "i"), ("done", "i"), ("status", "x"), ("irq", "i"), ("time_us", "f")],
}
PER_LANE = ("lane", "model", "eye")


class RunError(Exception):
    pass


def _value(kind, text, where):
    try:
        if kind == "i":
            return int(text)
        if kind == "f":
            v = float(text)
            if v != v:
                raise ValueError
            return v
        if kind == "x":
            if not text.startswith("0x"):
                raise ValueError
            return int(text, 16)
    except ValueError:
        raise RunError(f"{where}: '{text}' is not a number of kind {kind}") from None
    return text


def parse(text, eye=False):
    """The harness's output as {'params', 'cases', 'run', 'end': {}, 'lane', 'model', 'eye': [8]}."""
    out = {"params": None, "cases": None, "run": None, "end": None, "lane": [None] * N, "model": [None] * N, "eye": [None] * N}
    for no, line in enumerate(text.splitlines(), 1):
        tok = line.split()
        if not tok or tok[0] not in LINES:
            continue
        kind = tok[0]
        where = f"harness output line {no} ({kind})"
        body = tok[1:]
        lane = None
        if kind in PER_LANE:
            if not body:
                raise RunError(f"{where}: no lane number")
            lane = _value("i", body[0], where)
            if not 0 <= lane < N:
                raise RunError(f"{where}: lane {lane} outside 0..{N - 1}")
            body = body[1:]
        keys = LINES[kind]
        if len(body) != 2 * len(keys):
            raise RunError(f"{where}: {len(body)} fields, expected {2 * len(keys)}: {line!r}")
        rec = {}
        for (key, vk), (name, val) in zip(keys, zip(body[0::2], body[1::2])):
            if name != key:
                raise RunError(f"{where}: key '{name}' where '{key}' belongs")
            rec[key] = _value(vk, val, f"{where} {key}")
        if lane is None:
            if out[kind] is not None:
                raise RunError(f"{where}: printed twice")
            out[kind] = rec
        else:
            if out[kind][lane] is not None:
                raise RunError(f"{where}: lane {lane} printed twice")
            out[kind][lane] = rec
    for kind in ("params", "cases", "run", "end"):
        if out[kind] is None:
            raise RunError(f"harness output has no '{kind}' line")
    for kind in ("lane", "model") + (("eye",) if eye else ()):
        missing = [i for i in range(N) if out[kind][i] is None]
        if missing:
            raise RunError(f"harness output has no '{kind}' line for lanes {missing}")
    if not eye:
        del out["eye"]
    return out


def _sources(logic):
    if logic == "standin":
        logic_files = ["rtl/dubxcan_pkg.sv", STANDIN]
    elif logic == "rtl":
        if not (ROOT / "rtl/dubxcan_logic.sv").exists():
            raise RunError("rtl/dubxcan_logic.sv does not exist: run with --logic standin")
        rest = sorted(p.relative_to(ROOT).as_posix() for p in (ROOT / "rtl").glob("*.sv")
                      if p.name != "dubxcan_pkg.sv")
        logic_files = ["rtl/dubxcan_pkg.sv"] + rest
    else:
        raise RunError(f"logic '{logic}': needs rtl or standin")
    return [ROOT / f for f in logic_files + MODEL_SOURCES]


def build(folder, logic="rtl"):
    """Verilate the harness into folder/obj_<logic>, from scratch; returns (binary, CPU
    seconds). A bench builds once in its own folder and passes the binary to its runs."""
    obj = Path(folder).resolve() / f"obj_{logic}"
    srcs = _sources(logic)
    if shutil.which("verilator") is None:
        raise RunError("verilator is not on PATH")
    if obj.exists():
        shutil.rmtree(obj)
    obj.mkdir(parents=True)
    binary = obj / "Vtb_link"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    cmd = ["verilator", *VFLAGS, "-j", "2", "-Mdir", str(obj), *map(str, srcs)]
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (obj / "build.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not binary.exists():
        raise RunError(f"verilator build failed (log {obj / 'build.log'}):\n" + res.stderr[-3000:])
    return binary, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def run(folder, params, cases, mode="long", lanes=0xFF, limit=20000, logic="rtl", seed=1,
        eye=True, eye_n=256, trace_lane=None, plus=(), binary=None):
    """Run the harness in the run folder (built there first unless `binary`, a build of the
    same logic, is given); returns the parsed output with 'cpu_s', 'build_cpu_s' and the
    files' paths."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for f, what in ((params, "parameter"), (cases, "cases")):
        if not Path(f).is_file():
            raise RunError(f"the {what} file '{f}' does not exist")
    build_cpu = 0.0
    if binary is None:
        binary, build_cpu = build(folder, logic)
    elif not Path(binary).is_file():
        raise RunError(f"the harness binary '{binary}' does not exist")
    args = [str(binary), f"+params={Path(params).resolve()}", f"+cases={Path(cases).resolve()}",
            f"+mode={mode}", f"+lanes={lanes:x}", f"+limit={limit}", f"+seed={seed}"]
    if eye:
        args += [f"+eye={(folder / 'eye').resolve()}", f"+eye_n={eye_n}"]
    if trace_lane is not None:
        args += [f"+trace={(folder / 'trace.txt').resolve()}", f"+trace_lane={trace_lane}"]
    args += [f"+{p}" for p in plus]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = res.stdout + res.stderr
    (folder / "run.log").write_text(log)
    if res.returncode != 0:
        raise RunError(f"the harness stopped with code {res.returncode} (log {folder / 'run.log'}):\n"
                       + log[-3000:])
    out = parse(res.stdout, eye=eye)
    out["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    out["build_cpu_s"] = build_cpu
    out["folder"] = str(folder)
    if eye:
        out["eye_files"] = [str(folder / f"eye_lane{i}.txt") for i in range(N)]
    if trace_lane is not None:
        out["trace"] = str(folder / "trace.txt")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="run the eight-lane model with the logic in the loop")
    ap.add_argument("--params", required=True)
    ap.add_argument("--cases", required=True)
    ap.add_argument("--folder", required=True, help="run folder (outputs)")
    ap.add_argument("--binary", help="a harness already built by build() (default: build in the run folder)")
    ap.add_argument("--mode", default="long", choices=["long", "short"])
    ap.add_argument("--lanes", default="ff", help="lanes that train, hex")
    ap.add_argument("--limit", type=int, default=20000, help="clk cycles")
    ap.add_argument("--logic", default="rtl", choices=["rtl", "standin"])
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--trace-lane", type=int, default=3)
    ap.add_argument("--no-eye", action="store_true")
    ap.add_argument("--plus", action="append", default=[], help="extra plusarg KEY=VALUE")
    a = ap.parse_args(argv)
    try:
        out = run(a.folder, a.params, a.cases, a.mode, int(a.lanes, 16), a.limit, a.logic, a.seed,
                  eye=not a.no_eye, trace_lane=a.trace_lane, plus=a.plus, binary=a.binary)
    except RunError as e:
        print(f"run: {e}", file=sys.stderr)
        return 1
    print(json.dumps(out, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
