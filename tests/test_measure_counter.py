# ============================================================================
# test_measure_counter.py      Tests of the counter sample check
# ============================================================================

import numpy as np
import pytest

from measure.counter import counter_samples

PERIOD = 1.0e-9
STEP   = 10e-12
LEVEL  = 0.6
START  = 2e-9

# ckr rises at these ckv periods, half a period after a ckv rise
SAMPLES = [3.5, 23.5, 61.5, 162.5, 169.5, 236.5]


def waves(start_count=5, extra_edge=None, stuck=None, wrap_map=None):
    """Sampled waveforms of an ideal counter and its sample register.

    extra_edge counts one more edge in the interval that ends at that sample
    index, stuck = (bit, level) holds a count bit, wrap_map maps the true wrap
    value to the value shown.
    """
    t = np.arange(0.0, (SAMPLES[-1] + 6) * PERIOD, STEP)
    ckv = np.where((t % PERIOD) < PERIOD / 2, 1.2, 0.0)
    ckr = np.zeros_like(t)
    counts = np.zeros((5, t.size))
    wraps = np.zeros((2, t.size))

    count = start_count
    previous = 0.0
    for index, sample in enumerate(SAMPLES):
        time = sample * PERIOD
        edges = int(np.floor(sample) - np.floor(previous)) if index else 0
        if extra_edge == index:
            edges += 1
        wrap = min(3, (count + edges) // 32) if index else 0
        count = (count + edges) % 32
        shown = wrap_map.get(wrap, wrap) if wrap_map else wrap
        after = t >= time
        ckr[(t >= time) & (t < time + 2 * PERIOD)] = 1.2
        for bit in range(5):
            value = (count >> (4 - bit)) & 1
            if stuck is not None and stuck[0] == 4 - bit:
                value = stuck[1]
            counts[bit, after] = 1.2 * value
        wraps[0, after] = 1.2 * ((shown >> 1) & 1)
        wraps[1, after] = 1.2 * (shown & 1)
        previous = sample
    return t, ckv, ckr, list(counts), list(wraps)


def check(**options):
    t, ckv, ckr, counts, wraps = waves(**options)
    return counter_samples(t, ckv, ckr, counts, wraps, LEVEL, START)


def test_ideal_counter_passes_with_known_edges():
    records = check()
    assert [record["edges"] for record in records] == [20, 38, 101, 7, 67]
    assert [record["expected_wrap"] for record in records] == [0, 1, 3, 0, 2]
    assert all(record["count_ok"] and record["wrap_ok"] for record in records)


def test_stuck_low_bit_is_caught():
    records = check(stuck=(0, 0))
    assert sum(not record["count_ok"] for record in records) >= 2


def test_extra_edge_is_caught():
    records = check(extra_edge=3)
    assert not records[2]["count_ok"]


@pytest.mark.parametrize("mapping", [{1: 2, 2: 1}, {2: 1, 1: 2}])
def test_swapped_wrap_bits_are_caught(mapping):
    records = check(wrap_map=mapping)
    wrong = [record for record in records if not record["wrap_ok"]]
    assert {record["expected_wrap"] for record in wrong} == {1, 2}


def test_wrap_that_rolls_over_is_caught():
    records = check(wrap_map={3: 0})
    assert not records[2]["wrap_ok"]


def test_mismatched_lengths_fail():
    t, ckv, ckr, counts, wraps = waves()
    with pytest.raises(ValueError):
        counter_samples(t, ckv[:-1], ckr, counts, wraps, LEVEL, START)


def test_missing_bit_fails():
    t, ckv, ckr, counts, wraps = waves()
    with pytest.raises(ValueError):
        counter_samples(t, ckv, ckr, counts[:4], wraps, LEVEL, START)


def test_non_finite_sample_fails():
    t, ckv, ckr, counts, wraps = waves()
    ckr = ckr.copy()
    ckr[100] = np.nan
    with pytest.raises(ValueError):
        counter_samples(t, ckv, ckr, counts, wraps, LEVEL, START)


def test_no_samples_fails():
    t, ckv, ckr, counts, wraps = waves()
    with pytest.raises(ValueError):
        counter_samples(t, ckv, np.zeros_like(ckr), counts, wraps, LEVEL, START)
