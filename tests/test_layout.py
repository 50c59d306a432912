# ============================================================================
# test_layout -- extracted netlist: fingers, resistors, capacitors, signal wiring
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_extracted as mx  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_small.spice"


def merged():
    lines = CASE.read_text().splitlines(keepends=True)
    sub = next(line for line in lines if line.lower().startswith(".subckt"))
    return mx.lump(mx.merge(mx.join_segments(lines, set(sub.split()[2:]))))


def devices(lines):
    return [line.split() for line in lines if line.split() and line.split()[0][0] in "Xx"]


def caps(lines):
    return [line.split() for line in lines if line.split() and line.split()[0][0] == "C"]


# ---- fingers: one device with m, the junctions' totals kept ------------------------------

def test_fingers_merge_with_their_junctions():
    mos = [d for d in devices(merged()) if d[5] == "sg13_lv_nmos"]
    assert len(mos) == 1
    kv = dict(t.split("=") for t in mos[0][6:])
    assert kv["m"] == "2" and kv["w"] == "1u"
    assert float(kv["ad"]) + float(kv["as"]) == pytest.approx(0.5e-12)     # mean of 0.2/0.3 each side
    assert float(kv["ad"]) == pytest.approx(float(kv["as"]))


# ---- folded resistors: one of the summed length, ports kept --------------------------------

def test_segments_join_but_not_through_a_port():
    res = sorted((d for d in devices(merged()) if d[4] == "rppd"), key=lambda d: d[0])
    lengths = {frozenset(d[1:3]): d[5] for d in res}
    assert lengths[frozenset(("a", "b"))] == "l=30u"                        # three segments
    assert frozenset(("b", "c")) in lengths and frozenset(("c", "s")) in lengths   # b, c are ports


# ---- capacitors: totals kept, nothing left on a joint, small and quiet couplings grounded --

def test_capacitance_is_kept_and_lands_on_live_nets():
    before = sum(mx.value(c[3]) for c in caps(CASE.read_text().splitlines()))
    after = caps(merged())
    # a grounded coupling between two live nets counts at both its ends (Cw2, 0.5 fF)
    assert sum(mx.value(c[3]) for c in after) == pytest.approx(before + 0.5e-15)
    nets = {n for c in after for n in c[1:3]}
    assert not nets & {"j1", "j2"}
    coupling = [c for c in after if "vss" not in c[1:3]]
    assert {frozenset(c[1:3]) for c in coupling} == {frozenset(("a", "g")), frozenset(("b", "g")),
                                                      frozenset(("f", "g"))}


def test_a_netlist_without_the_cell_is_refused(tmp_path):
    bad = tmp_path / "x.spice"
    bad.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(SystemExit):
        sys.argv = ["merge_extracted", str(bad), str(tmp_path / "y.spice")]
        mx.main()


# ---- the signal nets' wiring bench (benches/fe_wire.py) ------------------------------------

sys.path.insert(0, str(ROOT / "benches"))
import fe_wire  # noqa: E402

WIRE_CASE = ROOT / "tests" / "cases" / "fe_wire_small.spice"


def test_wiring_sums_ground_and_coupling_of_the_cell_alone():
    ff = {n: c * 1e15 for n, c in fe_wire.wiring(WIRE_CASE).items()}
    assert ff["ctp"] == pytest.approx(12.0)                  # 10 to vss, 2 to ctn; not the 100 outside
    assert ff["ctn"] == pytest.approx(13.0)
    assert ff["sume_p"] == pytest.approx(6.5)
    assert ff["xrn"] == pytest.approx(4.0)
    assert ff["sumo_n"] == pytest.approx(8.5)                # continuation line


def test_wiring_prints_the_worst(capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["fe_wire", str(WIRE_CASE)])
    assert fe_wire.main() == 0
    out = capsys.readouterr().out
    assert "wire_ctn_ff = 13.00" in out
    assert "signal_wire_ff = 13.00" in out.splitlines()


def test_level_shift_nodes_are_summed_like_the_signal_nets():
    ff = {n: c * 1e15 for n, c in fe_wire.wiring(WIRE_CASE, fe_wire.LEVEL_SHIFT).items()}
    assert len(ff) == 18
    assert ff["xxsl_gp"] == pytest.approx(4.0)               # 1 to vss, 3 to xxsl_gn
    assert ff["xctle_mn"] == pytest.approx(21.0)
    assert ff["xctle_xn"] == pytest.approx(3.5)              # padr on it
    assert ff["xxsl_mn"] == pytest.approx(5.0)


def test_level_shift_figures(capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["fe_wire", str(WIRE_CASE)])
    assert fe_wire.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "wire_xxsr_xn_ff = 31.00" in lines
    assert "level_shift_wire_ff = 21.00" in lines            # gp gn mp mn only; xxsr_xn is not one
    assert "level_shift_input_wire_ff = 31.00" in lines
    assert "couple_xxsl_gp_gn_ff = 3.00" in lines
    assert "couple_xctle_gp_gn_ff = 0.00" in lines
    assert "neighbour_couple_ff = 2.50" in lines             # xxsl_mn on vmid is not counted


def test_a_missing_level_shift_net_is_an_error(tmp_path, capsys, monkeypatch):
    bad = tmp_path / "x.spice"
    bad.write_text(WIRE_CASE.read_text().replace("xxsr_gn vss 1f\n", "xxsr_gp vss 1f\n"))
    with pytest.raises(ValueError, match="xxsr_gn"):
        fe_wire.wiring(bad, fe_wire.LEVEL_SHIFT)
    monkeypatch.setattr(sys, "argv", ["fe_wire", str(bad)])
    assert fe_wire.main() == 1
    assert "level_shift_wire_ff" not in capsys.readouterr().out


def test_a_missing_net_is_an_error_not_zero(tmp_path, capsys, monkeypatch):
    bad = tmp_path / "x.spice"
    bad.write_text(WIRE_CASE.read_text().replace("Cg2 xlp vss 3f\n", ""))
    with pytest.raises(ValueError, match="xlp"):
        fe_wire.wiring(bad)
    monkeypatch.setattr(sys, "argv", ["fe_wire", str(bad)])
    assert fe_wire.main() == 1
    assert "signal_wire_ff" not in capsys.readouterr().out


def test_a_netlist_without_the_front_end_is_an_error(tmp_path):
    bad = tmp_path / "y.spice"
    bad.write_text(".subckt other ctp vss\nC1 ctp vss 1f\n.ends other\n")
    with pytest.raises(ValueError, match="rx_frontend"):
        fe_wire.wiring(bad)
