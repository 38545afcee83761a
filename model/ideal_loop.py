"""The continuous-time loop with ideal blocks, simulated exactly between bit edges."""
import numpy as np
from scipy.linalg import expm

from design import loop_solver
from model import tone

SUBSTEPS = 40


def run(level_dbfs=tone.LEVEL_DBFS, clocks=tone.CLOCKS, phase=tone.START_PHASE_RAD,
        delay=0.5, coefficients=None, input_gain=-1.0):
    """Bits (+/-1) and the largest |state| of a1, b1, a2, b2, in loop units."""
    if coefficients is None:
        coefficients = loop_solver.solve(delay)
    a = loop_solver.state_matrix()
    dac = np.array([coefficients[name] for name in loop_solver.NAMES[:4]])
    direct = coefficients["direct"]
    drive = np.zeros(4)
    drive[0] = input_gain
    system = np.zeros((6, 6))
    system[:4, :4] = a
    system[:4, 4] = dac
    system[:4, 5] = drive
    step = 1.0 / SUBSTEPS
    transition = expm(system * step)
    amplitude = 10 ** (level_dbfs / 20)
    omega = 2 * np.pi * tone.FREQUENCY_HZ / tone.CLOCK_HZ
    x = np.zeros(4)
    applied = -1.0
    bits = np.empty(clocks)
    peaks = np.zeros(4)
    for n in range(clocks):
        decision = 1.0 if x[3] + direct * applied > 0 else -1.0
        bits[n] = decision
        for k in range(SUBSTEPS):
            t = n + (k + 0.5) * step
            held = applied if (k + 0.5) * step < delay else decision
            u = amplitude * np.sin(omega * t + phase)
            x = (transition @ np.concatenate([x, [held, u]]))[:4]
            peaks = np.maximum(peaks, np.abs(x))
        applied = decision
    return bits, peaks
