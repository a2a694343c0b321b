"""Waveform measurements shared by the benches' scripts."""
from measure.wrdata import read_wrdata
from measure.periodic import amplitude_frequency, cycle_average, oscillation_start
from measure.boundary import read_vcd, tap_pair_faults, unknown_after
from measure.response import phase_margin, settling_time, thresholds, unity_gain_frequency

__all__ = [
    "read_wrdata",
    "oscillation_start",
    "amplitude_frequency",
    "cycle_average",
    "thresholds",
    "phase_margin",
    "settling_time",
    "unity_gain_frequency",
    "read_vcd",
    "tap_pair_faults",
    "unknown_after",
]
