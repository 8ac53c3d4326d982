# ============================================================================
# checks.py      Input checks shared by the measurements
# ============================================================================

import numpy as np


def as_samples(name, values, min_length=2):
    """Return a finite 1-D float array, or raise ValueError naming the input."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric array ({error})") from None
    if raw.dtype.kind not in "iuf":
        raise ValueError(f"{name} is not numeric (array of dtype {raw.dtype})")
    array = raw.astype(float)

    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise ValueError(f"{name} has {array.size} samples, needs at least {min_length}")

    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} has a non-finite value at index {bad[0]} ({array[bad[0]]})")
    return array


def as_increasing(name, values, min_length=2):
    """Return a finite, strictly increasing 1-D float array."""
    array = as_samples(name, values, min_length)
    bad = np.flatnonzero(np.diff(array) <= 0)
    if bad.size:
        k = bad[0]
        raise ValueError(
            f"{name} is not strictly increasing at index {k + 1} "
            f"({array[k]!r} then {array[k + 1]!r})"
        )
    return array


def as_number(name, value, positive=False):
    """Return a finite float, positive if asked."""
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (str, bytes, bool)) or np.ndim(value) != 0:
        raise ValueError(f"{name} is not a number ({value!r})")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number ({value!r})") from None

    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite ({number})")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number
