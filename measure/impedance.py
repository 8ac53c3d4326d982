# ============================================================================
# impedance.py      Resonance of a supply's impedance sweep
# ============================================================================

import numpy as np

from measure.checks import as_increasing, as_samples


def resonance(frequency, magnitude, band):
    """Peak frequency and impedance of a sweep, and its largest impedance within band (low, high).

    A peak at either end of the sweep is no resonance that the sweep has
    found, so it raises, as does a band that the sweep does not cover.
    """
    frequency = as_increasing("frequency", frequency, min_length=5)
    magnitude = as_samples("magnitude", magnitude, min_length=5)
    if magnitude.size != frequency.size:
        raise ValueError(f"{magnitude.size} magnitudes for {frequency.size} frequencies")
    if np.any(magnitude < 0):
        raise ValueError("an impedance magnitude is negative")
    low, high = band
    if not frequency[0] < low < high < frequency[-1]:
        raise ValueError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")

    peak = int(np.argmax(magnitude))
    if peak in (0, magnitude.size - 1):
        raise ValueError(f"the largest impedance lies at the end of the sweep ({frequency[peak]:.4g} Hz)")
    inside = (frequency >= low) & (frequency <= high)
    return {"peak_hz": float(frequency[peak]), "peak_ohm": float(magnitude[peak]),
            "band_ohm": float(np.max(magnitude[inside]))}
