#!/usr/bin/env python3
# ============================================================================
# rx_frontend -- layout of the receiver's front end (KLayout, SG13G2 PCells)
# ============================================================================
# Devices are the kit's SG13_dev PCells, sized from the cells' SPICE (cells/*.sp, as
# lane/rx_frontend.sp wires them). Placement follows FLOOR: bands of rows, each band's
# slots side by side, the signal core in the middle and the DACs on the rim. A MOS piece
# joins its drains and its sources on bars and drops one wire for each into the channel
# beside its row, where nets take Metal3 tracks (shared where their spans do not meet);
# a net met in more than one half-channel, and every port, has one Metal4 spine near its
# pins (ports labelled on it). Needs the klayout module (requirements.txt); make gds.
import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(PDK), str(PDK / "pycell4klayout-api" / "source" / "python")]
import klayout.db as db        # noqa: E402
import sg13g2_pycell_lib       # noqa: E402,F401  (registers SG13_dev)
from merge_extracted import value  # noqa: E402

# ---- layers (GDS layer, datatype) -----------------------------------------------
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
M4PIN, M4TXT = (50, 2), (50, 25)

# ---- rules used (um), with margin ------------------------------------------------
PAD      = 0.39       # via landing pad on M2..M4 (area and enclosure)
TRACK    = 0.30       # Metal3 track, Metal4 spine
PITCH    = 0.65       # track and spine pitch
WIDE     = 1.00       # supply tracks and spines
GAP_SAME = 1.00       # between devices of one kind
GAP_KIND = 3.50       # between kinds, wells of other nets (NW.b1 1.8, NBL.b 1.5 on the ties)
GAP_CAP  = 2.40       # between MIM caps (TM1.b 1.64, M5.f 0.6 on the plates)
STRAP    = 0.80       # room under a MOS piece for its source bar
SEG_MAX  = 24.0       # rppd segment length; odd segment counts keep heads top and bottom
PIECE_MAX = 60.0      # longest MOS piece; ties run along every row (LU.b 20 um)
HALF_GAP = 0.2       # between a channel's halves, over the track pitch's own gap
CH_MARGIN = 0.2       # channel edge to the first track (short drops: NW.b1 still holds across)
SPACED   = 0.50       # more room each side of a signal track and spine (coupling)
LEVEL_ROOM = 0.50     # the same for the level shifts' gate nodes
SIGNAL_GAP = 3.0      # end to end between two signal nets on one track
SIGNALS  = {"ctp", "ctn", "sume_p", "sume_n", "sumo_p", "sumo_n", "xlp", "xln", "xrp", "xrn"}
CASCODES = {"xte_p", "xte_n", "xto_p", "xto_n"}   # the xt_gm drains: long, so kept apart
# the level shifts' gate nodes: in a divider against C1 at HF, so kept apart like the signal nets
LEVEL    = {f"{inst}.{node}" for inst in ("xctle", "xxsl", "xxsr") for node in ("gp", "gn")}


def um(v):
    return int(round(v * 1000))


def grid(v):
    """Placement grid: 10 nm, so that the half-widths used here land on the 5 nm grid."""
    return round(v * 100) / 100


# ---- the schematic: flat devices of rx_frontend ------------------------------------

def read_subckts(path, into):
    lines, cur = [], None
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            params = dict(t.split("=") for t in tok[2:] if "=" in t)
            cur = into[tok[1]] = {"ports": ports, "params": params, "items": []}
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur["items"].append(tok)


def flatten(subckts, name, prefix, netmap, params, out):
    sc = subckts[name]
    env = dict(sc["params"])
    env.update(params)
    env = {k: float(v) for k, v in env.items()}

    def net(n):
        return netmap.get(n, n if prefix == "" else f"{prefix}.{n}")

    for tok in sc["items"]:
        inst = tok[0]
        if inst[0] == "c":
            raise SystemExit(f"layout: {name} still holds the ideal capacitor {inst}")
        if inst[0] != "x":
            raise SystemExit(f"layout: {name} holds {inst}, which has no drawn device")
        args = [t for t in tok[1:] if "=" not in t]
        kv = {}
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                v = v.strip("{}")
                kv[k] = v if re.fullmatch(r"[-+0-9.e]+[fpnumk]?", v) else eval(v, {}, env)
        model = args[-1]
        nets = [net(n) for n in args[:-1]]
        full = inst if prefix == "" else f"{prefix}.{inst}"
        if model in subckts:
            flatten(subckts, model, full, dict(zip(subckts[model]["ports"], nets)),
                    {k: v for k, v in kv.items()}, out)
            continue
        d = {"name": full, "model": model, "nets": nets}
        for k in ("w", "l"):
            if k in kv:
                d[k] = value(str(kv[k])) * 1e6
        d["ng"] = int(float(kv.get("ng", 1)))
        d["m"] = int(round(float(kv.get("m", 1))))
        out[full] = d


def schematic():
    subckts = {}
    for p in sorted((ROOT / "cells").glob("*.sp")):
        read_subckts(p, subckts)
    read_subckts(ROOT / "lane" / "rx_frontend.sp", subckts)
    devs = {}
    flatten(subckts, "rx_frontend", "", {}, {}, devs)
    return subckts["rx_frontend"]["ports"], devs


# ---- drawing ------------------------------------------------------------------------

