# ============================================================================
# dco_step.py      Kick and settling figures of the DCO step bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.edges import edge_times
from measure.kick import code_steps, step_response
from measure.waveform import read_wrdata

BEFORE = 20e-9
SKIP   = 20e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "dco_step.txt")
    t = wave["time"]

    # Fine code from the pin sources
    supply = max(np.max(wave[f"v(cf{bit})"]) for bit in range(8))
    code = sum((wave[f"v(cf{bit})"] > supply / 2).astype(int) << bit for bit in range(8))
    times, old, new = code_steps(t, code)

    # Edges of the output tap, ring start-up left out
    out = wave["v(ckv_out)"]
    edges = edge_times(t, out, supply / 2, hysteresis=supply / 4)
    edges = edges[edges > 5e-9]

    # Period LSB from the widest step, then every step against it
    ends = np.append(times[1:], t[-1])
    steps = []
    for time, end in zip(times, ends):
        steps.append(step_response(edges, time, BEFORE, SKIP, end - time, 1.0))
    widest = int(np.argmax(np.abs(new - old)))
    lsb = abs(steps[widest]["period_after"] - steps[widest]["period_before"]) / abs(new[widest] - old[widest])

    kicks, settles = [], []
    print(f"{'step':>12} {'time ns':>8} {'period ps':>10} {'kick cycles':>12} {'settle ns':>10}")
    for time, end, first, second in zip(times, ends, old, new):
        result = step_response(edges, time, BEFORE, SKIP, end - time, lsb)
        carry = bin(int(first) ^ int(second)).count("1") > 1
        print(
            f"{first:5d} to {second:3d} {time * 1e9:8.2f} {result['period_after'] * 1e12:10.2f} "
            f"{result['kick_cycles']:12.4f} {result['settle'] * 1e9:10.2f}{'  carry' if carry else ''}"
        )
        if carry:
            kicks.append(abs(result["kick_cycles"]))
            settles.append(result["settle"])

    print(f"lsb_ps = {lsb * 1e12:.4f}")
    print(f"carry_kick_cycles = {max(kicks):.4f}")
    print(f"code_settle_ns = {max(settles) * 1e9:.3f}")


if __name__ == "__main__":
    main()
