# ============================================================================
# test_flow -- the flow bench's reading of the flow's reports
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = (CASES / "flow_corners.rpt").read_text()


def sections(text):
    """The report cut before each corner's title line."""
    parts = text.split("==== corner ")
    return ["==== corner " + part for part in parts[1:]]


# ---- slack and power -----------------------------------------------------------------------
def test_corners_known_answer():
    corners = flow.read_corners(CORNERS)
    assert set(corners) == {"slow", "fast"}
    assert min(corners["slow"]["setup"]) == (0.46, "prdata[2]")
    assert flow.worst(corners, "setup") == (0.46, "prdata[2]", "slow")
    assert flow.worst(corners, "hold") == (0.089, "g_lane[0].u_lane.u_lms.u_tap.hcnt[0]$_DFFE_PN0P_/D", "fast")
    assert corners["slow"]["power_w"] == pytest.approx(3.4892e-02)
    assert corners["fast"]["power_w"] == pytest.approx(5.3689e-02)


def test_worst_corner_in_either_order():
    slow, fast = sections(CORNERS)
    for text in (slow + fast, fast + slow):
        corners = flow.read_corners(text)
        assert flow.worst(corners, "setup")[:2] == (0.46, "prdata[2]")
        assert flow.worst(corners, "hold")[0] == 0.089


def test_worst_group_in_either_order():
    slow, fast = sections(CORNERS)
    head, *groups = slow.split("max_delay/setup group ")
    groups = ["max_delay/setup group " + group for group in groups]
    clk = next(group for group in groups if group.startswith("max_delay/setup group clk"))
    others = [group for group in groups if group is not clk]
    for order in ([clk] + others, others + [clk]):
        corners = flow.read_corners(head + "".join(order) + fast)
        assert min(corners["slow"]["setup"])[0] == 0.46


def test_violated_slack_is_read_negative():
    text = CORNERS.replace("7.900    7.440    0.460 (MET)", "7.900    8.440   -0.540 (VIOLATED)")
    assert flow.worst(flow.read_corners(text), "setup") == (-0.54, "prdata[2]", "slow")


def test_missing_corner_fails():
    slow, fast = sections(CORNERS)
    with pytest.raises(flow.BenchError, match="no corner fast"):
        flow.read_corners(slow)
    with pytest.raises(flow.BenchError, match="no corner"):
        flow.read_corners("")


def test_garbled_report_fails():
    for old, new in (("0.460 (MET)", "0.46O (MET)"),
                     ("0.460 (MET)", "-0.460 (MET)"),
                     ("max_delay/setup group clk", "max_delay/setup grp clk"),
                     ("Total                4.0421e-02", "Total                4.04")):
        assert old in CORNERS
        with pytest.raises(flow.BenchError):
            flow.read_corners(CORNERS.replace(old, new, 1))
    with pytest.raises(flow.BenchError):
        flow.read_corners(CORNERS[:len(CORNERS) // 2])


# ---- DRC and size ----------------------------------------------------------------------------
def test_drc_known_answer():
    rules = flow.read_drc(CASES / "flow_drc.lyrdb")
    assert {rule: len(places) for rule, places in rules.items()} == {"M2.j/k": 1, "M3.j/k": 1}
    assert rules["M2.j/k"] == ["polygon: (0,0;0,777.575;777.575,777.575;777.575,0)"]


def test_drc_garbled_or_missing_fails(tmp_path):
    text = (CASES / "flow_drc.lyrdb").read_text()
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(flow.BenchError):
        flow.read_drc(cut)
    with pytest.raises(flow.BenchError):
        flow.read_drc(tmp_path / "none.lyrdb")


def test_metrics_known_answer_and_missing_key(tmp_path):
    assert flow.read_metrics(CASES / "flow_metrics.json") == (24587, 340289.0)
    text = (CASES / "flow_metrics.json").read_text()
    short = tmp_path / "short.json"
    short.write_text(text.replace("finish__design__instance__area__stdcell", "finish__design__area"))
    with pytest.raises(flow.BenchError, match="no cell count or cell area"):
        flow.read_metrics(short)


def test_synth_known_answer():
    cells, flops, types = flow.read_synth((CASES / "flow_synth_stat.txt").read_text())
    assert (cells, flops) == (59495, 8600)
    assert types["sg13g2_dfrbpq_1"] == 8600 and sum(types.values()) == 59495


def test_synth_garbled_or_missing_fails():
    text = (CASES / "flow_synth_stat.txt").read_text()
    for old, new in (("    59495 9.43E+05 cells", "    59495 9.43E+05 cels"),
                     ("     8600 4.21E+05   sg13g2_dfrbpq_1", "     8601 4.21E+05   sg13g2_dfrbpq_1")):
        assert old in text
        with pytest.raises(flow.BenchError):
            flow.read_synth(text.replace(old, new))
    with pytest.raises(flow.BenchError, match="no cell total"):
        flow.read_synth("")


# ---- a failed or endless step --------------------------------------------------------------
def fake_flow(tmp_path, monkeypatch, body):
    script = tmp_path / "flow" / "run.sh"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "OUT", tmp_path)


def test_failed_step_fails(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "echo routing; exit 2")
    with pytest.raises(flow.BenchError, match="exit code 2"):
        flow.run_step("logic", "route", {}, flow.time.monotonic() + 30)


def test_step_past_its_time_fails(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "sleep 30")
    with pytest.raises(flow.BenchError, match="still running"):
        flow.run_step("logic", "route", {}, flow.time.monotonic() + 1)
