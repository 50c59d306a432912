#!/usr/bin/env python3
# ============================================================================
# fe_wire -- wiring capacitance of the front end's signal nets
# ============================================================================
# Reads the extracted rx_frontend ($SIGNOFF_NETLIST, or a file given as the argument) and
# sums, for each signal net of the core, every parasitic capacitor with an end on it, to
# ground or coupling. Prints wire_NET_ff for each and the worst as signal_wire_ff.
import os
import re
import sys

CELL = "rx_frontend"
SIGNALS = ["ctp", "ctn", "xlp", "xln", "xrp", "xrn", "sume_p", "sume_n", "sumo_p", "sumo_n"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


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


def wiring(path, nets=SIGNALS):
    """Wiring capacitance (F) of each net: every C element with an end on it."""
    total = {}
    for line in cell_lines(path):
        tok = line.split()
        if tok[0][0] not in "Cc" or len(tok) < 4:
            continue
        c = value(tok[3])
        for net in {tok[1], tok[2]}:
            total[net] = total.get(net, 0.0) + c
    missing = [n for n in nets if n not in total]
    if missing:
        raise ValueError(f"fe_wire: no parasitic capacitor on {', '.join(missing)} in {path}")
    return {n: total[n] for n in nets}


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.exists(path):
        print(f"Error: fe_wire: no extracted netlist ('{path}')")
        return 1
    try:
        caps = wiring(path)
    except ValueError as e:
        print(f"Error: {e}")
        return 1
    for net, c in caps.items():
        print(f"wire_{net}_ff = {c * 1e15:.2f}")
    print(f"signal_wire_ff = {max(caps.values()) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
