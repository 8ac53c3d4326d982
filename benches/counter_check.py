# ============================================================================
# counter_check.py      Count and wrap errors of the counter check
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.counter import counter_samples
from measure.waveform import read_wrdata

CASES = ["960", "low", "cold", "top"]

# Checked samples a case must give, one per reference gap of the deck
SAMPLES = 6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    count_errors = 0
    wrap_errors = 0
    wraps_seen = set()
    print(f"{'case':>5} {'time ns':>9} {'edges':>6} {'count':>6} {'expect':>7} {'wrap':>5} {'expect':>7}")
    for case in CASES:
        wave = read_wrdata(folder / f"counter_{case}.txt")
        supply = max(wave["v(ckv)"])
        records = counter_samples(
            wave["time"], wave["v(ckv)"], wave["v(ckr)"],
            [wave[f"v(cnt{bit})"] for bit in range(4, -1, -1)],
            [wave["v(wrap1)"], wave["v(wrap0)"]],
            supply / 2, wave["v(lead)"][0])
        if len(records) < SAMPLES:
            raise SystemExit(f"case {case}: {len(records)} checked samples, expected {SAMPLES}")

        # A bit that never changes between samples can't be seen stuck
        for bit in range(5):
            levels = {(record["expected_count"] >> bit) & 1 for record in records}
            if levels != {0, 1}:
                raise SystemExit(f"case {case}: expected counts hold bit {bit} at {levels.pop()}")
        for record in records:
            flag = "" if record["count_ok"] and record["wrap_ok"] else "  error"
            print(f"{case:>5} {record['time'] * 1e9:9.3f} {record['edges']:6d} {record['count']:6d} "
                  f"{record['expected_count']:7d} {record['wrap']:5d} {record['expected_wrap']:7d}{flag}")
            count_errors += not record["count_ok"]
            wrap_errors += not record["wrap_ok"]
            wraps_seen.add(record["expected_wrap"])

    # A run whose gaps never reach every wrap value can't judge the wrap bits
    if wraps_seen != {0, 1, 2, 3}:
        raise SystemExit(f"expected wrap counts {sorted(wraps_seen)} do not cover 0 to 3")
    print(f"count_errors = {count_errors}")
    print(f"wrap_errors = {wrap_errors}")


if __name__ == "__main__":
    main()