class Block:
    """The top cell and the rows placed in it."""

    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("rx_frontend")
        self.variants = {}

    def rect(self, layer, x0, y0, x1, y1):
        li = self.ly.layer(*layer)
        self.top.shapes(li).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, lo, hi):
        """Vias from metal lo up to metal hi at (x, y), with landing pads."""
        metals = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}
        vias = {1: V1, 2: V2, 3: V3, 4: V4}
        for k in range(lo, hi + 1):
            self.square(metals[k], x, y, PAD / 2)
        for k in range(lo, hi):
            self.square(vias[k], x, y, 0.095)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.ly.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def shapes_of(self, cell, layer):
        li = self.ly.layer(*layer)
        out = set()
        for s in cell.shapes(li).each():
            if not s.is_text():
                b = s.bbox()
                out.add((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        return sorted(out)


def fmt(v):
    return f"{round(v, 3):g}u"


# ---- devices as drawn ----------------------------------------------------------------
# Each drawn item: kind, width, height, pins [(net, x, y, side)] relative to its left
# edge and the row's floor, and draw(block, x, y) that puts it at the row's (x, y).

class Mos:
    def __init__(self, blk, dev, fingers, tag):
        self.name, self.dev = f"{dev['name']}{tag}", dev
        self.kind = "n" if dev["model"] == "sg13_lv_nmos" else "p"
        d, g, s, b = dev["nets"]
        self.body = b
        wf = round(dev["w"] / dev["ng"], 2)          # finger width on the 10 nm grid
        self.cell = blk.pcell("nmos" if self.kind == "n" else "pmos",
                              {"w": fmt(wf * fingers), "l": fmt(dev["l"]), "ng": str(fingers)})
        wf = max(r[3] - r[1] for r in blk.shapes_of(self.cell, ACTIV))
        bb = self.cell.bbox()
        self.x0, self.lift = -bb.left / 1000, -bb.bottom / 1000
        strips = blk.shapes_of(self.cell, M1)
        polys = blk.shapes_of(self.cell, GATPOLY)
        assert len(strips) == fingers + 1 and len(polys) == fingers, (self.name, strips, polys)
        self.strips, self.polys, self.wf = strips, polys, wf
        self.ptop = max(r[3] for r in polys)
        self.gy = max(max(r[3] for r in strips), PAD) + 0.30
        self.w = bb.width() / 1000
        self.lift += STRAP
        self.h = self.lift + self.gy + 0.32
        # one pin a net: drains joined by a Metal2 bar at the strips' feet, sources by a
        # Metal1 bar below it, so that a piece drops one wire for each
        cxs = [(r[0] + r[2]) / 2 + self.x0 for r in strips]
        self.sources, self.drains = cxs[0::2], cxs[1::2]
        mid = len(cxs) // 2
        dx = min(self.drains, key=lambda c: abs(c - cxs[mid]))
        sx = max(self.sources, key=lambda c: abs(c - dx))        # the two drops well apart
        self.pins = [(s, sx, self.lift - STRAP + 0.35, "bot"), (d, dx, self.lift + PAD / 2, "bot")]
        mid = polys[len(polys) // 2]
        self.pins.append((g, (mid[0] + mid[2]) / 2 + self.x0, self.lift + self.gy + 0.16, "top"))
        self.gate_pad = True

    def draw(self, blk, x, y):
        ox, oy = x + self.x0, y + self.lift
        blk.place(self.cell, ox, oy)
        for cx in self.drains:
            blk.rect(M1, x + cx - 0.145, oy, x + cx + 0.145, oy + PAD)
            blk.square(V1, x + cx, oy + PAD / 2, 0.095)
        blk.rect(M2, x + self.drains[0] - 0.1, oy, x + self.drains[-1] + 0.1, oy + PAD)
        by = oy - STRAP + 0.2
        for cx in self.sources:
            blk.rect(M1, x + cx - 0.145, by, x + cx + 0.145, oy + PAD)
        blk.rect(M1, x + self.sources[0] - 0.145, by, x + self.sources[-1] + 0.145, by + 0.3)
        net, sx, sy, _ = self.pins[0]
        blk.square(V1, x + sx, y + sy, 0.095)
        blk.rect(M2, x + sx - 0.1, y + sy - 0.195, x + sx + 0.1, y + sy + 0.195)
        gy = oy + self.gy
        p0, p1 = self.polys[0], self.polys[-1]
        c0 = (p0[0] + p0[2]) / 2 + ox
        c1 = (p1[0] + p1[2]) / 2 + ox
        blk.rect(GATPOLY, min(ox + p0[0], c0 - 0.15), oy + self.ptop - 0.05,
                 max(ox + p1[2], c1 + 0.15), gy + 0.32)
        for p in self.polys:
            cx = (p[0] + p[2]) / 2 + ox
            blk.square(CONT, cx, gy + 0.16, 0.08)
        blk.rect(M1, c0 - 0.2, gy, c1 + 0.2, gy + 0.32)
        if self.gate_pad:
            net, gx, gyy, _ = self.pins[-1]
            blk.square(V1, x + gx, y + gyy, 0.095)
            blk.rect(M2, x + gx - 0.1, y + gyy - 0.195, x + gx + 0.1, y + gyy + 0.195)


class Stack:
    """Two MOS pieces of one gate net, the upper one mirrored, so that they share their gate
    strap and one channel each (the DAC units). The gate leaves on Metal2 at the left."""

    def __init__(self, blk, lo, hi):
        self.lo, self.hi, self.kind, self.body = lo, hi, lo.kind, lo.body
        lo.gate_pad = hi.gate_pad = False
        self.name = f"{lo.name}+{hi.name}"
        self.dx = 0.75
        self.w = self.dx + max(lo.w, hi.w)
        self.gate = lo.lift + lo.gy
        self.h = self.gate + hi.lift + hi.gy + 0.32
        pins = [(n, self.dx + px, py, side) for n, px, py, side in lo.pins[:2]]
        pins += [(n, self.dx + px, self.h - py, "top") for n, px, py, _ in hi.pins[:2]]
        self.pins = pins + [(lo.pins[2][0], 0.15, self.gate + 0.16, "bot")]
        self.cell = None

    def draw(self, blk, x, y):
        self.lo.draw(blk, x + self.dx, y)
        if self.cell is None:
            self.cell = blk.ly.create_cell(f"stack_{len(blk.variants)}_{self.hi.name.replace('#', '_')}")
            top, blk.top = blk.top, self.cell
            self.hi.draw(blk, 0, 0)
            blk.top = top
        blk.top.insert(db.CellInstArray(self.cell.cell_index(),
                                        db.Trans(db.Trans.M0, um(x + self.dx), um(y + self.h))))
        gy = y + self.gate + 0.16
        p0 = self.lo.polys[0]
        blk.rect(M1, x, gy - 0.16, x + self.dx + self.lo.x0 + (p0[0] + p0[2]) / 2, gy + 0.16)
        blk.square(V1, x + 0.15, gy, 0.095)
        blk.rect(M2, x + 0.05, gy - 0.195, x + 0.25, gy + 0.195)


class Res:
    def __init__(self, blk, dev, tag):
        self.name, self.dev, self.kind = f"{dev['name']}{tag}", dev, "r"
        a, b, _ = dev["nets"]
        if dev["name"] in TURNED:
            a, b = b, a
        n = max(1, int(-(-dev["l"] // SEG_MAX)))
        n = SEGMENTS.get(dev["name"], n + 1 - n % 2)
        params = {"w": fmt(dev["w"]), "l": fmt(round(dev["l"] / n, 2)), "NumberOfSegments": n}
        if dev["w"] > 0.5 and n > 1:
            # the PCell's 2 um segment pitch would merge wide segments into one
            params["SegmentSpacing"] = fmt(dev["w"] + 1.5)
        self.cell = blk.pcell("rppd", params)
        bb = self.cell.bbox()
        self.x0, self.lift = -bb.left / 1000, -bb.bottom / 1000 + 0.2
        heads = blk.shapes_of(self.cell, (8, 2))
        lo = min(heads, key=lambda r: (r[1], r[0]))
        hi = max(heads, key=lambda r: (r[1], r[0]))
        self.w, self.h = bb.width() / 1000, bb.height() / 1000 + 0.4
        self.pins = [(b, (lo[0] + lo[2]) / 2 + self.x0, (lo[1] + lo[3]) / 2 + self.lift, "bot"),
                     (a, (hi[0] + hi[2]) / 2 + self.x0, (hi[1] + hi[3]) / 2 + self.lift, "top")]
        self.flip = dev["name"] in FLIPPED
        if self.flip:
            self.pins = [(n, self.w - px, py, side) for n, px, py, side in self.pins]

    def draw(self, blk, x, y):
        if self.flip:
            blk.top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(
                db.Trans.M90, um(x + self.w - self.x0), um(y + self.lift))))
        else:
            blk.place(self.cell, x + self.x0, y + self.lift)
        for _, px, py, _ in self.pins:
            blk.square(V1, x + px, y + py, 0.095)
            blk.rect(M2, x + px - 0.1, y + py - 0.195, x + px + 0.1, y + py + 0.195)


class Cap:
    def __init__(self, blk, dev, tag):
        self.name, self.dev, self.kind = f"{dev['name']}{tag}", dev, "c"
        top, bot = dev["nets"]
        self.W, self.L = dev["w"], dev["l"]
        self.cell = blk.pcell("cmim", {"w": fmt(self.W), "l": fmt(self.L)})
        self.x0, self.lift = 0.6, 0.8
        self.w, self.h = self.W + 1.2, self.L + 0.8 + 2.84 + 0.2
        cx = self.x0 + self.W / 2
        self.pins = [(bot, cx, self.lift - 0.3, "bot"), (top, cx, self.lift + self.L + 2.02, "top")]

    def draw(self, blk, x, y):
        ox, oy = x + self.x0, y + self.lift
        blk.place(self.cell, ox, oy)
        cx = ox + self.W / 2
        blk.square(V4, cx, oy - 0.3, 0.095)
        blk.stack(cx, oy - 0.3, 2, 4)
        blk.rect(TM1, cx - 0.82, oy + self.L - 2.0, cx + 0.82, oy + self.L + 2.84)
        blk.rect(M5, cx - 0.82, oy + self.L + 1.2, cx + 0.82, oy + self.L + 2.84)
        blk.square(TV1, cx, oy + self.L + 2.02, 0.21)
        blk.stack(cx, oy + self.L + 2.02, 2, 5)


def tap_strip(blk, kind, net, x0, x1, y):
    """A substrate tie (under NMOS) or well tie (PMOS) along a run, its pin at the left."""
    if kind == "n":
        cell = blk.pcell("ptap1", {"w": fmt(x1 - x0), "l": "0.78u"})
    else:
        cell = blk.pcell("ntap1", {"w": fmt(x1 - x0), "l": "1u"})
    blk.place(cell, x0, y)
    m1 = blk.shapes_of(cell, M1)[0]
    py = y + (m1[1] + m1[3]) / 2
    blk.square(V1, x0 + 0.5, py, 0.095)
    blk.rect(M2, x0 + 0.4, py - 0.195, x0 + 0.6, py + 0.195)
    return (net, x0 + 0.5, py, "top"), (1.0 if kind == "n" else 1.24)


# ---- parts: a device split into PCells ------------------------------------------------

def fingers_max(l):
    return max(1, int(PIECE_MAX // (l + 0.38)))


def parts(blk, dev, count=None):
    """The drawn pieces of one schematic device (parallel pieces: LVS merges them)."""
    if dev["model"] == "rppd":
        return [Res(blk, dev, f"#{i}") for i in range(dev["m"])]
    if dev["model"] == "cap_cmim":
        return [Cap(blk, dev, "")]
    total = dev["ng"] * dev["m"]
    count = count or -(-total // fingers_max(dev["l"]))
    split = [total // count + (1 if i < total % count else 0) for i in range(count)]
    return [Mos(blk, dev, f, f"#{i}") for i, f in enumerate(split)]


def abba(a, b, n):
    """Tokens of two matched devices, each in n pieces, as A B B A A B B A ..."""
    seq = []
    for i in range(n):
        seq += [(a, i, n), (b, i, n)] if i % 2 == 0 else [(b, i, n), (a, i, n)]
    return seq


# ---- the placement, by sub-block -----------------------------------------------------
# A plan is a list of groups, numbered from 0 for FLOOR. A token is a device name, or
# (name, piece, pieces) for matched devices. Device lists change here; the script stops
# unless every schematic device is placed exactly once.

PLAN = {
    "rx_term": [
        ["xrt1", "xrt2", "xrm1", "xrm2"],
        ["xcm1", "xcm2"],
    ],
    "ctle": [
        abba("xm1", "xm2", 2),
        abba("xmt1", "xmt2", 4),
        ["xms0", "xms2", "xms4", "xmb0", "xmb3", "xmi1", "xmkq", "xmkp", "xmkn", "xmct", "xmc1", "xmc2",
         "xsw0", "xpd0p", "xpd0n", "xsw1", "xpd1p", "xpd1n", "xsw2", "xpd2p", "xpd2n",
         "xswx", "xpdxp", "xpdxn", "xg67c", "xg67d", "xg67f"],
        ["xms1", "xms3", "xms5", "xmb1", "xmb2", "xmlq", "xmvr", "xmc3", "xmc4",
         "xmi0", "xg67a", "xg67b", "xg67e"],
        ["xmhp", "xmhn"],
        ["xrlp", "xrln", "xrcp", "xrcn"],
        ["xrs", "xr4p", "xr4n", "xrv1", "xrv2"],
        ["xcsf", "xcs0a", "xcs0b", "xcs1a", "xcs1b", "xcvr", "xccm"],
        ["xcs2a", "xcs2b", "xcsxa", "xcsxb"],
        ["xmlp", "xmwp", "xmwn", "xmln"],
        ["xr1p", "xr1n", "xr3p", "xr3n"],
        ["xc1p", "xc1n"],
    ],
    # the ctle's circuit (groups 0-5, 8-11 as the ctle's), then the common-gate stage:
    # its bias and tails (1) and its output devices on xlp/xln or xrp/xrn (6, 7)
    "xt_shape": [
        abba("xm1", "xm2", 2) + abba("xmt1", "xmt2", 4),
        abba("xmt5", "xmt6", 2) + abba("xmt3", "xmt4", 2) + ["xmb5", "xmb7"],
        ["xms0", "xms2", "xms4", "xmb0", "xmb3", "xmkq", "xmkp", "xmkn", "xmct", "xmc1", "xmc2",
         "xsw0", "xpd0p", "xpd0n", "xsw1", "xpd1p", "xpd1n", "xsw2", "xpd2p", "xpd2n",
         "xswx", "xpdxp", "xpdxn", "xg67c", "xg67d", "xg67f", "xmc5", "xmc6", "xmct2"],
        ["xms1", "xms3", "xms5", "xmb1", "xmb2", "xmlq", "xmvr", "xmc3", "xmc4", "xg67a", "xg67b",
         "xg67e", "xmb4", "xmb6", "xmc7", "xmc8", "xmhp", "xmhn"],
        ["xr3p", "xr3n", "xrlp", "xrln", "xrcp", "xrcn", "xrs", "xr4p", "xr4n", "xrv1", "xrv2",
         "xrcb", "xrcc"],
        ["xcsf", "xcs0a", "xcs0b", "xcs1a", "xcs1b", "xcvr", "xccm", "xccm2", "xcdp", "xcdn"],
        abba("xmg1", "xmg2", 2) + ["xmh3", "xmh4"],
        ["xrl3", "xrl4", "xrd3", "xrd4"],
        ["xcs2a", "xcs2b", "xcsxa", "xcsxb"],
        ["xmlp", "xmwp", "xmwn", "xmln"],
        ["xr1p", "xr1n"],
        ["xc1p", "xc1n"],
    ],
    # one half: the summer's main pair, cascodes and dfe_tap (0), the output sources (3)
    # and loads (4), the rest, and its two xt_gm (7, 8), which drain into the cascodes'
    # sources and sit with the other half's beside the shaper that drives them. The tap's
    # pairs are switches whose gates swing rail to rail, so each device is one piece (one
    # drain drop).
    "half": [
        abba("S.xm1", "S.xm2", 2) + abba("S.xcp", "S.xcn", 2) + ["T.xa1", "T.xa2", "T.xb1", "T.xb2"],
        abba("S.xt1", "S.xt2", 6) + abba("S.xsp", "S.xsn", 2)
        + ["S.xnt", "S.xnb", "S.xmr", "S.xo3", "S.xo4", "S.xcs", "S.xsd", "S.xvd", "S.xfb",
           "T.xsbn", "T.xka", "T.xkb"],
        ["T.xsbp", "S.xpt", "S.xo1", "S.xo2", "S.xot", "S.xpb", "S.xpd", "S.xsb", "S.xvc", "S.xfd",
         "S.xmpp", "S.xmpn"],
        ["S.xfp", "S.xfn"],
        ["S.xrsp", "S.xrlp", "S.xrln", "S.xrsn", "S.xrd"],
        ["S.xrsd", "S.xrr1", "S.xrr2", "S.xrra", "S.xrrb", "S.xvr"],
        ["S.xcc"],
        abba("G1.xm1", "G1.xm2", 2),
        abba("G2.xm1", "G2.xm2", 2),
    ],
    # binary units: the upper bits' pieces either side of the lower bits (idac_units),
    # stacked two by two
    "idac": [
        "units",
        ["xmr", "xnd", "xw5", "xw4", "xw3", "xw2", "xw1", "xw0"],
        ["xpd", "xpm"],
        ["xcg"],
    ],
}


def idac_units(devs, inst):
    left, mid, right = [], [], []
    for bit in (5, 4, 3, 2, 1, 0):
        d = devs[f"{inst}.xs{bit}"]
        n = -(-d["ng"] * d["m"] // fingers_max(d["l"]))
        if n == 1:
            mid.append(f"xs{bit}")
            continue
        half = [(f"xs{bit}", i, n) for i in range(n)]
        left += half[: n // 2]
        right = half[n // 2:] + right
    return left + mid + right


# Sub-block instances: a half names its summer S, its two xt_gm G1 G2 and its dfe_tap T.
INSTS = {
    "term":  ("rx_term", {"": "xterm"}, "rx_term"),
    "ctle":  ("ctle", {"": "xctle"}, "ctle"),
    "xsl":   ("xt_shape", {"": "xxsl"}, "xt_shape left"),
    "xsr":   ("xt_shape", {"": "xxsr"}, "xt_shape right"),
    "even":  ("half", {"S": "xsume", "G1": "xgel", "G2": "xger", "T": "xtpe"}, "even half"),
    "odd":   ("half", {"S": "xsumo", "G1": "xgol", "G2": "xgor", "T": "xtpo"}, "odd half"),
    "del":   ("idac", {"": "xdel"}, "idac"),
    "der":   ("idac", {"": "xder"}, "idac"),
    "dol":   ("idac", {"": "xdol"}, "idac"),
    "dor":   ("idac", {"": "xdor"}, "idac"),
    "dte":   ("idac", {"": "xdte"}, "idac tap"),
    "dto":   ("idac", {"": "xdto"}, "idac tap"),
}

# Resistors drawn end for end, so that the summer or ctle output lies on the side of the
# channel that its pair's drains reach.
TURNED = {"xsume.xrlp", "xsume.xrln", "xsumo.xrlp", "xsumo.xrln", "xctle.xrcp", "xctle.xrcn",
          "xxsl.xrd3", "xxsl.xrd4", "xxsr.xrd3", "xxsr.xrd4",
          "xxsl.xr3p", "xxsl.xr3n", "xxsr.xr3p", "xxsr.xr3n"}

# Resistors folded further than SEG_MAX asks, so that they are no taller than their row.
SEGMENTS = {f"{inst}.{dev}": 7 for inst in ("xxsl", "xxsr") for dev in ("xr1p", "xr1n")}
SEGMENTS.update({"xctle.xr3p": 9, "xctle.xr3n": 9})

# Resistors drawn mirrored (the top end at the left), so that the load's and the sense
# resistor's ends on each summer output lie together.
FLIPPED = {"xsume.xrsn", "xsumo.xrsn"}

# ---- floor plan ----------------------------------------------------------------------
# Bands bottom to top. A band holds slots side by side: (x, width, instance, groups of its
# plan); each slot fills lines left to right within its width, and line i of every slot
# of a band is one row. The signal core (ctle, both halves, the shapers' outputs) is in
# the middle bands; the DACs, the big caps and the long resistors form the rim.
FLOOR = [
    [(2, 414, ("del", [0]), ("der", [0]), ("dte", [0]), ("dto", [0]))],
    [(2, 414, ("del", [1, 2]), ("der", [1, 2]))],
    [(2, 414, ("term", [1, 0]), ("del", [3]), ("der", [3]), ("dte", [3, 1, 2]), ("dto", [3, 1, 2]))],
    [(2, 424, ("xsl", [8]), ("ctle", [7]), ("xsr", [8]))],
    [(2, 152, ("xsl", [5])), (160, 100, ("ctle", [6])), (262, 152, ("xsr", [5]))],
    [(2, 168, ("xsl", [11, 4])), (258, 168, ("xsr", [11, 4]))],
    [(2, 143, ("xsl", [0, 1])), (148, 134, ("ctle", [1, 2])), (285, 143, ("xsr", [0, 1]))],
    [(2, 50, ("xsl", [9, 10])), (54, 104, ("xsl", [2])), (160, 100, ("ctle", [3])),
     (270, 50, ("xsr", [9, 10])), (322, 104, ("xsr", [2]))],
    [(50, 128, ("even", [1])), (216, 128, ("odd", [1]))],
    [(2, 104, ("xsl", [3])), (110, 68, ("even", [2])), (180, 30, ("even", [4])), (214, 30, ("odd", [4])),
     (248, 68, ("odd", [2])), (322, 110, ("xsr", [3]))],
    [(116, 32, ("even", [7]), ("odd", [7])), (150, 52, ("even", [0, 3], "mirrored")),
     (206, 52, ("odd", [0, 3])), (262, 32, ("even", [8]), ("odd", [8]))],
    [(2, 108, ("ctle", [11, 9, 10])), (114, 36, ("xsl", [6, 7])), (184, 64, ("ctle", [0, 4, 5])),
     (256, 36, ("xsr", [7, 6]))],
    [(2, 414, ("ctle", [8]), ("even", [5, 6]), ("odd", [5, 6]), ("dol", [3]), ("dor", [3]))],
    [(2, 414, ("dol", [1, 2]), ("dor", [1, 2]))],
    [(2, 414, ("dol", [0]), ("dor", [0]))],
]


def qualify(tok, insts):
    """A plan's token as the flat device name: 'S.xm1' -> 'xsume.xm1', 'xm1' -> 'xctle.xm1'."""
    if "." in tok:
        key, dev = tok.split(".", 1)
        return f"{insts[key]}.{dev}"
    return f"{insts['']}.{tok}"


# ---- rows ----------------------------------------------------------------------------

def run_key(item):
    return (item.kind, item.body if item.kind == "p" else "")


def gap_between(last, it):
    if last is None:
        return 0.0
    if it.kind == "c" or last.kind == "c":
        return GAP_CAP
    if it.kind == "r" and last.kind == "r":
        return 2.0
    return GAP_SAME if run_key(it) == run_key(last) else GAP_KIND


def slot_items(blk, devs, cell, insts, groups, placed):
    items = []
    for g in groups:
        group = PLAN[cell][g]
        start = len(items)
        units = group == "units"
        if units:
            group = idac_units(devs, insts[""])
        for tok in group:
            if isinstance(tok, tuple):
                name, i, n = tok
                name = qualify(name, insts)
                items.append(parts(blk, devs[name], n)[i])
                placed.setdefault(name, set()).add((i, n))
            else:
                name = qualify(tok, insts)
                items += parts(blk, devs[name])
                placed.setdefault(name, set()).add((0, 1))
        if units:
            run = items[start:]
            items[start:] = [Stack(blk, lo, hi) for lo, hi in zip(run[0::2], run[1::2])] + run[len(run) // 2 * 2:]
    return items


def build_rows(blk, devs):
    """Rows of [item, x, label], bottom to top, from the floor plan."""
    rows, placed = [], {}
    for band in FLOOR:
        lines_of = []
        for x0, width, *parts_of in band:
            lines, line, x, last = [], [], x0, None
            for key, groups, *turn in parts_of:
                cell, insts, label = INSTS[key]
                items = slot_items(blk, devs, cell, insts, groups, placed)
                for it in (items[::-1] if turn == ["mirrored"] else items):
                    gap = gap_between(last, it)
                    if line and x + gap + it.w > x0 + width:
                        lines.append(line)
                        line, x, last, gap = [], x0, None, 0.0
                    line.append([it, grid(x + gap), label])
                    x = grid(x + gap) + it.w
                    last = it
            lines.append(line)
            lines_of.append(lines)
        for k in range(max(len(lines) for lines in lines_of)):
            row = [entry for lines in lines_of if k < len(lines) for entry in lines[k]]
            if not row:
                continue
            for (a, xa, _), (b, xb, _) in zip(row, row[1:]):
                if xb < xa + a.w + gap_between(a, b) - 1e-6:
                    raise SystemExit(f"layout: {a.name} and {b.name} overlap in the floor plan")
            rows.append(row)
    for name in devs:
        got = placed.get(name, set())
        counts = {n for _, n in got}
        if len(counts) != 1 or len(got) != counts.pop():
            raise SystemExit(f"layout: {name} is placed as pieces {sorted(got)}, not once whole")
    return rows


def runs_of(row):
    """Runs of one kind under one tie: [(kind, body), x0, x1, height]; any other item ends
    a run. Each tie lies just over its own run (LU.a, LU.b: 20 um in a tall row)."""
    runs, last = [], None
    for it, x, _ in row:
        if it.kind in "np" and last is not None and run_key(it) == run_key(last):
            runs[-1][2] = x + it.w
            runs[-1][3] = max(runs[-1][3], it.h)
        elif it.kind in "np":
            runs.append([run_key(it), x, x + it.w, it.h])
        last = it
    return runs


def tie_net(key):
    return "vss" if key[0] == "n" else key[1]


def row_height(row):
    tops = [it.h for it, _, _ in row if it.kind not in "np"]
    tops += [h + 0.5 + (1.0 if key[0] == "n" else 1.24) + 0.5 for key, _, _, h in runs_of(row)]
    return max(tops)


def row_pins(row):
    """Pins of a row relative to its floor, ties included: (net, x, y, side)."""
    pins = [(n, x + px, py, side) for it, x, _ in row for n, px, py, side in it.pins]
    for key, x0, x1, h in runs_of(row):
        pins.append((tie_net(key), x0 - 0.5, grid(h + 0.5) + (0.39 if key[0] == "n" else 0.5), "top"))
    return pins


def draw_row(blk, row, y):
    """Draws one row at floor y: its items, their ties and wells."""
    for it, x, _ in row:
        it.draw(blk, x, y)
    for key, x0, x1, h in runs_of(row):
        ty = y + grid(h + 0.5)
        _, th = tap_strip(blk, key[0], tie_net(key), x0 - 1.0, x1, ty)
        if key[0] == "p":
            blk.rect(NWELL, x0 - 1.31, y, x1 + 0.31, ty + th + 0.24)


# ---- channels and spines ----------------------------------------------------------------
# Channel k lies under row k. Each net met in a channel has one Metal3 track there, in the
# half nearer the row whose pins it takes (a quiet net with pins on both sides, in the half
# with more of them); nets whose spans do not overlap share a track. A net met in more
# than one half-channel, and every port, has one Metal4 spine.

def wide(net):
    return net == "vss" or net.startswith("vdd")


def width_of(net):
    return WIDE if wide(net) else TRACK


def track_class(net):
    return 0 if net in SIGNALS else 1 if net in LEVEL else 3 if net in CASCODES else 2


def pack(spans, floor, near_top):
    """Track y of each net in one half-channel, and the height taken. Signal nets lie
    nearest the row, those with the most pins first, then the level shifts' gate nodes, the
    quiet nets, and the cascodes' sources farthest; all but the quiet tracks have room
    around them. A track holds nets of one class whose spans stay apart (signal nets well
    apart, the others 0.6 um)."""
    def name_key(n):
        # the p net first in the upper half, so that a pair's two nets take turns
        return n.translate(str.maketrans("pn", "np")) if near_top else n

    order = sorted(spans, key=lambda n: (track_class(n), wide(n), -spans[n][2],
                                         name_key(n) if track_class(n) != 2 else spans[n][0]))
    tracks = []                                      # [width, room, class, [(a, b)], [nets]]
    for n in order:
        a, b, _ = spans[n]
        cls = track_class(n)
        gap = SIGNAL_GAP if cls == 0 else 0.6
        for t in tracks:
            if t[2] == cls and t[0] == width_of(n) and all(a > tb + gap or b < ta - gap for ta, tb in t[3]):
                t[3].append((a, b))
                t[4].append(n)
                break
        else:
            room = {0: SPACED, 1: LEVEL_ROOM, 2: 0.0, 3: SPACED}[cls]
            tracks.append([width_of(n), room, cls, [(a, b)], [n]])
    if near_top:
        tracks.reverse()
    out, y = {}, floor
    for w, room, _, _, nets in tracks:
        for n in nets:
            out[n] = grid(y + room + w / 2)
        y += w + (PITCH - TRACK) + 2 * room
    return out, y - floor


def place_spines(nets, reach, pads, pxs, right):
    """x of each spine from the channels it joins alone (before any y is known): near the
    median of its pins, clear of the spines that share a channel and of the MIM caps'
    Metal4 pads in the rows that it crosses."""
    taken, xs = [], {}
    order = sorted(nets, key=lambda n: (not wide(n), reach[n][0] - reach[n][1], n))
    for net in order:
        k0, k1 = reach[net]
        w = width_of(net)
        room = 0.3 + (SPACED * 2 if net in SIGNALS else LEVEL_ROOM * 2 if net in LEVEL else 0.0)
        pins = [x for xs in pxs[net] for x in xs]
        want = sorted(pins)[len(pins) // 2]
        # where the halves' pin spans overlap, a spine there lengthens no track
        lo, hi = max(min(xs) for xs in pxs[net]), min(max(xs) for xs in pxs[net])
        if lo <= hi:
            want = min(max(want, lo), hi)
        want = grid(want)

        def free(x):
            for tx, th, a0, a1, troom in taken:
                if a0 <= k1 and k0 <= a1 and abs(x - tx) < th + w / 2 + max(room, troom):
                    return False
            for r, px in pads:
                if k0 <= r <= k1 and abs(x - px) < PAD / 2 + w / 2 + 0.3:
                    return False
            return 1.0 < x < right
        step = 0.0
        while not free(want + step):
            step = -step if step > 0 else -step + PITCH
            if abs(step) > right:
                raise SystemExit(f"layout: no room for the spine of {net}")
        xs[net] = grid(want + step)
        taken.append((xs[net], w / 2, k0, k1, room))
    return xs


def one_track(halves, pin_list):
    """A quiet net or level-shift gate node met on both sides of a channel takes one track,
    in the half with more of its pins: the other side's pins drop across the channel, where
    no pin of the far side lies within 0.6 um in x. Saves a track and a spine."""
    moved = {}
    channels = {h[0] for h in halves}
    for c in sorted(channels):
        lo, hi = halves.get((c, 0), {}), halves.get((c, 1), {})
        long_drops = {(c, 0): [], (c, 1): []}
        for net in sorted(set(lo) & set(hi)):
            if track_class(net) not in (1, 2):
                continue
            src, dst = ((c, 0), (c, 1)) if len(lo[net]) < len(hi[net]) else ((c, 1), (c, 0))
            xs = halves[src][net]
            others = [x for px in halves[dst].values() for x in px] + long_drops[dst]
            if any(abs(x - o) < 0.6 for x in xs for o in others):
                continue
            halves[dst][net] = halves[dst][net] + xs
            del halves[src][net]
            long_drops[src] += xs
            moved[(src, net)] = dst
    return [(k, net, px, py, moved.get((half, net), half)) for k, net, px, py, half in pin_list]


def build():
    blk = Block()
    ports, devs = schematic()
    rows = build_rows(blk, devs)
    right = max(x + it.w for row in rows for it, x, _ in row) + 2.0
    # pins by half-channel: (channel, 1) takes the floor pins of the row above it,
    # (channel, 0) the top pins of the row below
    halves = {}
    pin_list = []
    for k, row in enumerate(rows):
        for net, px, py, side in row_pins(row):
            half = (k, 1) if side == "bot" else (k + 1, 0)
            halves.setdefault(half, {}).setdefault(net, []).append(px)
            pin_list.append((k, net, px, py, half))
    pin_list = one_track(halves, pin_list)
    missing = [p for p in ports if not any(net in h for h in halves.values())]
    if missing:
        raise SystemExit(f"layout: ports with no device: {missing}")
    seen = {}
    for half, nets in halves.items():
        for net in nets:
            seen.setdefault(net, []).append(half)
    spine_nets = {n for n, hs in seen.items() if len(hs) > 1} | set(ports)
    reach = {n: (min(h[0] for h in seen[n]), max(h[0] for h in seen[n]) + (1 if n in ports else 0))
             for n in spine_nets}
    pads = [(k, x + px) for k, row in enumerate(rows) for it, x, _ in row
            if it.kind == "c" for _, px, _, _ in it.pins]
    pxs = {n: [halves[h][n] for h in seen[n]] for n in spine_nets}
    xs = place_spines(spine_nets, reach, pads, pxs, right)
    # channels and rows, bottom to top
    y, tracks, floors = 0.0, {}, []
    spans = {}
    for half, nets in halves.items():
        for net, px in nets.items():
            ends = px + ([xs[net]] if net in xs else [])
            a, b = min(ends) - 0.3, max(ends) + 0.3
            if b - a < 0.9:                                  # M3.d: 0.144 um2 at least
                a, b = (a + b) / 2 - 0.45, (a + b) / 2 + 0.45
            spans.setdefault(half, {})[net] = (a, b, len(px))
    for k in range(len(rows) + 1):
        lo, hl = pack(spans.get((k, 0), {}), y + CH_MARGIN, False)
        hi, hh = pack(spans.get((k, 1), {}), y + CH_MARGIN + hl + HALF_GAP, True)
        tracks[(k, 0)], tracks[(k, 1)] = lo, hi
        y = grid(y + CH_MARGIN + hl + HALF_GAP + hh + CH_MARGIN)
        if k < len(rows):
            floors.append(y)
            y = grid(y + row_height(rows[k]) + 0.01)
    height = y
    # rows, and every pin dropped onto its track
    for k, row in enumerate(rows):
        draw_row(blk, row, floors[k])
    for k, net, px, py, half in pin_list:
        py += floors[k]
        ty = tracks[half][net]
        blk.rect(M2, px - 0.1, min(py, ty) - 0.2, px + 0.1, max(py, ty) + 0.2)
        blk.square(V2, px, ty, 0.095)
    for half, nets in spans.items():
        for net, (a, b, _) in nets.items():
            ty, w = tracks[half][net], width_of(net)
            blk.rect(M3, grid(a + 0.15), ty - w / 2, grid(b - 0.15), ty + w / 2)
            if net in xs:
                blk.square(V3, xs[net], ty, 0.095)
    for net, sx in xs.items():
        ys = [tracks[h][net] for h in seen[net]]
        w = width_of(net)
        y0, y1 = min(ys) - 0.15, max(ys) + 0.15
        if net in ports:
            y1 = max(y1, y0 + 2.0)
        blk.rect(M4, sx - w / 2, y0, sx + w / 2, y1)
        if net in ports:
            blk.rect(M4PIN, sx - w / 2, y1 - 1.0, sx + w / 2, y1)
            li = blk.ly.layer(*M4TXT)
            blk.top.shapes(li).insert(db.Text(net, db.Trans(um(sx), um(y1 - 0.5))))
    boxes = [{"block": label, "kind": it.kind, "x0": x, "y0": floors[k], "x1": x + it.w,
              "y1": floors[k] + it.h} for k, row in enumerate(rows) for it, x, label in row]
    return blk, devs, rows, right, height, boxes


def main():
    ap = argparse.ArgumentParser(description="rx_frontend layout")
    ap.add_argument("--out", default=str(ROOT / "build" / "layout" / "rx_frontend.gds"))
    a = ap.parse_args()
    blk, devs, rows, width, height, boxes = build()
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    blk.ly.write(a.out)
    Path(a.out).with_suffix(".json").write_text(json.dumps(
        {"width_um": width, "height_um": height, "devices": boxes}, indent=0))
    n = sum(len(r) for r in rows)
    print(f"rx_frontend: {len(devs)} schematic devices as {n} drawn pieces in {len(rows)} rows; "
          f"{width:.1f} x {height:.1f} um = {width * height / 1e6:.4f} mm2 -> {a.out}")


if __name__ == "__main__":
    main()
