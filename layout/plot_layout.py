#!/usr/bin/env python3
# ============================================================================
# plot_layout -- the drawn front end's floor plan, sub-blocks named (doc/)
# ============================================================================
# Reads build/layout/rx_frontend.json (written beside the GDS by layout/rx_frontend.py)
# and draws every placed device as its box, coloured by sub-block. The title carries the
# area and the wiring capacitance from a sign-off run's report (signoff/frontend.toml).
import argparse
import json

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                 # noqa: E402
from matplotlib.patches import Rectangle        # noqa: E402

COLOURS = {"rx_term": "#8c564b", "ctle": "#1f77b4", "xt_shape left": "#2ca02c",
           "xt_shape right": "#98df8a", "even half": "#d62728", "odd half": "#ff9896",
           "idac": "#9467bd", "idac tap": "#c5b0d5"}
HATCH = {"n": "", "p": "//", "r": "..", "c": "xx"}


def main():
    ap = argparse.ArgumentParser(description="floor plan of the drawn front end")
    ap.add_argument("json")
    ap.add_argument("png")
    ap.add_argument("--report", required=True, help="report.json of a run of signoff/frontend.toml")
    ap.add_argument("--run", required=True, help="the name of that run, for the title")
    a = ap.parse_args()
    d = json.load(open(a.json))
    figures = json.load(open(a.report)).get("figures", {})
    missing = [k for k in ("rx_frontend.area_um2", "rx_frontend.wiring_fF") if k not in figures]
    if missing:
        raise SystemExit(f"plot_layout: {a.report} lacks {missing}")
    area, wiring = figures["rx_frontend.area_um2"], figures["rx_frontend.wiring_fF"]
    fig, ax = plt.subplots(figsize=(3.6, 9.0), dpi=110)
    for b in d["devices"]:
        ax.add_patch(Rectangle((b["x0"], b["y0"]), b["x1"] - b["x0"], b["y1"] - b["y0"],
                               facecolor=COLOURS.get(b["block"], "grey"), edgecolor="black",
                               linewidth=0.1, hatch=HATCH.get(b["kind"], "")))
    # one label at the middle of each contiguous run of rows of one sub-block
    runs, last = [], None
    for b in sorted(d["devices"], key=lambda b: b["y0"]):
        if last is None or b["block"] != last[0] or b["y0"] > last[2] + 40:
            last = [b["block"], b["y0"], b["y1"]]
            runs.append(last)
        else:
            last[2] = max(last[2], b["y1"])
    for name, y0, y1 in runs:
        ax.text(d["width_um"] + 4, (y0 + y1) / 2, name, fontsize=6, va="center")
    ax.set_xlim(0, d["width_um"] + 70)
    ax.set_ylim(0, d["height_um"])
    ax.set_aspect("equal")
    ax.set_xlabel("um", fontsize=7)
    ax.tick_params(labelsize=6)
    ax.set_title(f"rx_frontend: {d['width_um']:.0f} x {d['height_um']:.0f} um, "
                 f"{area / 1e6:.3f} mm2\nwiring {wiring / 1000:.1f} pF "
                 f"({a.run})", fontsize=6)
    fig.tight_layout()
    fig.savefig(a.png)
    print(f"plot_layout: {a.png}")


if __name__ == "__main__":
    main()
