#!/usr/bin/env python3
# ============================================================================
# flow -- the logic through OpenROAD-flow-scripts, its routed figures
# ============================================================================
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
WORK = OUT / "orfs"
PLATFORM = "ihp-sg13g2"
LOGIC = "dubxcan_logic"
LANE = "dxc_lane"
LANES = 8
CORNERS = ("slow", "fast")
# the lane hardened once, then the whole logic with the eight lanes in it
STEPS = (("lane", "synth"), ("lane", "floorplan"), ("lane", "place"), ("lane", "cts"),
         ("lane", "route"), ("lane", "finish"), ("lane", "generate_abstract"),
         ("logic", "synth"), ("logic", "floorplan"), ("logic", "place"), ("logic", "cts"),
         ("logic", "route"), ("logic", "finish"), ("logic", "metal_fill"), ("logic", "filled_drc"))
LIMIT_MINUTES = 60


class BenchError(Exception):
    """A step, a report or a figure is missing or wrong: the bench exits non-zero."""


def say(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def note(text):
    """A comment line: no 'name = number' in it, so the tool reads no figure from it."""
    print("# " + text.replace("=", ":"), flush=True)


def folder(kind, design, work=WORK):
    return work / kind / PLATFORM / design / "base"


# ---- running the flow ------------------------------------------------------------------------
def run_step(config, target, env, deadline):
    log = OUT / f"make_{config}_{target}.log"
    start = time.monotonic()
    with open(log, "w") as out:
        proc = subprocess.Popen([str(ROOT / "flow" / "run.sh"), config, target], cwd=ROOT, env=env,
                                stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = proc.wait(timeout=max(1.0, deadline - time.monotonic()))
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGTERM)
            try:
                proc.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(proc.pid, signal.SIGKILL)
                proc.wait()
            raise BenchError(f"make {target} still running after {LIMIT_MINUTES} minutes in all (log {log})")
    if code != 0:
        tail = log.read_text(errors="replace")[-3000:]
        raise BenchError(f"make {target} failed with exit code {code} (log {log}):\n{tail}")
    return (time.monotonic() - start) / 60.0


# ---- reading the reports ---------------------------------------------------------------------
CORNER = re.compile(r"^==== corner (\S+)$")
SLACK_GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group \S.*$")
SLACK_ROW = re.compile(r"^(\S+)(?: \(\S+\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
POWER_TOTAL = re.compile(r"^Total(\s+\d\.\d+e[-+]\d+){3}\s+(\d\.\d+e[-+]\d+)\s+[\d.]+%$")
POWER_OTHER = re.compile(r"^((Sequential|Combinational|Clock|Macro|Pad)(\s+\d\.\d+e[-+]\d+){4}\s+[\d.]+%"
                         r"|Group\s+Internal\s+Switching\s+Leakage\s+Total|\s+(Power\s+){3}Power \(Watts\)"
                         r"|(\s+[\d.]+%){3})$")
TABLE_HEAD = re.compile(r"^(\s+Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")


def read_corners(text, corners=CORNERS):
    """The slack rows (ns, endpoint) of setup and hold and the total power (W) of each corner,
    from the flow's 6_corners.rpt (report_checks -format end and report_power a corner)."""
    found, record, side = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or TABLE_HEAD.match(line):
            continue
        if match := CORNER.match(line):
            record = found.setdefault(match[1], {"setup": [], "hold": [], "power_w": None})
            side = None
        elif record is None:
            raise BenchError(f"line {number} comes before any corner: '{line}'")
        elif match := SLACK_GROUP.match(line):
            side = match[2]
        elif side and (match := SLACK_ROW.match(line)):
            slack = float(match[4])
            if (match[5] == "VIOLATED") != (slack < 0):
                raise BenchError(f"line {number}: slack and verdict disagree: '{line}'")
            record[side].append((slack, match[1]))
        elif match := POWER_TOTAL.match(line):
            record["power_w"] = float(match[2])
            side = None
        elif POWER_OTHER.match(line):
            side = None
        else:
            raise BenchError(f"line {number} not understood: '{line}'")
    for name in corners:
        if name not in found:
            raise BenchError(f"no corner {name} in the report")
        for side in ("setup", "hold"):
            if not found[name][side]:
                raise BenchError(f"corner {name}: no {side} slack")
        if found[name]["power_w"] is None:
            raise BenchError(f"corner {name}: no total power")
    return found


def worst(corners, side):
    """The smallest slack of one side over every corner: (slack, endpoint, corner)."""
    return min((slack, end, name) for name, rec in corners.items() for slack, end in rec[side])


def read_drc(path):
    """The markers of a KLayout report database by rule: {rule: [where, ...]}."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        raise BenchError(f"{path}: not a KLayout report database ({e})")
    if root.tag != "report-database" or root.find("items") is None:
        raise BenchError(f"{path}: no items in the report database")
    rules = {}
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        where = item.findtext("values/value")
        if not rule or not where:
            raise BenchError(f"{path}: a marker without a rule or a place")
        rules.setdefault(rule, []).append(where)
    return rules


SYNTH_CELLS = re.compile(r"^\s+(\d+)\s+\S+\s+cells$")
SYNTH_CELL = re.compile(r"^\s+(\d+)\s+\S+\s+(\w+)$")
FLOPS = re.compile(r"^sg13g2_(s?df|dl)\w*$")


def read_synth(text):
    """Cells, flip-flops and each cell type's count of a synthesised design, from Yosys's
    statistics (synth_stat.txt): its cell total, the registers and latches in it, and
    {type: count}."""
    total, flops, counted, types = None, 0, 0, {}
    for line in text.splitlines():
        if match := SYNTH_CELLS.match(line):
            if total is not None:
                raise BenchError("two cell totals in the synthesis statistics")
            total = int(match[1])
        elif total is not None and (match := SYNTH_CELL.match(line)):
            counted += int(match[1])
            types[match[2]] = types.get(match[2], 0) + int(match[1])
            if FLOPS.match(match[2]):
                flops += int(match[1])
    if total is None:
        raise BenchError("no cell total in the synthesis statistics")
    if counted != total:
        raise BenchError(f"the synthesis statistics list {counted} cells by type, {total} in all")
    return total, flops, types


def read_metrics(path):
    """Placed cells without fill, and their area (um2), from the flow's final metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: no metrics ({e})")
    keys = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell")
    if any(not isinstance(metrics.get(key), (int, float)) for key in keys):
        raise BenchError(f"{path}: no cell count or cell area")
    return int(metrics[keys[0]]), float(metrics[keys[1]])


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, FLOW_WORK=str(WORK))
    try:
        # An earlier run's results would stand as made by this one, so the flow starts afresh.
        if WORK.exists():
            shutil.rmtree(WORK)
        deadline = time.monotonic() + 60 * LIMIT_MINUTES
        minutes = {}
        for config, step in STEPS:
            minutes[config, step] = run_step(config, step, env, deadline)
            note(f"{config} {step}: {minutes[config, step]:.1f} minutes")

        # timing: the lane's own paths in its flow, the rest through its timing model
        corners = {design: read_corners((folder("reports", design) / "6_corners.rpt").read_text())
                   for design in (LANE, LOGIC)}
        lane_synth = read_synth((folder("reports", LANE) / "synth_stat.txt").read_text())
        logic_synth = read_synth((folder("reports", LOGIC) / "synth_stat.txt").read_text())
        lane_cells, lane_area = read_metrics(folder("logs", LANE) / "6_report.json")
        logic_cells, logic_area = read_metrics(folder("logs", LOGIC) / "6_report.json")
        rules = read_drc(folder("reports", LOGIC) / "6_drc.lyrdb")
        if logic_synth[2].get(LANE) != LANES:
            raise BenchError(f"the logic's synthesis holds {logic_synth[2].get(LANE, 0)} lanes, not {LANES}")
    except (BenchError, OSError) as e:
        print(f"flow bench error: {e}", file=sys.stderr)
        return 1

    for design, found in corners.items():
        for name, rec in found.items():
            setup, hold = min(rec["setup"]), min(rec["hold"])
            note(f"{design} {name}: setup {setup[0]:.3f} ns at {setup[1]}, hold {hold[0]:.3f} ns at "
                 f"{hold[1]}, power {rec['power_w'] * 1e3:.2f} mW")
    for rule, places in sorted(rules.items()):
        note(f"DRC {rule}: {len(places)}, first at {places[0]}")
    setup = min(worst(found, "setup") for found in corners.values())
    hold = min(worst(found, "hold") for found in corners.values())
    # the logic's own cells hold the lanes as eight macros
    cells = logic_cells - LANES + LANES * lane_cells
    area = logic_area + LANES * lane_area
    power = max(corners[LOGIC][name]["power_w"] + LANES * corners[LANE][name]["power_w"]
                for name in CORNERS)
    say("setup_slack_ns", setup[0], "{:.3f}")
    say("hold_slack_ns", hold[0], "{:.3f}")
    say("drc_violations", sum(len(places) for places in rules.values()), "{:d}")
    say("synth_cells", logic_synth[0] - LANES + LANES * lane_synth[0], "{:d}")
    say("synth_flops", logic_synth[1] + LANES * lane_synth[1], "{:d}")
    say("lane_synth_cells", lane_synth[0], "{:d}")
    say("cells", cells, "{:d}")
    say("area_um2", area, "{:.0f}")
    say("power_mw", power * 1e3, "{:.3f}")
    say("minutes", sum(minutes.values()), "{:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
