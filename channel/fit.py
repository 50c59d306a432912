#!/usr/bin/env python3
"""Fit the dubxcan package channels and write their SPICE models.

    python3 channel/fit.py            writes channel/chan_long.sp and channel/chan_short.sp
    python3 channel/fit.py --plot     also writes doc/channel.png

Run from the project root (paths are taken relative to this file's folder, so any
working directory does).

Each channel is five coupled conductors of one fine-line RDL route (conductor 3 the
victim), modelled as:

  in_k -- [RLGC ladder, N sections, delay taken out] -- [ideal T line, Z0 50, TD] -- out_k

Ladder, per conductor and section (architecture "Channels and benches"):
  series : R_dc/N, then skin pairs (R_k || L_k): zero at DC, R rising as sqrt(f)
  shunt  : C_g, and dielectric pairs (R_k + C_k) to gnd: the conductance G = w C tan(d),
           zero at DC (polymer leakage is negligible)
  coupling: C_m between adjacent conductors only at each node, plus a small direct
           next-but-one C_m2 (design review R9: <= 10 % of C_m); the next-but-one term
           arises through the adjacent chain.
The line's own inductance and flight time are taken out of the ladder and carried by an
ideal 50-ohm T line per conductor (rel=10); the ladder is the delay-free, dispersive and
coupled part. With 50-ohm ports a matched T line is a pure delay, so the targets below
are fitted on the ladder with 50 ohm at its far end.

Physics held fixed (per channel): length, R_dc per mm, skin onset, tan(d), flight time.
Fitted (four unknowns, four targets at 800 MHz, 50 ohm at every port, no pads):
  C_g  (capacitance to ground)    -> |S21| through
  C_m  (adjacent coupling)        -> far-end adjacent / through
  beta (coupling profile)         -> next-but-one / through
  C_m2 / C_m, within 0..0.1       -> next-but-one phase against fext1^2 near 0 (R9)
beta is the share of the coupling that sits on the middle half of the route, where the
bus runs at minimum pitch; the outer quarters are the fan-outs to the bump fields. A
coupling concentrated on the middle makes the chain term grow as the square of the
adjacent one (ratio 1, as the specification says); a uniform one gives about 0.85.

The clock lane (chan_*_clk) is one shielded conductor of the same line: the same series
branch and ground capacitance, and its neighbours' coupling capacitance goes to the
grounded shield lines instead (same total capacitance per mm); no next-but-one term.
"""
import argparse
import os
import sys

import numpy as np
from scipy.optimize import least_squares, nnls

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

NC = 5          # conductors
VICTIM = 2      # index of conductor 3
Z0 = 50.0       # port and T-line impedance
F_NYQ = 800e6   # the targets' frequency

# One dict per channel. Targets are the architecture's ("Channels and benches").
CHANNELS = {
    "long": dict(
        length_mm=20.0,
        sections=8,
        rdc_per_mm=2.5,      # 2.5 ohm/mm: 50 ohm in 20 mm gives 0.4 Vpp at the RX pad from 0.6 Vpp (budget)
        skin_onset=2.0e9,    # 2.3 um Cu trace: skin depth reaches half the thickness near 2-3 GHz
        tand=0.015,          # polyimide-class RDL dielectric at GHz
        ps_per_mm=6.2,       # flight time, eps_eff ~ 3.5
        s21_db=-7.0, fext1=0.20, fext2=0.04,
    ),
    "short": dict(
        length_mm=3.0,
        sections=8,
        rdc_per_mm=2.8,      # bridge-pitch route, narrower trace; inside the 1-3 ohm/mm range
        skin_onset=2.0e9,
        tand=0.015,
        ps_per_mm=6.2,
        s21_db=-2.0, fext1=0.10, fext2=0.01,
    ),
}
CM2_MAX = 0.10              # direct next-but-one capacitance / adjacent, at most (R9)
SKIN_CORNERS = (1.5e9, 8e9)     # R_k/(2 pi L_k) of the two skin pairs
DIEL_CORNERS = (0.4e9, 4e9)     # 1/(2 pi R_k C_k) of the two dielectric pairs
FIT_BAND = np.logspace(np.log10(10e6), np.log10(5e9), 60)


def sig(x, n=5):
    """Round to n significant digits (the values the .sp file carries)."""
    return float(f"{x:.{n}g}")


