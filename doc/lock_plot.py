#!/usr/bin/env python3
# ============================================================================
# lock_plot.py      Makes doc/lock_transient.png from make loop-long runs
# ============================================================================

import argparse
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
F_OUT_MHZ = 900.0


class PlotError(RuntimeError):
    pass


def read_run(folder):
    """Per-cycle rows and the ripple windows (none in a settle stage) of one make loop-long stage."""
    folder = Path(folder)
    table, record = folder / "cycles.csv", folder / "long.json"
    for path in (table, record):
        if not path.is_file():
            raise PlotError(f"{path} is missing: run make loop-long-settle first")
    with open(table) as stream:
        rows = list(csv.DictReader(stream))
    if len(rows) < 100:
        raise PlotError(f"{table} holds {len(rows)} cycles, too few for a lock transient")
    columns = {key: [float(row[key]) if row[key] != "nan" else float("nan") for row in rows]
               for key in ("time_us", "frequency_mhz", "fine", "integral", "lock")}
    return columns, json.loads(record.read_text())["windows"]


def plot(runs, png, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(runs), figsize=(4.5 * len(runs), 5.4), dpi=100, sharex="col",
                                squeeze=False)
    for column, (corner, (data, windows)) in enumerate(runs.items()):
        time = data["time_us"]
        error = [(value / F_OUT_MHZ - 1) * 1e6 for value in data["frequency_mhz"]]
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time, error, lw=0.8, color="tab:blue")
        top.set_ylim(-2500, 2500)
        top.set_ylabel("output frequency error (ppm)")
        top.set_title(f"{corner}, whole transistor loop")
        bottom.step(time, data["fine"], where="post", lw=0.6, color="tab:gray", label="fine code")
        # Edge 0 comes before the preset, where the integral path reads its reset code.
        bottom.plot(time[1:], data["integral"][1:], lw=1.2, color="tab:red", label="integral path")
        bottom.set_ylabel("fine code")
        bottom.set_xlabel("time (us)")
        locked = [t for t, level in zip(time, data["lock"]) if level > 0.5]
        for axis in (top, bottom):
            if locked:
                axis.axvline(locked[0], color="tab:green", lw=0.8, ls="--")
            for volts, start, stop in windows:
                axis.axvspan(start * 1e6, stop * 1e6, color="tab:orange", alpha=0.15)
                if axis is top:
                    axis.text((start + stop) / 2 * 1e6, 2200, f"{volts * 1e3:g} mV", ha="center", fontsize=8)
            axis.grid(alpha=0.3)
        bottom.legend(loc="upper right", fontsize=8)
    if any(windows for _, windows in runs.values()):
        title = f"Lock, then 50 MHz ripple on vdda (make loop-long, commit {commit})"
    else:
        title = f"Lock from four codes off with the integral on (make loop-long-settle, commit {commit})"
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100, metadata={"Software": "doc/lock_plot.py"})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock transient of the long transistor runs")
    parser.add_argument("--run", action="append", required=True, metavar="CORNER=FOLDER")
    parser.add_argument("--commit", required=True, help="the commit that the runs were made on")
    parser.add_argument("--out", default=str(ROOT / "doc" / "lock_transient.png"))
    arguments = parser.parse_args(argv)
    runs = {}
    try:
        for item in arguments.run:
            corner, _, folder = item.partition("=")
            if not folder:
                raise PlotError(f"--run {item} is not CORNER=FOLDER")
            runs[corner] = read_run(folder)
        plot(runs, arguments.out, arguments.commit)
    except PlotError as error:
        print(f"lock_plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
