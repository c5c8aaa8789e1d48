#!/usr/bin/env python3
"""CPU ledger of the last sign-off run: minutes by bench and corner, from the run folders signoff leaves."""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_min\s*=\s*([-+.0-9eE]+)\s*$", re.M)
BUDGET_MIN = 175  # so that a 2-core machine ends CI inside its two hours


def minutes(folder):
    """A command bench's own CPU minutes (it must print them); for a deck, the wall minutes from the deck to the
    end of its log, which for a one-thread ngspice run on a core of its own is its CPU time."""
    command = folder / "command.log"
    if command.is_file():
        found = CPU.findall(command.read_text(errors="replace"))
        if not found:
            raise SystemExit(f"ledger: {command} prints no cpu_min")
        return float(found[-1]), "cpu"
    log = folder / "run.log"
    starts = [path.stat().st_mtime for path in folder.iterdir() if path.name in ("run.sp", "run.log.cmd")]
    if not starts:
        starts = [min(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())]
    return (log.stat().st_mtime - min(starts)) / 60, "wall"


def ledger(root):
    rows = []
    for log in sorted(root.glob("*/spec/*/*/*.log")) + sorted(root.glob("*/spec/*/*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        folder = log.parent
        parts = folder.relative_to(root).parts
        configuration, bench, corner = parts[0], parts[2], "/".join(parts[3:])
        rows.append((configuration, bench, corner, *minutes(folder)))
    for log in sorted(root.glob("*/faults/*/run.log")):
        folder = log.parent
        parts = folder.relative_to(root).parts
        rows.append((parts[0], f"fault {parts[2]}", "all", *minutes(folder)))
    return [row for row in rows if ".sim." not in row[0]]


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    rows = ledger(root)
    if not rows:
        print(f"ledger: no run folders under {root}", file=sys.stderr)
        sys.exit(1)
    print(f"{'configuration':16} {'bench':34} {'corner':12} {'minutes':>8}  kind")
    for configuration, bench, corner, value, kind in rows:
        print(f"{configuration:16} {bench:34} {corner:12} {value:8.2f}  {kind}")
    by_bench = {}
    for _, bench, _, value, _ in rows:
        by_bench[bench] = by_bench.get(bench, 0.0) + value
    print("by bench: " + ", ".join(f"{bench} {value:.1f}" for bench, value in sorted(by_bench.items(),
                                                                                    key=lambda item: -item[1])))
    total = sum(row[3] for row in rows)
    print(f"ledger total: {total:.1f} min (budget {BUDGET_MIN}, {'within' if total <= BUDGET_MIN else 'over'})")


if __name__ == "__main__":
    main()