# ---------------------------------------------------------------- branch fits
def skin_pairs(rdc, fd):
    """Foster R||L pairs whose series resistance follows rdc*(sqrt(1+f/fd)-1) over the band.
    Returns [(R, L)] for the whole length."""
    f = FIT_BAND
    target = rdc * (np.sqrt(1 + f / fd) - 1)
    cols = []
    for fc in SKIN_CORNERS:
        x = f / fc
        cols.append(x**2 / (1 + x**2))          # Re of (R || L) per ohm of R
    a = np.array(cols).T
    wgt = 1 / np.maximum(target, 1e-3 * rdc)      # relative error
    r, _ = nnls(a * wgt[:, None], target * wgt)
    return [(sig(rk), sig(rk / (2 * np.pi * fc))) for rk, fc in zip(r, SKIN_CORNERS) if rk > 0]


def diel_pairs(cg, tand):
    """R+C pairs to gnd whose conductance follows w*cg*tand over the band.
    Returns [(R, C)] for the whole length."""
    f = FIT_BAND[FIT_BAND >= 100e6]
    w = 2 * np.pi * f
    target = w * cg * tand
    cols = []
    for fc in DIEL_CORNERS:
        x = f / fc
        cols.append(x**2 / (1 + x**2))          # Re of (R + C) per siemens of 1/R
    a = np.array(cols).T
    wgt = 1 / target
    g, _ = nnls(a * wgt[:, None], target * wgt)
    out = []
    for gk, fc in zip(g, DIEL_CORNERS):
        if gk > 0:
            rk = 1 / gk
            out.append((sig(rk), sig(1 / (2 * np.pi * fc * rk))))
    return out


# ---------------------------------------------------------------- the network
def build(ch, cg, cm, beta, share, rnd=True):
    """All element values of one channel (whole-length totals; the ladder splits them).
    rnd: round to the digits the .sp file carries (off while fitting)."""
    r = sig if rnd else (lambda x, n=5: float(x))
    n = ch["sections"]
    rdc = ch["rdc_per_mm"] * ch["length_mm"]
    net = dict(
        n=n,
        rdc=r(rdc),
        skin=skin_pairs(rdc, ch["skin_onset"]),
        cg=r(cg),
        diel=diel_pairs(cg, ch["tand"]),
        cm=r(cm),
        cm2=r(cm * share),
        beta=beta,
        td=r(ch["ps_per_mm"] * ch["length_mm"] * 1e-12, 3),
        wn=node_weights(n),
        wc=coupling_weights(n, beta, r),
    )
    return net


def node_weights(n):
    """Shunt share of each of the n+1 ladder nodes (half sections at the ends), sums to 1."""
    w = np.ones(n + 1)
    w[0] = w[-1] = 0.5
    return w / n


