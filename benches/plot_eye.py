#!/usr/bin/env python3
"""Plots the eye at the even summer output from a lane bench run (its eye.npz).
Usage: python3 benches/plot_eye.py RUN_FOLDER/eye.npz doc/eye_tt.png
The lane bench (benches/lane.py) writes eye.npz in its run folder, e.g.
build/signoff/dubxcan.sim.lane/spec/lane/tt/ after `make lane`."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 625e-12


def main(src, dst):
    d = np.load(src)
    t, v, edges, truth = d["t"], d["v"], d["edges"], d["truth"]
    taus = np.arange(-UI, UI, 2e-12)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    for k, edge in enumerate(edges):
        y = np.interp(edge + taus, t, v)
        ax.plot(taus * 1e12, y * 1e3, color="tab:blue" if truth[k] else "tab:red", lw=0.5, alpha=0.5)
    ax.axvline(float(d["tau"]) * 1e12, color="k", lw=0.8, ls="--")
    ax.set_xlabel("time from the even slicer's clock edge (ps)")
    ax.set_ylabel("even summer output, differential (mV)")
    ax.set_title(f"eye at {str(d['corner'])}: {float(d['height']) * 1e3:.0f} mV, "
                 f"{float(d['width']) / UI:.2f} UI ({len(edges)} even bits; blue 1, red 0)", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
