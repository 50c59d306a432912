"""Shared parts of the lane benches (lane.py, xtalk.py): PRBS7, the bench deck of the
transistor lane on a five-conductor channel, running ngspice, and reading its output.

Every deck includes the sign-off tool's $SIGNOFF_HEADER (models, corner, temperature,
.param vdd) and $SIGNOFF_NETLIST (the listed cells), then the wiring levels under lane/
and the channel. The TX clock, data and neighbour bits reach the cells through bench_src
(lane/bench_src.sp) on the bench's supply. Nothing here chooses a figure: the benches do.
"""
import os
import re
import resource
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12            # one bit at 1.6 Gb/s
TCK = 2 * UI            # the half-rate clock's period
PAD_C = "150f"          # pad and ESD capacitance at each end of each conductor
CLK_FANOUT_C = "100f"   # the seven other lanes' delay-line inputs and the clock spine
# With the clock pad at DC, clk_rx's operating point sits on its balance point (no
# solution at slow_cold): its cross-coupled output pair starts latched, released at t = 0
# (cells/clk_rx.sp, node a). Switched-off delay-line units float at DC: rshunt gives them a
# path (cells/dly_line.sp).
CLOCK_START = [".ic v(xcrx.xcrx.a)=0", ".options rshunt=1e12"]
# Every PWL leads by bench_src's delay at tt (79-81 ps into a tx_mux2 clock pin or tx_drv's
# input, 75 ps into a data pin), so the edges at the cells keep the timing of the ideal
# sources before them: the TX clock at t0, the neighbours' bits 60 ps after its edges.
SRC_DELAY = 80e-12
CONDUCTOR = {"far_left": 1, "near_left": 2, "near_right": 4, "far_right": 5}


class BenchError(Exception):
    """A simulation or a measure failed: the bench exits non-zero."""


def env():
    """The sign-off tool's settings for this run. Missing ones are an error, not a default."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise BenchError("run through the sign-off tool (signoff sim signoff/dubxcan.toml BENCH "
                         "--corner tt); unset: " + " ".join(missing))
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"])}


def mode_boost(mode):
    """The boost code of a mode ('long' or 'short'), from the logic's package
    (rtl/dubxcan_pkg.sv): one code per mode at every corner (design review N4)."""
    text = (ROOT / "rtl/dubxcan_pkg.sv").read_text()
    match = re.search(r"BOOST_%s\s*=\s*3'd(\d)\s*;" % mode.upper(), text)
    if not match:
        raise BenchError(f"rtl/dubxcan_pkg.sv: no BOOST_{mode.upper()} line")
    return int(match[1])


def read_seeds(path=ROOT / "tests/cases/prbs_seeds.txt"):
    seeds = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\d+)", line)
        if not match or not 0 < int(match[2]) < 128:
            raise BenchError(f"{path}: cannot read seed line '{line}'")
        seeds[match[1]] = int(match[2])
    for name in ("victim", "near_left", "near_right", "far_left", "far_right"):
        if name not in seeds:
            raise BenchError(f"{path}: no seed '{name}'")
    return seeds


def prbs7(state, n):
    """n bits of PRBS7 (x^7 + x^6 + 1) from a 7-bit start state; the output is the MSB."""
    out = []
    for _ in range(n):
        out.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return out


def pwl(bits, t0, period, high, edge=30e-12, delay=30e-12):
    """A PWL source value for a bit stream: bit k holds from t0 + k*period + delay."""
    points = [(0.0, high * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t0 + k * period + delay
            points += [(t, high * bits[k - 1]), (t + edge, high * bits[k])]
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def clock_pwl(t0, period, n, high, edge=20e-12, invert=False):
    """A square wave rising at t0 + k*period (falling there when inverted)."""
    lo, hi = (high, 0.0) if invert else (0.0, high)
    points = [(0.0, lo)]
    for k in range(n):
        t = t0 + k * period
        points += [(t, lo), (t + edge, hi), (t + period / 2, hi), (t + period / 2 + edge, lo)]
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def sourced(name, node, value):
    """A PWL source (value) into node through bench_src on vbench: the deck's lines."""
    return [f"v{name} p_{node} 0 {value}", f"xb{name} p_{node} {node} vbench 0 bench_src"]


