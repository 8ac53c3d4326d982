#!/usr/bin/env python3
# ============================================================================
# front_end_fits.py      Block fits at each corner for the logic benches
# ============================================================================
"""Fit the DCO, TDC and retimer at each corner and write tb/front_end_fits.svh.

Each corner's PDK header is taken from a deck that `signoff sim` wrote for
that corner (its lines up to the standard-cell include), so the corner's
process, passives, supply and temperature are exactly signoff's.
"""

import argparse
import concurrent.futures
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import edge_times  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402
from model import fit, spice  # noqa: E402

CELLS = ["ref_buffer", "bias", "dco", "tdc", "counter", "retimer", "out_buffer"]
TABLE_BANDS = [0, 4, 8, 12, 16, 20, 24, 28, 31]
SAG = 0.95
HEADER_END = re.compile(r"^\.include .*sg13g2_stdcell\.spice")
TITLE = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C")
NAMES = {"tt": "tt", "ss": "slow", "ff": "fast"}


# ----------------------------------------------------------------------------
# Corners from signoff decks
# ----------------------------------------------------------------------------

def header_lines(deck):
    lines = Path(deck).read_text().splitlines()
    match = TITLE.match(lines[0]) if lines else None
    if match is None:
        raise SystemExit(f"{deck}: first line is not a signoff corner title")
    for index, line in enumerate(lines):
        if HEADER_END.match(line):
            return NAMES.get(match.group(1), match.group(1)), float(match.group(2)), \
                float(match.group(3)), lines[:index + 1]
    raise SystemExit(f"{deck}: no standard-cell include ends the corner header")


def make_corner(name, vdd, temp, lines, folder):
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(line if not line.startswith(".param vdd=") else f".param vdd={vdd:.4f}"
                     for line in lines)
    header = folder / "header.spice"
    header.write_text(text + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() + "\n" for cell in CELLS))
    return spice.Corner(name, vdd, temp, header, netlist, folder)


def spice_home(work):
    """Makes work the HOME whose .spiceinit every ngspice run of this process reads.

    ngspice reads .spiceinit from HOME when the run folder has none. $PDK may
    name another kit in the environment, so it is spelled out.
    """
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    text = init.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2")
    (work / ".spiceinit").write_text(text + "set num_threads=1\nset numdgt=14\n")
    os.environ["HOME"] = str(work)


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def band_frequency(corner, band, vring):
    """Frequency at fine code 128 over 48 ns, long enough for the lowest band at slow."""
    folder = corner.folder / f"table_b{band}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(fit.oscillator_deck(corner, band, 128, 48, "xdco.n0", vring), folder, "dco")
    wave = read_wrdata(folder / "ckv.txt", list(fit.OSCILLATOR_WAVES))
    rises = edge_times(wave["time"], wave["ckv_tdc"], corner.vdd / 2, "rise")
    rises = rises[rises > 8e-9]
    if rises.size < 11:
        raise spice.SimulationError(f"band {band}: {rises.size} rising edges from 8 to 48 ns")
    return (rises.size - 1) / (rises[-1] - rises[0])


