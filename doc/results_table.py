#!/usr/bin/env python3
"""Writes the README's table of results from a sign-off run.

    python3 doc/results_table.py [RUN_FOLDER]      prints the table
    python3 doc/results_table.py --readme [RUN]    replaces it in README.md

RUN_FOLDER is the sign-off tool's output of `signoff run signoff/dubxcan.toml`
(default build/signoff/dubxcan); its spec/values.csv holds each row's figure at each
corner. The drawn front end's own row comes from the run of signoff/frontend.toml beside
it (RUN_FOLDER/../frontend). The column "from" says what each figure simulates. Limits come from signoff/dubxcan.limits.toml (the locked rows) and
signoff/dubxcan.toml and signoff/blocks.toml (the project's own); open rows and their reasons from signoff/pending.
A row with no figure in the run says so. The table lists the locked rows first.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "slow_cold", "fast"]
START, END = "<!-- results: made by doc/results_table.py -->", "<!-- end of results -->"


# what a figure simulates, by its bench
SOURCE = {"lane": "transistors, front end extracted", "xtalk": "transistors, front end extracted",
          "fe_tau": "front end extracted", "model": "model (blocks measured on the extracted front end)",
          "logic": "logic", "channel": "channel model", "flow": "logic, routed",
          "flow.synth_cells": "logic, synthesised", "fe_wire": "front end extracted",
          "rx_frontend": "front end drawn"}


def source(row):
    figure = row["figure"]
    return SOURCE.get(figure, SOURCE.get(figure.split(".")[0], "schematic"))


def rows():
    locked = tomllib.loads((ROOT / "signoff/dubxcan.limits.toml").read_text())["spec"]
    own = []
    for name in ("signoff/dubxcan.toml", "signoff/blocks.toml", "signoff/frontend.toml"):
        own += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return [(row, True) for row in locked] + [(row, False) for row in own]


def pending():
    found = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.partition(" ")
            if key.startswith(("dubxcan:spec:", "frontend:spec:")):
                found[key.split(":")[2]] = reason.strip()
    return found


def figures(run):
    found = {}
    for path in (Path(run) / "spec/values.csv", Path(run).parent / "frontend/spec/values.csv"):
        if not path.is_file():
            sys.exit(f"no {path}: run `make signoff` first")
        with path.open() as handle:
            for entry in csv.DictReader(handle):
                found.setdefault(entry["row"], {}).setdefault(entry["where"].split()[0], []).append(entry["value"])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def fmt(values):
    numbers = []
    for value in values:
        try:
            numbers.append(float(value))
        except ValueError:
            return "no figure"
    if len(numbers) > 1:
        return f"{max(numbers, key=abs):.4g} (worst of {len(numbers)} mismatch samples)"
    if numbers[0] == int(numbers[0]) and abs(numbers[0]) >= 1e4:
        return f"{numbers[0]:.0f}"
    return f"{numbers[0]:.4g}"


def table(run):
    got, open_rows = figures(run), pending()
    lines = ["| row | requirement | from | limit | " + " | ".join(CORNERS) + " | status |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row, locked in rows():
        name = row["name"]
        per = got.get(name, {})
        cells = [fmt(per[c]) if c in per else "" for c in CORNERS]
        if name in open_rows:
            status = "pending: " + open_rows[name]
        elif not per and row.get("stretch"):
            status = "stretch, no figure in this run"
        elif not per:
            status = "no figure in this run"
        else:
            status = "met" + (" (stretch)" if row.get("stretch") else "")
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| {name}{'' if locked else ' (project)'} | {about} | {source(row)} | {limit(row)} | "
                     + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def main(argv):
    readme = "--readme" in argv
    args = [a for a in argv if a != "--readme"]
    run = args[0] if args else ROOT / "build/signoff/dubxcan"
    text = table(run)
    if not readme:
        print(text)
        return
    path = ROOT / "README.md"
    body = path.read_text()
    if START not in body or END not in body:
        sys.exit("README.md has no results markers")
    head, rest = body.split(START, 1)
    _, tail = rest.split(END, 1)
    path.write_text(head + START + "\n" + text + "\n" + END + tail)


if __name__ == "__main__":
    main(sys.argv[1:])
