# ============================================================================
# __init__.py      Measurements read by the loop bench
# ============================================================================

from measure.agreement import agreement_pct
from measure.edges import edge_times
from measure.frequency import frequency_error_ppm, phase_error_cycles
from measure.power import average_power_mw
from measure.spur import reference_spur_dbc
from measure.waveform import read_wrdata

__all__ = [
    "agreement_pct",
    "average_power_mw",
    "edge_times",
    "frequency_error_ppm",
    "phase_error_cycles",
    "read_wrdata",
    "reference_spur_dbc",
]
