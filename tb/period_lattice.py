#!/usr/bin/env python3
# ============================================================================
# period_lattice.py      Period estimate bias of a locked, noiseless loop
# ============================================================================
"""Error of the averaged T_H + T_L when the reference phase moves by FCW."""

import argparse
import math

SPAN = 40


def period_error(fcw, step_ps, duty, start, samples=6400):
    period = 1.0e6 / (fcw * 50.0) / step_ps
    high, low = duty * period, (1.0 - duty) * period
    high_samples, low_samples = [], []
    for index in range(samples):
        rise = ((start + fcw * index) % 1.0) * period

        # Rising edge newer: the falling edge before it closes a low time
        if rise < high:
            fall = rise + low
            if fall < SPAN:
                low_samples.append(math.floor(fall) - math.floor(rise))
        elif rise < SPAN:
            fall = rise - high
            high_samples.append(math.floor(rise) - math.floor(fall))
    estimate = sum(high_samples) / len(high_samples) + sum(low_samples) / len(low_samples)
    return estimate / period - 1.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--phases", type=int, default=200, help="start phases tried")
    arguments = parser.parse_args()
    cases = [(18.06, 45), (18.06, 26), (18.06, 80), (14.4, 26), (14.4, 45), (14.4, 80),
             (19.2, 80), (18.5, 45), (18.01, 45)]
    print(f"{'FCW':>8} {'step ps':>8} {'min %':>8} {'max %':>8}")
    for fcw, step in cases:
        errors = [period_error(fcw, step, 0.5, phase / arguments.phases)
                  for phase in range(arguments.phases)]
        print(f"{fcw:8.4f} {step:8d} {100 * min(errors):+8.2f} {100 * max(errors):+8.2f}")


if __name__ == "__main__":
    main()
