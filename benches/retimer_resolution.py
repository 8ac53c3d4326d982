# ============================================================================
# retimer_resolution.py      Time constant, window and MTBF of the retimer
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.metastability import chain_resolution, fit_resolution, fleet_years, mtbf_seconds

# Fit range, distances from the capture boundary
FIT_LOW  = 1e-14
FIT_HIGH = 1e-12

F_DATA = 100e6       # both edges of the 50 MHz reference
PARTS  = 1e6
PASSES = {0: "", 1: "_cold"}


def read_log(text):
    """Boundary and fit records of each pass from the deck's log."""
    boundaries, fits = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("boundary", "fit"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise SystemExit(f"run.log line {number} is not a {words[0]} record: {line!r}") from None
        if words[0] == "boundary":
            if len(values) != 6:
                raise SystemExit(f"run.log line {number} has {len(values)} boundary values, expected 6")
            run, _, decision, _, period, nominal = values
            boundaries[int(run)] = {"decision": decision, "period": period, "nominal": nominal}
        else:
            if len(values) != 5:
                raise SystemExit(f"run.log line {number} has {len(values)} fit values, expected 5")
            run, side, distance, delay, captured = values
            fits.setdefault(int(run), []).append((int(side), distance, delay, int(captured)))
    return boundaries, fits


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    boundaries, fits = read_log((folder / "run.log").read_text())

    fleet = []
    for run, suffix in PASSES.items():
        if run not in boundaries or run not in fits:
            raise SystemExit(f"pass {run} left no boundary or fit records")
        records = fits[run]

        # Runs ahead of the boundary must capture, and those behind must not
        for side, distance, delay, captured in records:
            if distance >= FIT_LOW and captured != (side == 0):
                raise SystemExit(f"pass {run}: a run {distance:.3g} s {'ahead of' if side == 0 else 'behind'} "
                                 f"the boundary {'missed' if side == 0 else 'captured'}")
        ahead = [(distance, delay) for side, distance, delay, _ in records if side == 0]
        distances, delays = zip(*ahead)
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
        fleet.append(fleet_years(mtbf, PARTS))

    print(f"mtbf_fleet_years = {min(fleet):.4e}")


if __name__ == "__main__":
    main()
