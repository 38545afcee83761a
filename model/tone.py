"""The -6 dBFS test tone, shared by the transistor benches and the model."""
import numpy as np

CLOCK_HZ = 10e6
FREQUENCY_HZ = 65 / 256 * CLOCK_HZ   # 2.5390625 MHz, 65 periods in 256 clocks
LEVEL_DBFS = -6.0
FULL_SCALE_V = 0.5                    # peak differential
START_PHASE_RAD = 0.0
CLOCKS = 320
DISCARD = 64


def amplitude_v(level_dbfs=LEVEL_DBFS):
    return FULL_SCALE_V * 10 ** (level_dbfs / 20)


def differential_input(time_s, level_dbfs=LEVEL_DBFS, phase=START_PHASE_RAD):
    """Differential input voltage at time_s, the first decision being at t = 0."""
    return amplitude_v(level_dbfs) * np.sin(2 * np.pi * FREQUENCY_HZ * np.asarray(time_s) + phase)
