#!/usr/bin/env python3
"""Prints the figures of a `make crossed` run as an RST table, one row of the specification a line and one crossed
corner a column, from the logs under build/crossed. A bench that has no log or no row line shows why."""

import re
import sys
from pathlib import Path

CORNERS = ["ss_cold_typ", "ff_hot_low", "sf_cold", "sf_hot", "fs_cold", "fs_hot", "ss_hot_bcs", "ff_cold_wcs"]
BENCHES = ["startup", "stability", "settle", "istage", "comparator", "fbsw"]
ROW = re.compile(r"^row (\S+), (met|unmet|[^:]*) on the \w+: (.+?) \((.*)\) at (\S+)$")


def figures(folder):
    table, rows, notes = {}, [], {}
    for bench in BENCHES:
        for corner in CORNERS:
            log = folder / f"{bench}.{corner}.log"
            if not log.is_file():
                notes[(bench, corner)] = "not run"
                continue
            found = False
            for line in log.read_text(errors="replace").splitlines():
                match = ROW.match(line.strip())
                if not match:
                    continue
                name, verdict, value, _, _ = match.groups()
                found = True
                if name not in rows:
                    rows.append(name)
                table[(name, corner)] = value if verdict == "met" else f"{value}, {verdict}"
            if not found:
                notes[(bench, corner)] = "no figure" if log.stat().st_size else "running or stopped"
    return table, rows, notes


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossed")
    table, rows, notes = figures(folder)
    cells = [["row"] + CORNERS]
    for name in rows:
        cells.append([name] + [table.get((name, corner), "-") for corner in CORNERS])
    widths = [max(len(row[k]) for row in cells) for k in range(len(cells[0]))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    for index, row in enumerate(cells):
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if index == 0:
            print(rule)
    print(rule)
    for (bench, corner), note in sorted(notes.items()):
        print(f"- {bench} at {corner}: {note}")


if __name__ == "__main__":
    main()