def tx_clock(e, n_ck, t0, lanes):
    """The TX half-rate clock pair from one PWL pair, a bench_src pair for each tx_mux2:
    lanes {tag: (ck node, ckb node)}. Each mux has its own pair, so its clock edges are
    the same in the lane, front-end and clock decks, and the model's clock path (measured
    on the clock deck) holds in the lane deck."""
    vdd = e["vdd"]
    lines = [f"vtck p_tck 0 {clock_pwl(t0 - SRC_DELAY, TCK, n_ck, vdd)}",
             f"vtckb p_tckb 0 {clock_pwl(t0 - SRC_DELAY, TCK, n_ck, vdd, invert=True)}"]
    for tag, (ck, ckb) in lanes.items():
        lines += [f"xb{tag}ck p_tck {ck} vbench 0 bench_src", f"xb{tag}ckb p_tckb {ckb} vbench 0 bench_src"]
    return lines


def tx_data(e, d_e, d_o, neighbours, t0):
    """The victim's even and odd streams and the four neighbours' bits (tx_drv copies on
    conductors 1, 2, 4, 5), each through bench_src."""
    vdd = e["vdd"]
    lines = (sourced("de", "d_e", pwl(d_e, t0 - SRC_DELAY, TCK, vdd))
             + sourced("do", "d_o", pwl(d_o, t0 - SRC_DELAY, TCK, vdd)))
    for name, index in CONDUCTOR.items():
        bits = pwl(neighbours[name], t0 - SRC_DELAY, UI, vdd, delay=60e-12)
        lines += sourced(f"a{index}", f"a{index}", bits) + [f"xdrv{index} a{index} tp{index} vbench 0 tx_drv"]
    return lines


def split_pairs(stream):
    """The even and odd streams that put `stream` on the line in order. tx_mux2 sends the
    odd bit of each launched pair first (cells/tx_mux2.sp): line order o(k), e(k)."""
    return stream[1::2], stream[0::2]


def bits_of(code, width):
    if not 0 <= code < (1 << width):
        raise BenchError(f"code {code} out of range for {width} bits")
    return [(code >> k) & 1 for k in reversed(range(width))]  # MSB first


# The lane_rx code ports, in order, with their widths (lane/lane.sp).
CODE_PORTS = [("b", 3), ("cal", 1), ("w", 6), ("h", 6), ("hs", 1), ("c", 7),
              ("de", 6), ("ee", 6), ("do", 6), ("eo", 6), ("l", 8), ("lse", 1), ("lso", 1)]


def code_nets(codes):
    """Net names and source lines for lane_rx's code inputs. codes: {port: integer}."""
    nets, lines = [], []
    for name, width in CODE_PORTS:
        if name not in codes:
            raise BenchError(f"no code given for '{name}'")
        for k, bit in zip(reversed(range(width)), bits_of(codes[name], width)):
            net = f"k_{name}{k}" if width > 1 else f"k_{name}"
            nets.append(net)
            lines.append(f"v{net} {net} 0 {'{vdd}' if bit else '0'}")
    return nets, lines


def signed6(value):
    """A signed trim (-32..31) as the 6-bit two's-complement code on the thr_dac pins."""
    if not -32 <= value <= 31:
        raise BenchError(f"trim {value} out of range")
    return value & 0x3F


