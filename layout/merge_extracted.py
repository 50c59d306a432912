#!/usr/bin/env python3
# ============================================================================
# merge_extracted -- rx_frontend's extracted netlist with parallel fingers merged
# ============================================================================
# Magic extracts each drawn finger as its own transistor (3,600 in rx_frontend, against
# about 400 devices in the schematic). Fingers with the same four nets, model, w and l
# are one device here with m = their count and the mean of their junction areas and
# perimeters (the same totals): the same circuit, with a tenth of the devices to
# simulate. The segments of a folded rppd (the PCell draws a long resistor as segments
# joined in Metal1) are one resistor again, of their summed length, wherever the joint
# reaches nothing but the two segments and capacitors; each capacitor on a joint goes
# half to either end. A coupling capacitor under CPL_MIN, or one to a quiet net (a supply,
# a code bit, the bias input: steady in every bench), is put to vss at each of its live
# ends; one between two quiet nets is dropped; each net's capacitors to vss are one: the
# same capacitance on every live net, and a fraction of Magic's 6,000 capacitors in the
# matrix (ngspice ran the lane ten times slower with them all). In all, 11.9 pF of Magic's
# 13.2 pF stays in the netlist (run N); the rest lay between steady nets. Every other line is kept as Magic wrote it.
# A merged transistor is named after its nets (Xm_gate_a_b, a and b its source and drain
# in name order), so that a bench can probe it.
import argparse
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CPL_MIN = 1e-15          # coupling kept as coupling from this value up
QUIET = re.compile(r"^(vss|vdd_\w+|b[0-2]|cal|w[0-5]|h[0-5]|hs|ibn|0)$")


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and tok[5] in MOS:
            d, g, s, b, model = tok[1:6]
            kv = OrderedDict(t.split("=", 1) for t in tok[6:])
            if "m" in kv:
                raise SystemExit(f"merge_extracted: a device already carries m: {line.strip()}")
            if s < d:                                  # source first: swap the junctions too
                d, s = s, d
                kv["ad"], kv["as"] = kv["as"], kv["ad"]
                kv["pd"], kv["ps"] = kv["ps"], kv["pd"]
            rest = tuple((k, v) for k, v in kv.items() if k not in ("ad", "as", "pd", "ps"))
            key = (model, g, d, s, b, rest)
            groups.setdefault(key, []).append(kv)
            out.append(key)
        else:
            out.append(line)
    names, done, merged = set(), set(), []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        if item in done:
            continue
        done.add(item)
        model, g, d, s, b, rest = item
        base = "Xm_" + re.sub(r"[^A-Za-z0-9_]", "_", f"{g}_{d}_{s}")
        name, k = base, 1
        while name.lower() in names:
            k += 1
            name = f"{base}_{k}"
        names.add(name.lower())
        fingers = groups[item]
        mean = {q: sum(value(f[q]) for f in fingers) / len(fingers) for q in ("ad", "as", "pd", "ps")}
        junction = f"ad={mean['ad']:.4g} as={mean['as']:.4g} pd={mean['pd']:.4g} ps={mean['ps']:.4g}"
        params = " ".join(f"{k}={v}" for k, v in rest)
        merged.append(f"{name} {d} {g} {s} {b} {model} {junction} {params} m={len(fingers)}\n")
    return merged