def fit_one(deck, work):
    name, vdd, temp, lines = header_lines(deck)
    log = (work / f"{name}.log").open("w")

    def note(text):
        log.write(text + "\n")
        log.flush()

    corner = make_corner(name, vdd, temp, lines, work / name)
    block_fit, centre = fit.fit_corner(corner, "xdco.n0", log=note)

    # Band table at fine code 128, each run from the band's own running level
    table = {}
    for band in TABLE_BANDS:
        table[band] = band_frequency(corner, band, centre.vring)
        note(f"table: band {band:2d}: {table[band] / 1e6:8.2f} MHz")
    bands = np.array(TABLE_BANDS, dtype=float)
    periods = 1 / np.array([table[band] for band in TABLE_BANDS])
    period_fit = np.polyfit(bands, periods, 2)
    all_bands = 1 / np.polyval(period_fit, np.arange(fit.BANDS))
    worst = max(abs(all_bands[band] / table[band] - 1) for band in TABLE_BANDS)
    note(f"table: period fit within {100 * worst:.2f} %")

    # Supply sag of 5 %: DCO frequency at the fitted band and the TDC step
    sagged = make_corner(name, vdd * SAG, temp, lines, work / f"{name}_sag")
    sag_run = fit.oscillate(sagged, block_fit.band, 128, "xdco.n0", "sag", centre.vring * SAG)
    sag_step = fit.tdc_step(sagged, 1 / sag_run.frequency)
    log.close()
    return {
        "name": name, "vdd": vdd, "temp": temp, "fit": block_fit, "bands": all_bands, "table": table,
        "table_error": worst, "sag_frequency": sag_run.frequency, "sag_step": sag_step,
    }


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def svh(results, command):
    out = ["// " + "=" * 76,
           "// front_end_fits.svh      Fitted front-end values, generated",
           "// " + "=" * 76,
           "",
           "// Generated by tb/front_end_fits.py from model/fit.py runs at each corner.",
           "// Do not edit. Command:",
           f"//   {command}",
           "",
           "task automatic load_fit(input string corner);"]
    for index, result in enumerate(results):
        block = result["fit"]
        push = (result["sag_frequency"] / block.f_center - 1) / (result["vdd"] * (SAG - 1))
        step_push = (result["sag_step"] / block.step - 1) / (result["vdd"] * (SAG - 1))
        keyword = "if" if index == 0 else "end else if"
        out.append(f'  {keyword} (corner == "{result["name"]}") begin')
        out.append(f'    // {result["vdd"]:.2f} V, {result["temp"]:g} C, band {block.band} nearest 900 MHz')
        rows = [
            ("nominal_vdd", f"{result['vdd']:.4f}"),
            ("step_ps", f"{block.step * 1e12:.4f}"),
            ("duty", f"{block.duty:.5f}"),
            ("fit_band", f"{block.band}"),
            ("fit_centre_mhz", f"{block.f_center / 1e6:.4f}"),
            ("gain_mhz", f"{block.k_fine / 1e6:.6f}"),
            ("gain2_mhz", f"{block.k_fine2 / 1e6:.8f}"),
            ("push_per_volt", f"{push:.5f}"),
            ("step_per_volt", f"{step_push:.5f}"),
            ("retimer_ps", f"{block.retimer_delay * 1e12:.2f}"),
        ]
        for key, value in rows:
            out.append(f"    {key:<16} = {value};")
        for band, frequency in enumerate(result["bands"]):
            out.append(f"    band_mhz[{band:2d}]     = {frequency / 1e6:.4f};")
    out.append('  end else begin')
    out.append('    $display("FAIL no fit for corner %s", corner);')
    out.append('  end')
    out.append("endtask")
    return "\n".join(out) + "\n"


def generator_arguments(description, out):
    """Command line of a front-end generator: the corner decks, the svh and the workers."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--deck", action="append", required=True, help="a signoff deck of one corner")
    parser.add_argument("--out", default=str(out))
    parser.add_argument("--jobs", type=int, default=2)
    return parser.parse_args()


def main():
    arguments = generator_arguments(__doc__, ROOT / "tb" / "front_end_fits.svh")

    with tempfile.TemporaryDirectory(prefix="front_end_fits_") as folder:
        work = Path(folder)

        spice_home(work)

        with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(fit_one, arguments.deck, [work] * len(arguments.deck)))
        for result in results:
            print(f"{result['name']}: band {result['fit'].band} {result['fit'].f_center / 1e6:.2f} MHz, "
                  f"step {result['fit'].step * 1e12:.2f} ps, table fit within {100 * result['table_error']:.2f} %")

    order = {"tt": 0, "slow": 1, "fast": 2}
    results.sort(key=lambda result: order.get(result["name"], 9))
    command = "python3 tb/front_end_fits.py " + " ".join(f"--deck DECK_{r['name'].upper()}" for r in results)
    Path(arguments.out).write_text(svh(results, command))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
