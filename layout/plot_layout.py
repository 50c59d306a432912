#!/usr/bin/env python3
# ============================================================================
# plot_layout -- the drawn front end's floor plan, sub-blocks named (doc/)
# ============================================================================
# Reads build/layout/rx_frontend.json (written beside the GDS by layout/rx_frontend.py)
# and draws every placed device as its box, coloured by sub-block. The title carries the
# area from a sign-off run's report (signoff/frontend.toml); the table beside the plan
# carries each core signal net's wiring as bench fe_wire printed it in that run.
import argparse
import json
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                 # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

COLOURS = {"rx_term": "#8c564b", "ctle": "#1f77b4", "xt_shape left": "#2ca02c",
           "xt_shape right": "#98df8a", "even half": "#d62728", "odd half": "#ff9896",
           "idac": "#9467bd", "idac tap": "#c5b0d5"}
HATCH = {"n": "", "p": "//", "r": "..", "c": "xx"}
NETS = ["ctp", "ctn", "xlp", "xln", "xrp", "xrn", "sume_p", "sume_n", "sumo_p", "sumo_n"]


def wiring(report):
    """Each signal net's wiring (fF) from the run's fe_wire log beside its report."""
    log = Path(report).parent / "spec" / "fe_wire" / "tt" / "command.log"
    if not log.exists():
        raise SystemExit(f"plot_layout: {log} is missing (bench fe_wire of that run)")
    found = dict(re.findall(r"^wire_(\w+)_ff = ([-0-9.e+]+)$", log.read_text(), re.M))
    missing = [n for n in NETS if n not in found]
    if missing:
        raise SystemExit(f"plot_layout: {log} lacks {missing}")
    return {n: float(found[n]) for n in NETS}


def clusters(boxes, gap=30.0):
    """Boxes of one sub-block grouped where they lie within gap of each other in y."""
    out = []
    for b in sorted(boxes, key=lambda b: b["y0"]):
        if out and b["y0"] <= out[-1][3] + gap:
            c = out[-1]
            out[-1] = [min(c[0], b["x0"]), c[1], max(c[2], b["x1"]), max(c[3], b["y1"])]
        else:
            out.append([b["x0"], b["y0"], b["x1"], b["y1"]])
    return out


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
    area, total = figures["rx_frontend.area_um2"], figures["rx_frontend.wiring_fF"]
    nets = wiring(a.report)

    # ---- floor plan ----
    fig, ax = plt.subplots(figsize=(7.2, 8.4), dpi=110)
    for b in d["devices"]:
        ax.add_patch(Rectangle((b["x0"], b["y0"]), b["x1"] - b["x0"], b["y1"] - b["y0"],
                               facecolor=COLOURS.get(b["block"], "grey"), edgecolor="black",
                               linewidth=0.1, hatch=HATCH.get(b["kind"], "")))

    # ---- names: one at each group of a sub-block's devices ----
    blocks = sorted({b["block"] for b in d["devices"]})
    for name in blocks:
        for x0, y0, x1, y1 in clusters([b for b in d["devices"] if b["block"] == name]):
            ax.text((x0 + x1) / 2, (y0 + y1) / 2, name, fontsize=5.5, ha="center", va="center",
                    bbox=dict(boxstyle="round,pad=0.15", facecolor="white", alpha=0.75, linewidth=0))

    # ---- wiring of the core's signal nets ----
    rows = "\n".join(f"{n:<7} {nets[n]:5.1f}" for n in NETS)
    ax.text(d["width_um"] + 8, d["height_um"] * 0.98,
            f"signal net wiring, fF\n(at most 25)\n\n{rows}\n\nall nets {total / 1000:.1f} pF",
            fontsize=6, va="top", family="monospace")
    ax.legend(handles=[Patch(facecolor=COLOURS[n], label=n) for n in COLOURS if n in blocks],
              loc="lower left", bbox_to_anchor=(1.01, 0.0), fontsize=5.5, frameon=False)
    ax.set_xlim(0, d["width_um"])
    ax.set_ylim(0, d["height_um"])
    ax.set_aspect("equal")
    ax.set_xlabel("um", fontsize=7)
    ax.tick_params(labelsize=6)
    ax.set_title(f"rx_frontend: {d['width_um']:.0f} x {d['height_um']:.0f} um, "
                 f"{area / 1e6:.3f} mm2 (at most 0.15)\n{a.run}", fontsize=7)
    fig.tight_layout()
    fig.savefig(a.png)
    print(f"plot_layout: {a.png}")


if __name__ == "__main__":
    main()
