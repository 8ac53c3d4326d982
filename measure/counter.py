# ============================================================================
# counter.py      Counter samples against the ckv edges between them
# ============================================================================

import numpy as np

from measure.checks import as_increasing, as_number, as_samples
from measure.edges import edge_times


def _word(t, bits, times, level):
    """Binary value of bits (MSB first) at each of times."""
    word = np.zeros(len(times), dtype=int)
    for bit in bits:
        word = 2 * word + (np.interp(times, t, bit) > level).astype(int)
    return word


def counter_samples(t, ckv, ckr, counts, wraps, level, start, read_before=50e-12):
    """Check every counter sample against the ckv edges counted in the waveform.

    ckr rising edges after start are the samples. Sample k is read at ckr's
    next falling edge less read_before, and the ckv rising edges after ckr
    rise k-1 up to ckr rise k give its expected advance n. The count must
    advance by n modulo 32, and the wrap bits must read min(3, carries), the
    carries being (previous count + n) // 32. The first sample after start
    only sets the previous count. counts and wraps are MSB first.

    Returns a list of dicts (time, edges, count, wrap, expected_count,
    expected_wrap, count_ok, wrap_ok), one per checked sample.
    """
    t = as_increasing("t", t)
    ckv = as_samples("ckv", ckv)
    ckr = as_samples("ckr", ckr)
    counts = [as_samples(f"count bit {k}", bit) for k, bit in enumerate(counts)]
    wraps = [as_samples(f"wrap bit {k}", bit) for k, bit in enumerate(wraps)]
    if len(counts) != 5 or len(wraps) != 2:
        raise ValueError(f"expected 5 count bits and 2 wrap bits, got {len(counts)} and {len(wraps)}")
    for name, values in [("ckv", ckv), ("ckr", ckr)] + [("a count or wrap bit", v) for v in counts + wraps]:
        if values.size != t.size:
            raise ValueError(f"{name} has {values.size} samples against {t.size} times")
    level = as_number("level", level, positive=True)
    start = as_number("start", start)

    hysteresis = level / 2
    ckv_rises = edge_times(t, ckv, level, "rise", hysteresis)
    samples = edge_times(t, ckr, level, "rise", hysteresis)
    falls = edge_times(t, ckr, level, "fall", hysteresis)
    samples = samples[samples > start]

    # Read each sample before the ckr fall that follows it
    reads = []
    for time in samples:
        later = falls[falls > time]
        if later.size == 0:
            break
        reads.append(later[0] - read_before)
    samples = samples[:len(reads)]
    if len(reads) < 2:
        raise ValueError(f"only {len(reads)} complete ckr samples after {start}")
    reads = np.array(reads)
    code = _word(t, counts, reads, level)
    wrap = _word(t, wraps, reads, level)

    records = []
    for k in range(1, len(samples)):
        edges = int(np.count_nonzero((ckv_rises > samples[k - 1]) & (ckv_rises <= samples[k])))
        expected_count = (code[k - 1] + edges) % 32
        expected_wrap = min(3, (code[k - 1] + edges) // 32)
        records.append({
            "time": float(samples[k]),
            "edges": edges,
            "count": int(code[k]),
            "wrap": int(wrap[k]),
            "expected_count": int(expected_count),
            "expected_wrap": int(expected_wrap),
            "count_ok": bool(code[k] == expected_count),
            "wrap_ok": bool(wrap[k] == expected_wrap),
        })
    return records
