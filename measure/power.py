# ============================================================================
# power.py      Average supply power over a time window
# ============================================================================

from collections.abc import Mapping

import numpy as np

from measure.checks import as_increasing, as_number, as_samples


def _window(t, values, t_start, t_stop):
    """Samples inside the window, with both ends interpolated in."""
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    return times, np.interp(times, t, values)


def average_power_mw(t, currents_by_supply, volts_by_supply, t_start, t_stop):
    """Average power drawn from the supplies between t_start and t_stop, in mW.

    Currents are ngspice source currents i(vNAME), which flow into the
    source's positive terminal, so a source that delivers power reads
    negative. The power drawn is therefore

        P = -sum_s v_s i_s

    averaged by trapezoidal integration over the window. A supply voltage
    can be one number or a waveform on t. Both dicts must name the same
    supplies. A negative total means a current of the wrong sign and raises.
    """
    t = as_increasing("t", t)
    t_start = as_number("t_start", t_start)
    t_stop = as_number("t_stop", t_stop)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s must be non-empty and lie within "
            f"the samples ({t[0]:.6g} to {t[-1]:.6g} s)"
        )

    # Same supplies in both
    tables = {"currents_by_supply": currents_by_supply, "volts_by_supply": volts_by_supply}
    for name, table in tables.items():
        if not isinstance(table, Mapping):
            raise ValueError(f"{name} must map supply names to values, got {type(table).__name__}")
    if not currents_by_supply or not volts_by_supply:
        raise ValueError("currents_by_supply and volts_by_supply must name at least one supply")
    if set(currents_by_supply) != set(volts_by_supply):
        raise ValueError(
            f"supplies differ: currents for {sorted(currents_by_supply)}, "
            f"volts for {sorted(volts_by_supply)}"
        )

    # Instantaneous power drawn
    power = np.zeros(t.size)
    for supply, current in currents_by_supply.items():
        current = as_samples(f"current of {supply}", current)
        if current.size != t.size:
            raise ValueError(f"current of {supply} has {current.size} samples for {t.size} times")
        volts = volts_by_supply[supply]
        if volts is None or np.ndim(volts) == 0:
            volts = as_number(f"voltage of {supply}", volts)
        else:
            volts = as_samples(f"voltage of {supply}", volts)
            if volts.size != t.size:
                raise ValueError(f"voltage of {supply} has {volts.size} samples for {t.size} times")
        power -= volts * current

    # Trapezoidal average
    times, samples = _window(t, power, t_start, t_stop)
    average = np.trapezoid(samples, times) / (t_stop - t_start)
    if average < 0:
        raise ValueError(
            f"average power is negative ({average * 1e3:.6g} mW), so a current has the wrong sign"
        )
    return float(average * 1e3)
