#!/usr/bin/env python3
# ============================================================================
# cpu_times.py      CPU time of each bench run of a sign-off
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

# The command benches print their own CPU, and each deck prints its
# simulator's through measure/process_cpu.py after its last analysis.
# ngspice's own "rusage time" is an elapsed time, so it is not read.
NUMBER = r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)"
COMMAND_CPU = re.compile(rf"^bench_cpu_s = {NUMBER}\s*$", re.MULTILINE)
DECK_CPU = re.compile(rf"^deck_cpu_s = {NUMBER}\s*$", re.MULTILINE)


def run_folders(root):
    """Every folder of a sign-off output that holds one bench run.

    A fault's folder holds the log of its own sign-off run, whose bench runs
    lie below it, so only the innermost folders count.
    """
    root = Path(root)
    found = sorted({path.parent for name in ("run.log", "command.log") for path in root.rglob(name)})
    inner = {parent for folder in found for parent in folder.parents}
    return [folder for folder in found if folder not in inner]


def cpu_of(folder):
    """CPU seconds of one run, or None where its log printed none (or a command printed two)."""
    folder = Path(folder)
    for name, pattern in (("command.log", COMMAND_CPU), ("run.log", DECK_CPU)):
        log = folder / name
        if log.is_file():
            values = pattern.findall(log.read_text(errors="replace"))
            return float(values[0]) if len(values) == 1 else None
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
    print("CPU seconds of each run, user and system, as the command bench or the deck's simulator")
    print("printed them; a deck's post script is not counted.")
    for name, seconds in rows:
        text = f"{seconds:10.0f}" if seconds is not None else "  not printed"
        print(f"{name:<{width}s} {text}")
    missing = sum(seconds is None for _, seconds in rows)
    print(f"{'total':<{width}s} {total:10.0f} s ({total / 60:.0f} min) over {len(rows) - missing} runs"
          + (f", {missing} runs printed no CPU time" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
