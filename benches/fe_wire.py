#!/usr/bin/env python3
# ============================================================================
# fe_wire -- wiring capacitance of the front end's signal nets
# ============================================================================
# Reads the extracted rx_frontend ($SIGNOFF_NETLIST, or a file given as the argument) and
# sums, for each signal net of the core, every parasitic capacitor with an end on it, to
# ground or coupling. Prints wire_NET_ff for each and the worst as signal_wire_ff.
#
# The level shifts of the ctle and both shapers are read the same way. Their gate and
# coupling-cap nodes (gp gn mp mn) sit in a capacitive divider against C1 at HF, so their
# wiring takes gain directly; the worst of them is level_shift_wire_ff.
import os
import re
import sys

CELL = "rx_frontend"
SIGNALS = ["ctp", "ctn", "xlp", "xln", "xrp", "xrn", "sume_p", "sume_n", "sumo_p", "sumo_n"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}

# ---- level-shift nodes ---------------------------------------------------------
BLOCKS = ["xctle", "xxsl", "xxsr"]
DIVIDER = ["gp", "gn", "mp", "mn"]
INPUTS = ["xp", "xn"]
LEVEL_SHIFT = [f"{b}_{n}" for b in BLOCKS for n in DIVIDER + INPUTS]

# nets that carry a neighbour's signal, and the victim's nets they must keep off
AGGRESSORS = ["padl", "padr"] + [f"{b}_{n}" for b in ("xxsl", "xxsr") for n in ("gp", "mp", "xp")]
VICTIMS = [f"xctle_{n}" for n in DIVIDER + INPUTS] + ["vmid"]


def value(text):
    m = re.fullmatch(r"([-+0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"fe_wire: can't read the value '{text}'")
    return float(m.group(1)) * (1e6 if m.group(2) == "meg" else SCALE[m.group(2)])


def cell_lines(path):
    """Lines of the subcircuit CELL, continuations joined."""
    lines, inside, found = [], False, False
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == CELL:
            inside, found = True, True
        elif tok[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise ValueError(f"fe_wire: {path} holds no .subckt {CELL}")
    return lines


def capacitors(path):
    """(net, net, F) of every C element of CELL."""
    out = []
    for line in cell_lines(path):
        tok = line.split()
        if tok[0][0] in "Cc" and len(tok) >= 4:
            out.append((tok[1], tok[2], value(tok[3])))
    return out


def wiring(path, nets=SIGNALS):
    """Wiring capacitance (F) of each net: every C element with an end on it."""
    total = {}
    for a, b, c in capacitors(path):
        for net in {a, b}:
            total[net] = total.get(net, 0.0) + c
    missing = [n for n in nets if n not in total]
    if missing:
        raise ValueError(f"fe_wire: no parasitic capacitor on {', '.join(missing)} in {path}")
    return {n: total[n] for n in nets}


def coupling(path):
    """Coupling capacitance (F) between each two nets, keyed by the sorted pair."""
    total = {}
    for a, b, c in capacitors(path):
        if a != b:
            key = tuple(sorted((a, b)))
            total[key] = total.get(key, 0.0) + c
    return total


def couple(pairs, a, b):
    return pairs.get(tuple(sorted((a, b))), 0.0)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.exists(path):
        print(f"Error: fe_wire: no extracted netlist ('{path}')")
        return 1
    try:
        caps = wiring(path)
        shift = wiring(path, LEVEL_SHIFT)
        pairs = coupling(path)
    except ValueError as e:
        print(f"Error: {e}")
        return 1

    # core signal nets
    for net, c in caps.items():
        print(f"wire_{net}_ff = {c * 1e15:.2f}")
    print(f"signal_wire_ff = {max(caps.values()) * 1e15:.2f}")

    # level shifts
    for net, c in shift.items():
        print(f"wire_{net}_ff = {c * 1e15:.2f}")
    divider = [shift[f"{b}_{n}"] for b in BLOCKS for n in DIVIDER]
    inputs = [shift[f"{b}_{n}"] for b in BLOCKS for n in INPUTS]
    print(f"level_shift_wire_ff = {max(divider) * 1e15:.2f}")
    print(f"level_shift_input_wire_ff = {max(inputs) * 1e15:.2f}")

    # gate pair coupling and the neighbours' coupling into the victim
    for b in BLOCKS:
        print(f"couple_{b}_gp_gn_ff = {couple(pairs, f'{b}_gp', f'{b}_gn') * 1e15:.2f}")
    worst, at = 0.0, "none"
    for a in AGGRESSORS:
        for v in VICTIMS:
            c = couple(pairs, a, v)
            if c > worst:
                worst, at = c, f"{a}-{v}"
    print(f"# worst neighbour coupling: {at}")
    print(f"neighbour_couple_ff = {worst * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