def join_segments(lines, ports):
    """Series rppd segments through a joint that nothing else touches: one rppd."""
    res, caps, keep, seen_other = {}, [], [], set()
    for i, line in enumerate(lines):
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 4 and tok[4] == "rppd":
            kv = dict(t.split("=", 1) for t in tok[5:])
            res[i] = [tok[0], tok[1], tok[2], tok[3], kv]
            keep.append(("res", i))
        elif tok and tok[0][0] in "Cc" and len(tok) == 4:
            caps.append([tok[0], tok[1], tok[2], value(tok[3])])
            keep.append(("cap", len(caps) - 1))
        else:
            if tok and tok[0][0] in "Xx":
                seen_other.update(tok[1:-1])
            keep.append(("line", line))
    joints = {i: set() for i in res}                   # joints folded into each resistor
    changed = True
    while changed:
        changed = False
        ends = {}
        for i, r in res.items():
            for n in (r[1], r[2]):
                ends.setdefault(n, []).append(i)
        for node, at in ends.items():
            if len(at) != 2 or node in ports or node in seen_other:
                continue
            i, j = at
            a, b = res[i], res[j]
            if a[4]["w"] != b[4]["w"] or a[3] != b[3]:
                continue
            ea = a[1] if a[2] == node else a[2]
            eb = b[1] if b[2] == node else b[2]
            if node in (ea, eb):
                continue
            a[4]["l"] = f"{(value(a[4]['l']) + value(b[4]['l'])) * 1e6:.6g}u"
            a[1], a[2] = ea, eb
            joints[i] |= joints.pop(j) | {node}
            del res[j]
            changed = True
            break
    # a capacitor on a folded joint goes half to either end of its resistor
    to_ends = {n: (res[i][1], res[i][2]) for i, js in joints.items() for n in js}
    n_orig = len(caps)
    for k in range(n_orig):
        pieces = [(caps[k][1], caps[k][2], caps[k][3])]
        for side in (0, 1):
            nxt = []
            for p in pieces:
                if p[side] in to_ends:
                    for e in to_ends[p[side]]:
                        q = list(p)
                        q[side], q[2] = e, p[2] / 2
                        nxt.append(tuple(q))
                else:
                    nxt.append(p)
            pieces = nxt
        caps[k] = [caps[k][0], pieces[0][0], pieces[0][1], pieces[0][2]]
        caps += [[f"{caps[k][0]}_{m}", p[0], p[1], p[2]] for m, p in enumerate(pieces[1:], 1)]
    first_new = n_orig
    out = []
    for kind, ref in keep:
        if kind == "line":
            if ref.lower().startswith(".ends"):
                out += [f"{c[0]} {c[1]} {c[2]} {c[3]:.5g}\n" for c in caps[first_new:]]
            out.append(ref)
        elif kind == "cap":
            c = caps[ref]
            out.append(f"{c[0]} {c[1]} {c[2]} {c[3]:.5g}\n")
        elif ref in res:
            name, n1, n2, bn, kv = res[ref]
            out.append(f"{name} {n1} {n2} {bn} rppd " + " ".join(f"{k}={v}" for k, v in kv.items()) + "\n")
    return out


def lump(lines):
    """Small and quiet couplings to vss; one capacitor to vss a net."""
    to_gnd, out, end = {}, [], None
    for line in lines:
        tok = line.split()
        if tok and tok[0][0] in "Cc" and len(tok) == 4:
            a, b, c = tok[1], tok[2], value(tok[3])
            qa, qb = bool(QUIET.match(a)), bool(QUIET.match(b))
            if qa and qb:
                continue                              # between two quiet nets: no effect
            if qa or qb or c < CPL_MIN:
                for n, q in ((a, qa), (b, qb)):
                    if not q:
                        to_gnd[n] = to_gnd.get(n, 0.0) + c
                continue
            out.append(line)
        elif line.lower().startswith(".ends"):
            end = len(out)
            out.append(line)
        else:
            out.append(line)
    gnd = [f"Cg{k} {n} vss {c:.5g}\n" for k, (n, c) in enumerate(sorted(to_gnd.items()))]
    return out[:end] + gnd + out[end:]


def value(text):
    """A SPICE number with its scale letter (also read by layout/rx_frontend.py)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text.strip().lower())
    if not m:
        raise SystemExit(f"layout: can't read the value '{text}'")
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def main():
    ap = argparse.ArgumentParser(description="merge parallel fingers of an extracted netlist")
    ap.add_argument("src")
    ap.add_argument("dst")
    a = ap.parse_args()
    lines = open(a.src).readlines()
    if not any(line.lower().startswith(".subckt rx_frontend") for line in lines):
        sys.exit(f"merge_extracted: {a.src} holds no .subckt rx_frontend")
    sub = next(line for line in lines if line.lower().startswith(".subckt rx_frontend"))
    merged = lump(merge(join_segments(lines, set(sub.split()[2:]))))
    before = sum(1 for line in lines if line.split() and line.split()[0][0] in "Xx")
    after = sum(1 for line in merged if line.split() and line.split()[0][0] in "Xx")
    with open(a.dst, "w") as f:
        f.write(f"* generated by layout/merge_extracted.py from {a.src}: parallel fingers merged\n")
        f.writelines(merged)
    print(f"merge_extracted: {before} devices as {after} -> {a.dst}")


if __name__ == "__main__":
    main()
