# ============================================================================
# retimer_resolution.py      Time constant, window and MTBF of the retimer
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.metastability import chain_resolution, fit_resolution, fleet_years, mtbf_seconds, read_records

# Fit range, distances from the capture boundary
FIT_LOW  = 1e-14
FIT_HIGH = 1e-12

F_DATA = 100e6       # both edges of the 50 MHz reference
PARTS  = 1e6
PASSES = {0: "", 1: "_cold"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        boundaries, fits = read_records((folder / "run.log").read_text())
    except ValueError as error:
        raise SystemExit(f"run.log: {error}")

    # A pass whose fit fails gives no MTBF, and the fleet figure is left out.
    fleet = []
    for run, suffix in PASSES.items():
        try:
            fleet.append(report_pass(run, suffix, boundaries, fits))
        except ValueError as error:
            print(f"pass {run}: no MTBF, {error}")
    if len(fleet) == len(PASSES):
        print(f"mtbf_fleet_years = {min(fleet):.4e}")


def report_pass(run, suffix, boundaries, fits):
    """Print the fit and MTBF of one pass, and return the fleet MTBF in years."""
    if run not in boundaries or run not in fits:
        raise ValueError("the deck left no boundary or fit records")

    # Every run in the fit range must capture
    for distance, delay, captured in fits[run]:
        if FIT_LOW <= distance <= FIT_HIGH and not captured:
            raise ValueError(f"the run {distance:.3g} s ahead of the boundary did not capture")
    distances, delays, _ = zip(*fits[run])
    tau, t0_capture, points = fit_resolution(distances, delays, FIT_LOW, FIT_HIGH)

    # The miss side is taken as wide as the capture side, since its
    # output only dips towards mid-supply and gives no crossing to time.
    t0 = 2 * t0_capture
    period = boundaries[run]["period"]
    decision = boundaries[run]["decision"]
    resolution = chain_resolution(tau, t0, period, decision)
    mtbf = mtbf_seconds(tau, t0, resolution, 1 / period, F_DATA)

    print(f"fit_points{suffix} = {points}")
    print(f"tau{suffix}_ps = {tau * 1e12:.3f}")
    print(f"t0{suffix}_s = {t0:.4e}")
    print(f"resolution{suffix}_ps = {resolution * 1e12:.1f}")
    print(f"mtbf{suffix}_years = {fleet_years(mtbf, 1):.4e}")
    return fleet_years(mtbf, PARTS)


if __name__ == "__main__":
    main()
