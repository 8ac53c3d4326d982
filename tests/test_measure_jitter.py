# ============================================================================
# test_measure_jitter.py      Tests of the rms phase error
# ============================================================================

import numpy as np
import pytest

from measure.jitter import phase_rms_ps

F_CARRIER = 900e6
N = np.arange(32768)


def test_sine_reads_its_rms():
    # A cosine of whole periods, which the fitted line leaves whole
    phase = 0.31 + 2.2e-4 * N + 0.01 * np.cos(2 * np.pi * N / 4096)

    assert phase_rms_ps(phase, F_CARRIER) == pytest.approx(0.01 / np.sqrt(2) / F_CARRIER * 1e12, rel=1e-3)


def test_sawtooth_one_step_high_reads_step_over_root_twelve():
    step_ps = 47.9
    phase = step_ps * 1e-12 * F_CARRIER * ((N % 2950) / 2950 - 0.5) - 1.7e-5 * N

    assert phase_rms_ps(phase, F_CARRIER) == pytest.approx(step_ps / np.sqrt(12), rel=0.01)


def test_held_phase_fails():
    with pytest.raises(ValueError, match="no modulation"):
        phase_rms_ps(0.2 + 3e-4 * N, F_CARRIER)


def test_garbled_or_short_record_fails():
    phase = 0.01 * np.sin(2 * np.pi * N / 2950)
    phase[7] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        phase_rms_ps(phase, F_CARRIER)
    with pytest.raises(ValueError, match="needs at least 32768"):
        phase_rms_ps(phase[:1000], F_CARRIER, min_samples=32768)
    with pytest.raises(ValueError, match="must be positive"):
        phase_rms_ps(np.sin(N / 10.0), 0.0)