def lane_deck(e, codes, n_bits, t0=1e-9, victim=None, neighbours=None, channel="chan_long", tx_drop=0.0,
              tstep="5p", title="dubxcan lane bench", rst_until=6e-9, raw="lane.raw"):
    """The deck of the whole lane: victim TX, four bench drivers, five-conductor channel,
    clock lane, victim RX. victim / neighbours: bit lists at 1.6 Gb/s (None: from the seeds)."""
    vdd = e["vdd"]
    seeds = read_seeds()
    if victim is None:
        victim = prbs7(seeds["victim"], n_bits)
    if neighbours is None:
        neighbours = {name: prbs7(seeds[name], n_bits)
                      for name in ("far_left", "near_left", "near_right", "far_right")}
    d_e, d_o = split_pairs(victim)
    n_ck = len(d_e) + 2
    nets, code_lines = code_nets(codes)
    lines = [f"* {title}, corner {e['corner']}",
             f".include {e['header']}",
             f".include {e['netlist']}",
             frontend_include(e),
             f".include {ROOT}/lane/rx_half.sp",
             f".include {ROOT}/lane/lane.sp",
             f".include {ROOT}/lane/clock_lane.sp",
             f".include {ROOT}/lane/bench_src.sp",
             f".include {ROOT}/channel/{channel}.sp",
             "* supplies: TX die, RX die, and the bench's sources and other lanes (not counted in energy)",
             f"vtx vtx 0 {{vdd - {tx_drop:.4f}}}", "vrx vrx 0 {vdd}", "vbench vbench 0 {vdd}",
             "* TX half-rate clock, one source pair for each tx_mux2"]
    lines += tx_clock(e, n_ck, t0, {"t": ("tck", "tckb"), "c": ("cck", "cckb")})
    lines.append("* victim streams, and bench drivers with independent PRBS7")
    lines += tx_data(e, d_e, d_o, neighbours, t0)
    lines.append("xtx d_e d_o tck tckb tp3 vtx 0 lane_tx")
    for index in range(1, 6):
        lines.append(f"ctp{index} tp{index} 0 {PAD_C}")
        lines.append(f"crp{index} rp{index} 0 {PAD_C}")
    lines.append(f"xch tp1 tp2 tp3 tp4 tp5 rp1 rp2 rp3 rp4 rp5 0 {channel}")
    for index in (1, 2, 4, 5):
        lines.append(f"xterm{index} rp{index} vmid{index} vbench 0 rx_term")
    lines += ["* the forwarded clock lane",
              "xctx cck cckb cpt vtx 0 clock_tx",
              f"ccpt cpt 0 {PAD_C}", f"ccpr cpr 0 {PAD_C}",
              f"xchc cpt cpr 0 {channel}_clk",
              "xcrx cpr clk vrx 0 clock_rx",
              f"cclk clk 0 {CLK_FANOUT_C}"] + CLOCK_START + [
              f"vrst rst 0 pwl(0 {vdd} {rst_until:.4e} {vdd} {rst_until + 50e-12:.4e} 0)",
              "* register codes"] + code_lines
    outs = "qe3 qe2 qe1 qe0 qee qo3 qo2 qo1 qo0 qoe ck200"
    lines.append("xrx rp3 rp2 rp4 clk rst " + " ".join(nets) + f" {outs} vrx 0 lane_rx")
    return "\n".join(lines) + "\n"


# what the lane bench saves: node voltages, and the supply ammeters of each block
LANE_NODES = ["xrx.sume_p", "xrx.sume_n", "xrx.sumo_p", "xrx.sumo_n", "xrx.ck", "xrx.ckb",
              "xrx.d_e", "xrx.d_o", "qe3", "qe2", "qe1", "qe0", "qee", "qo3", "qo2", "qo1", "qo0",
              "qoe", "ck200", "rp3", "clk"]
# victim lane blocks (mux to deserialiser, delay line and buffers)
LANE_AMMETERS = ["xtx.vi_mux", "xtx.vi_drv", "xrx.vi_bias", "xrx.xck.vi_dly", "xrx.xck.vi_buf",
                 "xrx.xck.vi_div",
                 "xrx.vi_term", "xrx.vi_ctle", "xrx.vi_xts", "xrx.vi_sume",
                 "xrx.vi_sumo", "xrx.vi_dac", "xrx.xhe.vi_slc", "xrx.xhe.vi_des",
                 "xrx.xho.vi_slc", "xrx.xho.vi_des"]
# the clock lane's driver, termination and receiver, shared by eight lanes
CLOCK_AMMETERS = ["xctx.vi_mux", "xctx.vi_drv", "xcrx.vi_term", "xcrx.vi_crx"]


def control(tstop, tstep, nodes, ammeters, raw):
    saves = " ".join(f"v({n})" for n in nodes) + " " + " ".join(f"i(v.{a})" for a in ammeters)
    return "\n".join([
        f".save {saves}",
        ".control",
        "set num_threads=1",
        f"tran {tstep} {tstop:.4e}",
        "set filetype=binary",
        f"write {raw}",
        "quit",
        ".endc",
        ".end"]) + "\n"


