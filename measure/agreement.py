# ============================================================================
# agreement.py      Model against transistors on phase error
# ============================================================================

import numpy as np

from measure.checks import as_samples


def agreement_pct(model_phase, transistor_phase):
    """RMS difference of two phase-error trajectories over the model's peak, in %.

    Both are sampled on the same reference cycles. The peak is the model's
    largest deviation, of either sign, from its last value. The result is not
    symmetric: the model is the reference.
    """
    model = as_samples("model_phase", model_phase, min_length=3)
    transistor = as_samples("transistor_phase", transistor_phase, min_length=3)
    if model.size != transistor.size:
        raise ValueError(
            f"model_phase and transistor_phase differ in length "
            f"({model.size} and {transistor.size})"
        )

    peak = np.max(np.abs(model - model[-1]))
    if peak == 0:
        raise ValueError("model_phase is flat, so it has no peak to compare against")

    rms = np.sqrt(np.mean((transistor - model) ** 2))
    return float(100 * rms / peak)
