#!/usr/bin/env python3
# ============================================================================
# cpu_times.py      CPU time of each bench run of a sign-off
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

# The command benches print their own CPU. The decks print ngspice's
# analysis time through "rusage time" after every analysis. The figure adds
# up over the analyses of one circuit and starts again with a new circuit
# (alterparam and reset), so a deck's time is the sum of the last figure
# before every fall and the last one of all.
COMMAND_CPU = re.compile(r"^bench_cpu_s = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


def run_folders(root):
    """Every folder of a sign-off output that holds one bench run."""
    root = Path(root)
    found = sorted({path.parent for name in ("run.log", "command.log") for path in root.rglob(name)})
    return [folder for folder in found if not any(parent in found for parent in folder.parents)]


def deck_seconds(values):
    """Analysis time of a deck from its successive rusage figures."""
    return sum(value for value, following in zip(values, values[1:] + [-1.0]) if following < value)


def cpu_of(folder):
    """CPU seconds of one run, or None where its log printed none (or a command printed two)."""
    folder = Path(folder)
    command = folder / "command.log"
    if command.is_file():
        values = COMMAND_CPU.findall(command.read_text(errors="replace"))
        return float(values[0]) if len(values) == 1 else None
    deck = folder / "run.log"
    if deck.is_file():
        values = [float(value) for value in DECK_CPU.findall(deck.read_text(errors="replace"))]
        return deck_seconds(values) if values else None
    return None


def table(root):
    """Rows of (run, seconds or None) and the total of the runs that printed one."""
    root = Path(root)
    rows = [(str(folder.relative_to(root)), cpu_of(folder)) for folder in run_folders(root)]
    return rows, sum(seconds for _, seconds in rows if seconds is not None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each bench run under a sign-off output folder")
    parser.add_argument("folder", help="the output folder of signoff run, for example build/signoff/kitdcsynth")
    arguments = parser.parse_args(argv)
    if not Path(arguments.folder).is_dir():
        print(f"cpu_times.py: {arguments.folder} is not a folder", file=sys.stderr)
        return 1
    rows, total = table(arguments.folder)
    if not rows:
        print(f"cpu_times.py: no bench run under {arguments.folder}", file=sys.stderr)
        return 1
    width = max(len(name) for name, _ in rows)
    print("Seconds of each run: the CPU time that a command bench prints, and the analysis time that")
    print("ngspice prints for a deck, which read up to about 8 % above the CPU time of its process.")
    for name, seconds in rows:
        text = f"{seconds:10.0f}" if seconds is not None else "  not printed"
        print(f"{name:<{width}s} {text}")
    missing = sum(seconds is None for _, seconds in rows)
    print(f"{'total':<{width}s} {total:10.0f} s ({total / 60:.0f} min) over {len(rows) - missing} runs"
          + (f", {missing} runs printed no CPU time" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
