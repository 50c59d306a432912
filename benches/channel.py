#!/usr/bin/env python3
"""Channel bench: checks channel/chan_long.sp and channel/chan_short.sp in ngspice.

Runs from the project root; writes only in $SIGNOFF_DIR (build/channel when unset).
For each channel (prefix long_ / short_), with 50 ohm at every port and no pads:
  s21_db           |S21| through (in3 -> out3) at 800 MHz
  fext1, fext2     |out3 from in2| and |out3 from in1|, over the through, at 800 MHz
  fext2_phase_deg  phase of the next-but-one ratio against the square of the adjacent one (R9)
  xt_1mhz          adjacent crosstalk ratio at 1 MHz (the coupling is zero at DC)
  pulse_err_pct    largest difference between the ngspice transient response to one
                   625 ps UI and the same pulse from an FFT of the ngspice S21, in % of
                   the pulse peak
and, as information: rdc_ohm_mm (dc resistance per mm from the op point), clk_s21_db
(the clock conductor's |S21| at 800 MHz), main_dc and h1_main (the FFT pulse's peak over
its dc level, first post-cursor over the peak).
Exits non-zero when ngspice fails or any figure can't be computed.

    SIGNOFF_DIR=build/channel python3 benches/channel.py
"""
import os
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
OUT = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "channel"))
LENGTH_MM = {"long": 20.0, "short": 3.0}
F_NYQ = 800e6
UI = 625e-12
TR = 20e-12                 # pulse edges, 0-100 %
T0 = 100e-12                # pulse start
DF = 20e6                   # AC grid: k * DF, k = 1..K
K = 2000                    # up to 40 GHz
T_STOP = 10e-9


def fail(msg):
    print(f"channel bench: {msg}", file=sys.stderr)
    sys.exit(1)


def copy_lines(tag, driven, name):
    """One copy of the channel: 50-ohm source on input `driven`, 50 ohm on every port."""
    lines = [f"v{tag} s{tag} 0 dc 1 ac 1 pulse(0 1 {T0:g} {TR:g} {TR:g} {UI - TR:g} 1)"]
    for k in range(1, 6):
        hi = f"s{tag}" if k == driven else "0"
        lines.append(f"r{tag}i{k} {hi} {tag}_i{k} 50")
        lines.append(f"r{tag}o{k} {tag}_o{k} 0 50")
    pins = " ".join(f"{tag}_i{k}" for k in range(1, 6)) + " " + " ".join(f"{tag}_o{k}" for k in range(1, 6))
    lines.append(f"x{tag} {pins} 0 chan_{name}")
    return lines


def ac_deck(name, sp):
    d = [f"chan_{name}: ac check, 50 ohm at every port, no pads",
         f".include {sp}"]
    d += copy_lines("t", 3, name)      # through
    d += copy_lines("a", 2, name)      # adjacent aggressor
    d += copy_lines("n", 1, name)      # next-but-one aggressor
    d += ["vc sc 0 dc 1 ac 1", "rci sc c_i 50", "rco c_o 0 50", f"xc c_i c_o 0 chan_{name}_clk"]
    d += [".control",
          "set num_threads=1",
          "set wr_singlescale",
          "op",
          f"wrdata {OUT}/{name}_op.txt v(t_o3) v(a_o3) v(n_o3) v(c_o)",
          "ac lin 2 1e6 2e6",
          f"wrdata {OUT}/{name}_ac1m.txt v(t_o3) v(a_o3) v(n_o3) v(c_o)",
          f"ac lin {K} {DF:g} {K * DF:g}",
          f"wrdata {OUT}/{name}_ac.txt v(t_o3) v(a_o3) v(n_o3) v(c_o)",
          ".endc", ".end", ""]
    return "\n".join(d)


def tran_deck(name, sp):
    d = [f"chan_{name}: pulse of one UI through conductor 3, 50 ohm at every port",
         f".include {sp}"]
    d += copy_lines("t", 3, name)
    d += [".control",
          "set num_threads=1",
          "set wr_singlescale",
          f"tran 1p {T_STOP:g} 0 1p",
          f"wrdata {OUT}/{name}_tran.txt v(t_o3)",
          "rusage totiter cputime",
          ".endc", ".end", ""]
    return "\n".join(d)


def run(deck, path):
    with open(path, "w") as fh:
        fh.write(deck)
    log = path[:-3] + ".log"
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", path], stdout=fh, stderr=subprocess.STDOUT, cwd=OUT)
    text = open(log).read()
    if p.returncode != 0 or "rror" in text.replace("ErrorLevel", ""):
        fail(f"ngspice failed on {path} (see {log})")
    return text


def read_complex(path, nvec):
    if not os.path.exists(path):
        fail(f"missing {path}")
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] != 1 + 2 * nvec:
        fail(f"unexpected columns in {path}")
    x = a[:, 0]
    v = a[:, 1::2] + 1j * a[:, 2::2]
    return x, v


