"""Unit tests of the lane benches' own code (PRBS, alignment, codes, raw reader). The
sign-off tool's checks are not tested here."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lanelib  # noqa: E402


def test_prbs7_has_period_127_and_64_ones():
    bits = lanelib.prbs7(1, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    one = bits[:127]
    assert all(one[k:] + one[:k] != one for k in range(1, 127))  # no shorter period


def test_seeds_are_distinct_shifts_of_one_sequence():
    seeds = lanelib.read_seeds()
    ref = lanelib.prbs7(seeds["victim"], 127)
    shifts = set()
    for name, seed in seeds.items():
        seq = lanelib.prbs7(seed, 127)
        shift = [k for k in range(127) if ref[k:] + ref[:k] == seq]
        assert len(shift) == 1, name
        shifts.add(shift[0])
    assert len(shifts) == 5


def test_bad_seed_file_is_refused(tmp_path):
    bad = tmp_path / "seeds.txt"
    bad.write_text("victim = 0\n")
    with pytest.raises(lanelib.BenchError):
        lanelib.read_seeds(bad)
    bad.write_text("victim = 5\nnear_left = 7\n")
    with pytest.raises(lanelib.BenchError, match="no seed"):
        lanelib.read_seeds(bad)


def test_align_finds_offset_and_counts_errors():
    ref = lanelib.prbs7(127, 127)
    received = [ref[(n + 40) % 127] for n in range(300)]
    assert lanelib.align(received, ref) == (0, 40)
    received[10] ^= 1
    received[200] ^= 1
    assert lanelib.align(received, ref) == (2, 40)


def test_codes_become_msb_first_sources():
    codes = dict(b=5, cal=0, w=63, h=1, hs=1, c=64, de=lanelib.signed6(-1), ee=0, do=0, eo=0, l=255,
                 lse=1, lso=0)
    nets, lines = lanelib.code_nets(codes)
    assert nets[:3] == ["k_b2", "k_b1", "k_b0"]
    assert lines[0].endswith("{vdd}") and lines[1].endswith(" 0") and lines[2].endswith("{vdd}")
    assert len(nets) == 3 + 1 + 6 + 6 + 1 + 7 + 24 + 8 + 2
    assert nets[16] == "k_hs" and lines[16].endswith("{vdd}")
    with pytest.raises(lanelib.BenchError):
        lanelib.code_nets(dict(codes, w=64))
    with pytest.raises(lanelib.BenchError):
        lanelib.code_nets({k: v for k, v in codes.items() if k != "h"})


def test_signed_trim_range():
    assert lanelib.signed6(-32) == 32 and lanelib.signed6(31) == 31 and lanelib.signed6(-1) == 63
    with pytest.raises(lanelib.BenchError):
        lanelib.signed6(32)


def test_crossings_interpolate():
    t = np.linspace(0, 1, 11)
    v = np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0], dtype=float)
    assert np.allclose(lanelib.crossings(t, v, 0.5), [0.15, 0.55])
    assert np.allclose(lanelib.crossings(t, v, 0.5, rising=False), [0.35, 0.85])


def test_env_without_the_tool_is_an_error(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lanelib.BenchError, match="unset"):
        lanelib.env()


def test_raw_reader_refuses_a_cut_file(tmp_path):
    head = ("Title: t\nPlotname: Transient\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n").encode()
    good = np.arange(6, dtype="<f8").tobytes()
    (tmp_path / "ok.raw").write_bytes(head + good)
    raw = lanelib.read_raw(tmp_path / "ok.raw")
    assert list(raw["v(a)"]) == [1.0, 3.0, 5.0]
    (tmp_path / "cut.raw").write_bytes(head + good[:-8])
    with pytest.raises(lanelib.BenchError, match="cut short"):
        lanelib.read_raw(tmp_path / "cut.raw")


def test_split_pairs_puts_the_stream_on_the_line_in_order():
    stream = lanelib.prbs7(127, 20)
    d_e, d_o = lanelib.split_pairs(stream)
    line = []
    for k in range(10):          # tx_mux2: the odd bit of a launched pair leaves first
        line += [d_o[k], d_e[k]]
    assert line == stream


def test_bench_seeds_are_the_logic_lanes_1_to_5():
    pkg = (lanelib.ROOT / "rtl/dubxcan_pkg.sv").read_text()
    seed0 = int(re.search(r"PRBS_SEED0 = 7'h([0-9A-Fa-f]+);", pkg)[1], 16)
    step = int(re.search(r"PRBS_STEP  = (\d+);", pkg)[1])
    ref = lanelib.prbs7(seed0, 127 * 2)
    seeds = lanelib.read_seeds()
    for name, lane in (("far_left", 1), ("near_left", 2), ("victim", 3), ("near_right", 4), ("far_right", 5)):
        k = step * lane % 127
        assert lanelib.prbs7(seeds[name], 127) == ref[k:k + 127], name


def test_mode_boost_reads_the_package():
    assert 0 <= lanelib.mode_boost("long") <= 7 and 0 <= lanelib.mode_boost("short") <= 7
    with pytest.raises(lanelib.BenchError):
        lanelib.mode_boost("nokit")


def test_tx_inputs_are_driven_through_bench_src(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt tx_mux2 d_e d_o ck ckb y vdd vss\n.ends\n")
    e = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "corner": "tt", "vdd": 1.2}
    codes = dict(b=5, cal=0, w=0, h=0, hs=0, c=0, de=0, ee=0, do=0, eo=0, l=0, lse=0, lso=0)
    bits = lanelib.prbs7(127, 16)
    quiet = {name: bits for name in lanelib.CONDUCTOR}
    decks = {"lane": lanelib.lane_deck(e, codes, 16),
             "frontend": lanelib.frontend_deck(e, codes, bits, quiet, {"o": "dc 0", "e": "dc 0"}, 10),
             "clock": lanelib.clock_deck(e, codes, 10)}
    inputs = {"lane": ["tck", "tckb", "cck", "cckb", "d_e", "d_o", "a1", "a2", "a4", "a5"],
              "clock": ["cck", "cckb"]}
    inputs["frontend"] = [n for n in inputs["lane"] if not n.startswith("cc")]
    for name, deck in decks.items():
        lines = deck.splitlines()
        for node in inputs[name]:
            assert not [l for l in lines if re.match(rf"[vb]\w* {node} ", l)], (name, node)
            assert [l for l in lines if re.fullmatch(rf"xb\w+ p_\w+ {node} vbench 0 bench_src", l)], (name, node)
        assert "vbench vbench 0 {vdd}" in lines
        # the clock's first edge leads t0 = 1 ns by the source's delay
        tck = next(l for l in lines if l.startswith("vtck "))
        assert f"{1e-9 - lanelib.SRC_DELAY:.4e} 0 " in tck
