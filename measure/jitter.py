# ============================================================================
# jitter.py      RMS phase error of a sampled record
# ============================================================================

import numpy as np

from measure.checks import as_number, as_samples
from measure.tone import line_residual

# A loop that holds its DCO reads its quantization error, far above this.
MIN_RMS_CYCLES = 1e-9


def phase_rms_ps(phase, f_carrier, min_samples=16):
    """RMS of a phase record in ps, after its mean frequency is removed.

    phase holds the carrier's phase in cycles at uniform samples. A
    least-squares line is removed, and the rest is scaled by the carrier's
    period. A record without modulation raises, since only a held or open
    loop gives one.
    """
    phase = as_samples("phase", phase, min_length=min_samples)
    f_carrier = as_number("f_carrier", f_carrier, positive=True)
    rms = float(np.sqrt(np.mean(line_residual(phase) ** 2)))
    if rms < MIN_RMS_CYCLES:
        raise ValueError(f"the phase holds no modulation ({rms:.3g} cycle rms), so no rms is given")
    return rms / f_carrier * 1e12