def pulse_spectrum(f):
    """Spectrum of the trapezoid: 50 % width one UI, edges TR, starting at T0."""
    centre = T0 + TR + (UI - TR) / 2
    return UI * np.sinc(f * UI) * np.sinc(f * TR) * np.exp(-2j * np.pi * f * centre)


def check(name):
    sp = os.path.join(ROOT, "channel", f"chan_{name}.sp")
    if not os.path.exists(sp):
        fail(f"missing {sp}")
    run(ac_deck(name, sp), os.path.join(OUT, f"{name}_ac.sp"))
    log = run(tran_deck(name, sp), os.path.join(OUT, f"{name}_tran.sp"))

    op = np.loadtxt(os.path.join(OUT, f"{name}_op.txt"), ndmin=2)
    # op rows: one point; columns x, then one real column per vector
    if op.shape[0] != 1 or op.shape[1] < 5:
        fail(f"unexpected op data for {name}")
    dc_thr, dc_adj = op[0, 1], op[0, 2]
    f1m, v1m = read_complex(os.path.join(OUT, f"{name}_ac1m.txt"), 4)
    f, v = read_complex(os.path.join(OUT, f"{name}_ac.txt"), 4)
    if len(f) != K or abs(f[0] - DF) > 1 or abs(f[-1] - K * DF) > K:
        fail(f"unexpected ac grid for {name}")
    i8 = int(round(F_NYQ / DF)) - 1
    if abs(f[i8] - F_NYQ) > 1:
        fail("800 MHz not on the ac grid")
    thr, adj, nxt, clk = v[i8]
    r1, r2 = adj / thr, nxt / thr
    fig = {}
    fig["s21_db"] = 20 * np.log10(abs(2 * thr))
    fig["fext1"] = abs(r1)
    fig["fext2"] = abs(r2)
    fig["fext2_phase_deg"] = float(np.degrees(np.angle(r2 / r1**2)))
    fig["xt_1mhz"] = abs(v1m[0, 1] / v1m[0, 0])
    fig["rdc_ohm_mm"] = (100.0 / (2 * dc_thr) - 100.0) / LENGTH_MM[name]
    fig["clk_s21_db"] = 20 * np.log10(abs(2 * clk))
    if abs(dc_adj) > 1e-9:
        fail(f"{name}: crosstalk at dc {dc_adj:g} V, expected zero")

    # pulse from the FFT of the ngspice S21 (the same source, so H = V(out)/V(source))
    h = np.concatenate([[dc_thr + 0j], v[:, 0]])
    fk = np.arange(K + 1) * DF
    spec = h * pulse_spectrum(fk)
    m = 16 * K                                   # zero padding: dt = 1/(m DF) = 3.125 ps
    y_fft = np.fft.irfft(spec, n=m) * m * DF
    t = np.arange(m) / (m * DF)
    keep = t <= T_STOP
    t, y_fft = t[keep], y_fft[keep]
    tt = np.loadtxt(os.path.join(OUT, f"{name}_tran.txt"), ndmin=2)
    if tt.shape[0] < 100 or abs(tt[-1, 0] - T_STOP) > 1e-12:
        fail(f"{name}: transient did not reach {T_STOP:g} s")
    y_tr = np.interp(t, tt[:, 0], tt[:, 1])
    peak = y_fft.max()
    fig["pulse_err_pct"] = 100 * np.max(np.abs(y_tr - y_fft)) / peak
    ipk = int(np.argmax(y_fft))
    fig["main_dc"] = peak / dc_thr
    fig["h1_main"] = np.interp(t[ipk] + UI, t, y_fft) / peak
    for k, x in fig.items():
        if not np.isfinite(x):
            fail(f"{name}_{k} is not finite")
    cpu = [ln for ln in log.splitlines() if "cputime" in ln.lower() or "cpu time" in ln.lower()]
    if cpu:
        print(f"# {name} transient: {cpu[0].strip()}", file=sys.stderr)
    return fig


def main():
    os.makedirs(OUT, exist_ok=True)
    fmt = {"s21_db": "{:.3f}", "fext1": "{:.4f}", "fext2": "{:.5f}", "fext2_phase_deg": "{:.2f}",
           "xt_1mhz": "{:.4e}", "pulse_err_pct": "{:.3f}", "rdc_ohm_mm": "{:.4f}",
           "clk_s21_db": "{:.3f}", "main_dc": "{:.4f}", "h1_main": "{:.4f}"}
    results = {name: check(name) for name in ("long", "short")}
    for name, fig in results.items():
        for k, x in fig.items():
            print(f"{name}_{k} = " + fmt[k].format(x))
    return 0


if __name__ == "__main__":
    sys.exit(main())