def coupling_weights(n, beta, r=sig):
    """Coupling share of each node: (1-beta) spread like the shunt, beta on the middle half."""
    uni = node_weights(n)
    mid = np.zeros(n + 1)
    mid[n // 4: n - n // 4 + 1] = 1.0
    mid /= mid.sum()
    w = (1 - beta) * uni + beta * mid
    w[w < 1e-6] = 0.0                           # beta at 1: the fan-outs carry no coupling
    return np.array([r(x, 4) for x in w])


def z_series(net, f):
    """Series impedance of the whole length."""
    w = 2 * np.pi * f
    z = net["rdc"] + 0j * w
    for r, l in net["skin"]:
        z = z + r * 1j * w * l / (r + 1j * w * l)
    return z


def y_shunt(net, f):
    """Shunt admittance to gnd of the whole length (C_g and dielectric pairs)."""
    w = 2 * np.pi * f
    y = 1j * w * net["cg"]
    for r, c in net["diel"]:
        y = y + 1j * w * c / (1 + 1j * w * r * c)
    return y


def solve(net, f, nc=NC, clock=False, cpad=0.0, delay=True):
    """Nodal solution. Returns H[f, out, in] = 2 V(out)/V(source), i.e. S21 with 50-ohm
    sources and loads (the T line, matched, is applied as a delay)."""
    n = net["n"]
    wn, wc = net["wn"], net["wc"]
    nn = nc * (n + 1)
    idx = lambda c, s: c * (n + 1) + s
    f = np.atleast_1d(f)
    H = np.zeros((len(f), nc, nc), complex)
    zs, ys = z_series(net, f), y_shunt(net, f)
    for i, fr in enumerate(f):
        jw = 2j * np.pi * fr
        Y = np.zeros((nn, nn), complex)
        yser = net["n"] / zs[i]
        for c in range(nc):
            for s in range(n):
                a, b = idx(c, s), idx(c, s + 1)
                Y[a, a] += yser; Y[b, b] += yser; Y[a, b] -= yser; Y[b, a] -= yser
            for s in range(n + 1):
                a = idx(c, s)
                Y[a, a] += wn[s] * ys[i]
                if clock:
                    Y[a, a] += 2 * wc[s] * jw * net["cm"]   # shield lines take the neighbours' place
                for d, cc in ((1, net["cm"]), (2, net["cm2"])):
                    if c + d < nc:
                        b = idx(c + d, s)
                        y = wc[s] * jw * cc
                        Y[a, a] += y; Y[b, b] += y; Y[a, b] -= y; Y[b, a] -= y
            Y[idx(c, 0), idx(c, 0)] += 1 / Z0 + jw * cpad
            Y[idx(c, n), idx(c, n)] += 1 / Z0
        I = np.zeros((nn, nc), complex)
        for c in range(nc):
            I[idx(c, 0), c] = 1 / Z0
        V = np.linalg.solve(Y, I)
        out = [idx(c, n) for c in range(nc)]
        H[i] = 2 * V[out, :]
        if delay:
            H[i] *= np.exp(-jw * net["td"])
    return H


def figures(net, f=F_NYQ):
    h = solve(net, np.array([f]), delay=False)[0]
    thr = h[VICTIM, VICTIM]
    r1 = h[VICTIM, VICTIM - 1] / thr
    r2 = h[VICTIM, VICTIM - 2] / thr
    return dict(
        s21_db=20 * np.log10(abs(thr)),
        fext1=abs(r1),
        fext2=abs(r2),
        fext2_phase_deg=float(np.degrees(np.angle(r2 / r1**2))),
    )


# ---------------------------------------------------------------- the fit
def fit(name):
    ch = CHANNELS[name]

    def resid(x):
        net = build(ch, np.exp(x[0]), np.exp(x[1]), x[2], x[3], rnd=False)
        fg = figures(net)
        return [(fg["s21_db"] - ch["s21_db"]) / 0.02,
                (fg["fext1"] / ch["fext1"] - 1) / 0.005,
                (fg["fext2"] / ch["fext2"] - 1) / 0.005,
                fg["fext2_phase_deg"] / 2.0]

    x0 = [np.log(0.1e-12 * ch["length_mm"]), np.log(0.05e-12 * ch["length_mm"]), 0.5, 0.03]
    sol = least_squares(resid, x0, bounds=([np.log(1e-15), np.log(1e-15), 0.0, 0.0],
                                           [np.log(1e-10), np.log(1e-10), 1.0, CM2_MAX]),
                        x_scale=[1, 1, 0.3, 0.03], diff_step=1e-5)
    net = build(ch, np.exp(sol.x[0]), np.exp(sol.x[1]), sol.x[2], sol.x[3])
    return ch, net


# ---------------------------------------------------------------- SPICE output
def fmt(x):
    return f"{x:.5g}"


def ladder_lines(net, c, pin_in, pin_out, clock=False):
    """One conductor's ladder from pin_in to its end node e<c>, then the T line to pin_out."""
    n = net["n"]
    k = c + 1
    if clock:
        L = ["* the clock conductor: conductor 3's ladder, neighbours replaced by shield lines"]
    else:
        L = [f"* conductor {k}" + (" (victim)" if c == VICTIM else "")]
    node = lambda s: pin_in if s == 0 else f"n{k}_{s}"
    nodes = [node(s) for s in range(n)] + [f"e{k}"]
    first = c == 0 or clock
    for s in range(n):
        a, b = nodes[s], nodes[s + 1]
        chain = [a] + [f"k{k}_{s + 1}{chr(97 + j)}" for j in range(len(net["skin"]))] + [b]
        rc = ("  $ R_dc/N: 1/N of the route's dc resistance" if first and s == 0 else "")
        L.append(f"rs{k}_{s + 1} {chain[0]} {chain[1]} {fmt(net['rdc'] / n)}{rc}")
        for j, (r, l) in enumerate(net["skin"]):
            cm = (f"  $ skin pair, corner {SKIN_CORNERS[j] / 1e9:g} GHz: series R rises as sqrt(f)"
                  if first and s == 0 else "")
            L.append(f"rk{k}_{s + 1}{chr(97 + j)} {chain[j + 1]} {chain[j + 2]} {fmt(r / n)}{cm}")
            L.append(f"lk{k}_{s + 1}{chr(97 + j)} {chain[j + 1]} {chain[j + 2]} {fmt(l / n)}")
    for s in range(n + 1):
        nd = nodes[s]
        w = net["wn"][s]
        cgc = "  $ C_g share of this node (half at the ladder's ends)" if first and s == 0 else ""
        L.append(f"cg{k}_{s} {nd} gnd {fmt(net['cg'] * w)}{cgc}")
        for j, (r, cc) in enumerate(net["diel"]):
            dc = (f"  $ dielectric pair, corner {DIEL_CORNERS[j] / 1e9:g} GHz: G = w C tan(d)"
                  if first and s == 0 and j == 0 else "")
            L.append(f"rd{k}_{s}{chr(97 + j)} {nd} d{k}_{s}{chr(97 + j)} {fmt(r / w)}{dc}")
            L.append(f"cd{k}_{s}{chr(97 + j)} d{k}_{s}{chr(97 + j)} gnd {fmt(cc * w)}")
        if clock and net["wc"][s] > 0:
            sc = ("  $ neighbours' coupling, to the grounded shield lines" if s == n // 2 else "")
            L.append(f"csh{k}_{s} {nd} gnd {fmt(2 * net['cm'] * net['wc'][s])}{sc}")
    L.append(f"t{k} e{k} gnd {pin_out} gnd z0={Z0:g} td={fmt(net['td'])} rel=10"
             + ("  $ flight time, taken out of the ladder" if first else ""))
    return L


def coupling_lines(net):
    n = net["n"]
    L = ["* coupling: adjacent C_m at each node (weights: beta on the middle half),",
         f"* direct next-but-one C_m2 = {net['cm2'] / net['cm']:.3g} C_m (R9: <= 0.1)"]
    node = lambda c, s: f"in{c + 1}" if s == 0 else (f"e{c + 1}" if s == n else f"n{c + 1}_{s}")
    for s in range(n + 1):
        w = net["wc"][s]
        if w <= 0:
            continue
        if net["beta"] < 1e-3:
            where = "uniform along the route"
        elif n // 4 <= s <= n - n // 4:
            where = "middle half: bus at minimum pitch"
        else:
            where = "fan-out quarter: (1-beta) share only"
        for c in range(NC - 1):
            cmt = f"  $ {where}" if c == 0 else ""
            L.append(f"cm{c + 1}{c + 2}_{s} {node(c, s)} {node(c + 1, s)} {fmt(net['cm'] * w)}{cmt}")
        for c in range(NC - 2):
            L.append(f"cn{c + 1}{c + 3}_{s} {node(c, s)} {node(c + 2, s)} {fmt(net['cm2'] * w)}")
    return L


def write_sp(name, ch, net, fg, fgc):
    ln = ch["length_mm"]
    n = net["n"]
    rac = z_series(net, np.array([F_NYQ]))[0].real
    lines = [
        f"* chan_{name}: dubxcan {name} package channel, {ln:g} mm fine-line RDL,",
        "* five coupled conductors (3 = victim) and one shielded clock conductor.",
        "* GENERATED by channel/fit.py -- regenerate with channel/fit.py, never edit.",
        "* Regenerate: python3 channel/fit.py   (add --plot for doc/channel.png)",
        "*",
        f"* Ladder: {n} RC sections per conductor, delay taken out; an ideal 50-ohm T line",
        f"* (rel=10) per conductor carries the flight time {net['td'] * 1e12:.3g} ps "
        f"({ch['ps_per_mm']:g} ps/mm).",
        "* No pads here: the benches add 150 fF at each end.",
        "* Per mm: "
        f"R_dc {net['rdc'] / ln:.3g} ohm, R(800 MHz) {rac / ln:.3g} ohm, "
        f"C_g {net['cg'] / ln * 1e15:.4g} fF, C_m {net['cm'] / ln * 1e15:.4g} fF, "
        f"C_m2 {net['cm2'] / ln * 1e15:.3g} fF, tan(d) {ch['tand']:g}; "
        f"coupling on the middle half: {net['beta']:.3f} of C_m",
        "* Fit (fit.py nodal model, 50 ohm at every port, 800 MHz), target in brackets:",
        f"*   |S21| {fg['s21_db']:.3f} dB ({ch['s21_db']:g} +-0.2), "
        f"fext1 {fg['fext1']:.4f} ({ch['fext1']:g} +-5 %), "
        f"fext2 {fg['fext2']:.5f} ({ch['fext2']:g} +-5 %),",
        f"*   next-but-one phase against fext1^2 {fg['fext2_phase_deg']:.1f} deg; "
        f"clock conductor |S21| {fgc:.3f} dB",
        "* Check in ngspice: SIGNOFF_DIR=build/channel python3 benches/channel.py",
        "",
        f".subckt chan_{name} in1 in2 in3 in4 in5 out1 out2 out3 out4 out5 gnd",
    ]
    for c in range(NC):
        lines += ladder_lines(net, c, f"in{c + 1}", f"out{c + 1}")
    lines += coupling_lines(net)
    lines += [f".ends chan_{name}", "",
              f"* clock lane: one shielded conductor of the same line (no neighbours)",
              f".subckt chan_{name}_clk in out gnd"]
    lines += ladder_lines(net, VICTIM, "in", "out", clock=True)
    lines += [f".ends chan_{name}_clk", ""]
    path = os.path.join(HERE, f"chan_{name}.sp")
    with open(path, "w") as fh:
        fh.write("\n".join(lines))
    return path


def clock_s21_db(net):
    h = solve(net, np.array([F_NYQ]), nc=1, clock=True, delay=False)[0]
    return 20 * np.log10(abs(h[0, 0]))


# ---------------------------------------------------------------- plot
def plot(nets, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(7, np.log10(5e9), 120)
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for (name, net), col in zip(nets.items(), ("C0", "C2")):
        h = solve(net, f, delay=False)
        thr = h[:, VICTIM, VICTIM]
        hc = solve(net, f, nc=1, clock=True, delay=False)[:, 0, 0]
        ax[0].semilogx(f / 1e9, 20 * np.log10(abs(thr)), col, label=f"{name} through")
        ax[0].semilogx(f / 1e9, 20 * np.log10(abs(hc)), col, ls=":", label=f"{name} clock")
        ax[1].loglog(f / 1e9, abs(h[:, VICTIM, VICTIM - 1] / thr), col, label=f"{name} adjacent")
        ax[1].loglog(f / 1e9, abs(h[:, VICTIM, VICTIM - 2] / thr), col, ls="--",
                     label=f"{name} next-but-one")
    for a in ax:
        a.axvline(0.8, color="0.6", lw=0.8)
        a.grid(True, which="both", lw=0.3)
        a.set_xlabel("frequency (GHz)")
        a.legend(fontsize=7)
    ax[0].set_ylabel("|S21| (dB), 50-ohm ports")
    ax[1].set_ylabel("far-end crosstalk / through")
    ax[1].set_ylim(1e-4, 1)
    fig.suptitle("dubxcan channels (channel/fit.py model)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--plot", action="store_true", help="also write doc/channel.png")
    args = ap.parse_args()
    nets = {}
    ok = True
    for name in CHANNELS:
        ch, net = fit(name)
        fg = figures(net)
        fgc = clock_s21_db(net)
        path = write_sp(name, ch, net, fg, fgc)
        nets[name] = net
        print(f"{name}: s21 {fg['s21_db']:.3f} dB fext1 {fg['fext1']:.4f} fext2 {fg['fext2']:.5f} "
              f"phase {fg['fext2_phase_deg']:.1f} deg beta {net['beta']:.3f} "
              f"C_g {net['cg'] * 1e12:.3f} pF C_m {net['cm'] * 1e12:.3f} pF clk {fgc:.3f} dB -> {path}")
        ok &= abs(fg["s21_db"] - ch["s21_db"]) <= 0.2
        ok &= abs(fg["fext1"] / ch["fext1"] - 1) <= 0.05
        ok &= abs(fg["fext2"] / ch["fext2"] - 1) <= 0.05
    if args.plot:
        png = os.path.join(ROOT, "doc", "channel.png")
        plot(nets, png)
        print(f"plot -> {png} ({os.path.getsize(png)} bytes)")
    if not ok:
        print("fit misses a target", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
