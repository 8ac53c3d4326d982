# ============================================================================
# lock_hold.py      Lock assertion that holds to the end of a run
# ============================================================================

import numpy as np

from measure.checks import as_number, as_samples


class NotHeld(ValueError):
    """Lock was never asserted, fell again, or the run ends too soon after it."""


def lock_hold_time(times, values, end, minimum_hold, clears=(), clear_window=0.0, relock=0.0):
    """Time of the first rise of lock, if lock then holds to the end of the run.

    times and values are the changes of the lock output (0 or 1, times not
    decreasing, the last value at a repeated time standing). Lock counts as
    held when the run ends at least minimum_hold after the first rise, lock
    is high at end, and every fall after the first rise lies within
    clear_window after a time in clears (an FCW write, which clears lock by
    design) and is followed by a rise within relock. Anything else raises
    NotHeld with the reason; garbled input raises ValueError.
    """
    times = as_samples("lock change times", times, min_length=1)
    raw = np.asarray(values)
    if raw.shape != times.shape:
        raise ValueError(f"lock values have shape {raw.shape}, the times {times.shape}")
    if raw.dtype.kind not in "iub" or not np.all((raw == 0) | (raw == 1)):
        raise ValueError(f"lock values must be 0 or 1, got {np.unique(raw).tolist()}")
    backwards = np.flatnonzero(np.diff(times) < 0)
    if backwards.size:
        raise ValueError(f"lock change times go back at index {backwards[0] + 1}")
    end = as_number("end of the run", end)
    if end < times[-1]:
        raise ValueError(f"the run ends at {end} s, before the last lock change at {times[-1]} s")
    minimum_hold = as_number("minimum hold", minimum_hold, positive=True)
    clear_window = as_number("clear window", clear_window)
    relock = as_number("relock time", relock)
    clears = np.asarray(as_samples("clear times", clears, min_length=0), dtype=float)

    # Level after each distinct time, starting low
    last = np.append(times[1:] != times[:-1], True)
    times = times[last]
    levels = raw.astype(int)[last]
    previous = np.concatenate([[0], levels[:-1]])
    rises = times[(levels == 1) & (previous == 0)]
    falls = times[(levels == 0) & (previous == 1)]

    if rises.size == 0:
        raise NotHeld("lock was never asserted")
    asserted = float(rises[0])
    if end - asserted < minimum_hold:
        raise NotHeld(f"the run ends {(end - asserted) * 1e6:.3g} us after lock was asserted at "
                      f"{asserted * 1e6:.4g} us, less than {minimum_hold * 1e6:.3g} us")
    for fall in falls[falls > asserted]:
        cleared = np.any((clears <= fall) & (fall <= clears + clear_window))
        if not cleared:
            raise NotHeld(f"lock asserted at {asserted * 1e6:.4g} us fell at {fall * 1e6:.4g} us, "
                          "not at an FCW write")
        again = rises[rises > fall]
        if again.size == 0 or again[0] - fall > relock:
            back = f"rose again at {again[0] * 1e6:.4g} us" if again.size else "never rose again"
            raise NotHeld(f"lock cleared by the FCW write at {fall * 1e6:.4g} us {back}, "
                          f"not within {relock * 1e6:.3g} us")
    if levels[-1] != 1:
        raise NotHeld(f"lock is low at the end of the run ({end * 1e6:.4g} us)")
    return asserted