def run_ngspice(deck_text, folder, name):
    """Run one deck in folder; returns (log text, CPU seconds). A failure raises BenchError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                        r"interrupted due to error|Unable to find definition|unknown subckt|"
                        r"Too (few|many) parameters", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck}: " + "; ".join(bad[:3] or [f"exit {done.returncode}"]))
    return log, cpu


def read_raw(path):
    """An ngspice binary raw file: {vector name (lower case): numpy array}."""
    data = Path(path).read_bytes()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:head_end].decode("latin-1").splitlines()
    n_vars = n_points = None
    names = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            n_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            n_points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for entry in head[i + 1:i + 1 + n_vars]:
                names.append(entry.split()[1].lower())
    if not n_vars or not n_points or len(names) != n_vars:
        raise BenchError(f"cannot read the header of {path}")
    values = np.frombuffer(data[head_end:head_end + 8 * n_vars * n_points], dtype="<f8")
    if values.size != n_vars * n_points:
        raise BenchError(f"{path} is cut short")
    values = values.reshape(n_points, n_vars)
    return {name: values[:, k] for k, name in enumerate(names)}


def vec(raw, name):
    """A saved vector by its deck name: v(node) or i(v.source)."""
    for key in (name.lower(), name.lower().replace("v(", "").rstrip(")"),
                name.lower().replace("i(", "").rstrip(")") + "#branch"):
        if key in raw:
            return raw[key]
    raise BenchError(f"vector {name} is not in the simulation's output (have: {', '.join(list(raw)[:8])} ...)")


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation)."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def sample(t, v, times):
    return np.interp(times, t, v)


def align(received, reference):
    """Best alignment of a received bit list against a periodic reference (PRBS7 period 127):
    returns (errors, offset) for received[n] == reference[(n + offset) % 127]."""
    period = 127
    ref = np.array(reference[:period])
    rec = np.array(received, dtype=int)
    best = None
    for offset in range(period):
        expect = ref[(np.arange(len(rec)) + offset) % period]
        errors = int(np.sum(expect != rec))
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best


def say(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def note(text):
    """A comment line: no 'name = number' in it, so the tool reads no figure from it."""
    print("# " + text.replace("=", ":"), flush=True)


def fail(text):
    print("lane bench error: " + text.replace("=", ":"), file=sys.stderr, flush=True)
    sys.exit(1)


def frontend_include(e):
    """The front end's level: lane/rx_frontend.sp over the schematic cells, unless the
    sign-off netlist already holds rx_frontend (drawn: its extracted netlist)."""
    if netlist_frontend(e):
        return "* rx_frontend: from the sign-off netlist"
    return f".include {ROOT}/lane/rx_frontend.sp"


def netlist_frontend(e):
    text = Path(e["netlist"]).read_text().lower()
    return re.search(r"^\s*\.subckt\s+rx_frontend\b", text, re.M) is not None


def extracted_frontend(e):
    # the schematic's rx_frontend holds the ctle as an instance; the extraction is flat
    text = Path(e["netlist"]).read_text().lower()
    return netlist_frontend(e) and re.search(r"^\s*xctle\s", text, re.M) is None


def frontend_deck(e, codes, victim, neighbours, dfe, n_ck, t0=1e-9, channel="chan_long",
                  title="dubxcan front-end search", victim_settled=False):
    """TX, channel and the victim's front end (rx_frontend with bias_gen), no slicers or
    clock path. victim, neighbours[name]: bit lists at 1.6 Gb/s; dfe: {'o': PWL, 'e': PWL}
    for the odd and even decisions that drive the even and odd taps (their complements
    are made here). victim_settled: tx_mux2's latches start holding the victim's first
    two bits, so that its pad is still from time zero (a mux that has run before)."""
    vdd = e["vdd"]
    d_e, d_o = split_pairs(victim)
    fe = dict(codes)
    lines = [f"* {title}, corner {e['corner']}",
             f".include {e['header']}",
             f".include {e['netlist']}",
             frontend_include(e),
             f".include {ROOT}/lane/lane.sp",
             f".include {ROOT}/lane/bench_src.sp",
             f".include {ROOT}/channel/{channel}.sp",
             "vtx vtx 0 {vdd}", "vrx vrx 0 {vdd}", "vbench vbench 0 {vdd}"]
    lines += tx_clock(e, n_ck, t0, {"t": ("tck", "tckb")}) + tx_data(e, d_e, d_o, neighbours, t0)
    lines.append("xtx d_e d_o tck tckb tp3 vtx 0 lane_tx")
    for index in range(1, 6):
        lines += [f"ctp{index} tp{index} 0 {PAD_C}", f"crp{index} rp{index} 0 {PAD_C}"]
    lines.append(f"xch tp1 tp2 tp3 tp4 tp5 rp1 rp2 rp3 rp4 rp5 0 {channel}")
    for index in (1, 2, 4, 5):
        lines.append(f"xterm{index} rp{index} vmid{index} vbench 0 rx_term")
    lines += [f"vdfo dfo 0 {dfe['o']}", f"bdfob dfob 0 v={{vdd}}-v(dfo)",
              f"vdfe dfe 0 {dfe['e']}", f"bdfeb dfeb 0 v={{vdd}}-v(dfe)",
              # the slicers' input load on each summer output (two slicers)
              "csep sume_p 0 20f", "csen sume_n 0 20f", "csop sumo_p 0 20f", "cson sumo_n 0 20f"]
    nets = []
    for name, width in [("b", 3), ("cal", 1), ("w", 6), ("h", 6), ("hs", 1)]:
        for k, bit in zip(reversed(range(width)), bits_of(fe[name], width)):
            net = f"k_{name}{k}" if width > 1 else f"k_{name}"
            nets.append(net)
            lines.append(f"v{net} {net} 0 {'{vdd}' if bit else '0'}")
    lines.append("xbias ibn vrx 0 bias_gen")
    lines.append("xfe rp3 rp2 rp4 dfe dfeb dfo dfob sume_p sume_n sumo_p sumo_n vmid "
                 + " ".join(nets) + " ibn vrx vrx vrx vrx vrx vrx 0 rx_frontend")
    if victim_settled:
        # e1, e2 hold d_e and o1 holds d_o; x* are their complements (cells/tx_mux2.sp)
        level = {0: 0.0, 1: vdd}
        held = {"e1": d_e[0], "e2": d_e[0], "o1": d_o[0]}
        lines.append(".ic " + " ".join(f"v(xtx.xmux.{node})={level[bit]:.4g} "
                                       f"v(xtx.xmux.x{node})={level[1 - bit]:.4g}"
                                       for node, bit in held.items()))
    return "\n".join(lines) + "\n"


def clock_deck(e, codes, n_ck, t0=1e-9, channel="chan_long", title="dubxcan clock-path search"):
    """The forwarded clock from the TX clock to the lane's ck and ckb: clock lane, the
    lane's rx_clock, and as its load the two rx_half (four slicers with their DACs, two
    deserialisers) with their summer inputs held at the summers' common mode. The front end
    is left out: it does not load the clock. codes: lane_rx codes."""
    vdd = e["vdd"]
    nets, code_lines = code_nets(codes)
    c = [f"k_c{k}" for k in range(6, -1, -1)]
    half = lambda tag: ([f"k_d{tag}{k}" for k in range(5, -1, -1)] + [f"k_e{tag}{k}" for k in range(5, -1, -1)]
                        + [f"k_l{k}" for k in range(7, -1, -1)] + [f"k_ls{tag}"])
    lines = [f"* {title}, corner {e['corner']}",
             f".include {e['header']}",
             f".include {e['netlist']}",
             f".include {ROOT}/lane/rx_half.sp",
             f".include {ROOT}/lane/lane.sp",
             f".include {ROOT}/lane/clock_lane.sp",
             f".include {ROOT}/lane/bench_src.sp",
             f".include {ROOT}/channel/{channel}.sp",
             "vtx vtx 0 {vdd}", "vrx vrx 0 {vdd}", "vbench vbench 0 {vdd}"]
    lines += tx_clock(e, n_ck, t0, {"c": ("cck", "cckb")}) + [
             "xctx cck cckb cpt vtx 0 clock_tx",
             f"ccpt cpt 0 {PAD_C}", f"ccpr cpr 0 {PAD_C}",
             f"xchc cpt cpr 0 {channel}_clk",
             "xcrx cpr clk vrx 0 clock_rx",
             f"cclk clk 0 {CLK_FANOUT_C}"] + CLOCK_START + [
             "vsum sum 0 0.75",
             f"vrst rst 0 pwl(0 {vdd} 6e-9 {vdd} 6.05e-9 0)"] + code_lines
    lines.append("xrx clk rst " + " ".join(c) + " ck ckb ck400 ck200 ck100 vrx 0 rx_clock")
    lines.append("xhe sum sum ck ck400 ck200 " + " ".join(half("e")) + " de deb ee qe3 qe2 qe1 qe0 qee vrx 0 rx_half")
    lines.append("xho sum sum ckb ck400 ck200 " + " ".join(half("o")) + " do dob eo qo3 qo2 qo1 qo0 qoe vrx 0 rx_half")
    return "\n".join(lines) + "\n"
