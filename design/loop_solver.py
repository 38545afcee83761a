#!/usr/bin/env python3
"""Loop coefficients by impulse invariance: the sampled NRZ pulse response matched to -h(n)."""
import argparse
import json
import sys

import numpy as np
from scipy.linalg import expm

CLOCK_HZ = 10e6
PERIOD_S = 1.0 / CLOCK_HZ
OMEGA = np.pi / 2  # resonator centre fs/4, in radians per clock
COUPLING = 1.0     # gc from a1 into a2, per clock
SAMPLES = 16
NAMES = ("dac1", "dac2", "dac3", "dac4", "direct")


class SolverError(ValueError):
    pass


def target_response(sign=-1, count=SAMPLES):
    """sign * h(n), h(n) = (1 + n/2) cos(pi n / 2) for even n, n = 1 .. count."""
    n = np.arange(1, count + 1)
    h = np.where(n % 2 == 0, (1 + n / 2) * np.cos(np.pi * n / 2), 0.0)
    return sign * h


def state_matrix(omega=OMEGA, coupling=COUPLING):
    # states a1, b1, a2, b2
    return np.array([[0, -omega, 0, 0],
                     [omega, 0, 0, 0],
                     [coupling, 0, 0, -omega],
                     [0, 0, omega, 0]], dtype=float)


def _step(a, inputs, duration):
    """Exact state transition over `duration` with constant inputs."""
    size = a.shape[0]
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a
    augmented[:size, size] = inputs
    return expm(augmented * duration)


def pulse_matrix(delay, count=SAMPLES, a=None):
    """b2 at n = 1..count for a unit NRZ pulse into each state over [delay, delay + 1] clocks.

    The last column is the direct path, which adds the retimed bit at n = 1.
    """
    if not 0.0 <= delay < 1.0:
        raise SolverError(f"delay of {delay} clocks is outside 0 to 1")
    a = state_matrix() if a is None else a
    columns = []
    for state in range(4):
        inputs = np.zeros(4)
        inputs[state] = 1.0
        x = np.zeros(4)
        response = []
        for n in range(1, count + 1):
            edges = sorted({n - 1.0, float(n)} | {t for t in (delay, delay + 1.0) if n - 1 < t < n})
            for start, stop in zip(edges[:-1], edges[1:]):
                driven = start >= delay - 1e-12 and stop <= delay + 1.0 + 1e-12
                transition = _step(a, inputs if driven else np.zeros(4), stop - start)
                x = (transition @ np.append(x, 1.0))[:4]
            response.append(x[3])
        columns.append(response)
    direct = np.zeros(count)
    direct[0] = 1.0
    columns.append(direct)
    return np.column_stack(columns)


def solve(delay, sign=-1, count=SAMPLES):
    """Coefficients (dac1..dac4, direct) for a loop delay in clocks after the sampling edge."""
    matrix = pulse_matrix(delay, count)
    target = target_response(sign, count)
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return dict(zip(NAMES, coefficients))


def pulse_error_pct(coefficients, delay, sign=-1, count=SAMPLES):
    """Largest deviation of the sampled pulse response from sign*h(n), as a share of its peak."""
    vector = np.array([coefficients[name] for name in NAMES])
    target = target_response(sign, count)
    response = pulse_matrix(delay, count) @ vector
    return 100.0 * np.max(np.abs(response - target)) / np.max(np.abs(target))


def closed_loop_poles(coefficients, delay):
    """Poles of the sampled loop with the quantiser taken as unity gain.

    State x(n) is sampled at the decision instant; the DAC holds v(n-1) until
    n + delay and v(n) after it.
    """
    a = state_matrix()
    ad = expm(a)
    dac = np.array([coefficients[name] for name in NAMES[:4]])
    # charge of the old bit over [0, delay] and of the new bit over [delay, 1]
    old = (_step(a, dac, delay) @ np.append(np.zeros(4), 1.0))[:4]
    old = expm(a * (1.0 - delay)) @ old
    new = (_step(a, dac, 1.0 - delay) @ np.append(np.zeros(4), 1.0))[:4]
    # v(n) = y(n) = b2(n) + direct v(n-1); augmented state [x, v(n-1)]
    output = np.array([0, 0, 0, 1.0])
    direct = coefficients["direct"]
    system = np.zeros((5, 5))
    system[:4, :4] = ad + np.outer(new, output)
    system[:4, 4] = old + new * direct
    system[4, :4] = output
    system[4, 4] = direct
    return np.linalg.eigvals(system)


def delay_in_clocks(delay_s):
    """Retimed bit at T/2 after the decision, plus the measured comparator and DAC delay."""
    if not np.isfinite(delay_s) or delay_s < 0 or delay_s > 0.25 * PERIOD_S:
        raise SolverError(f"loop delay of {delay_s} s is not a measured delay of 0 to 25 ns")
    return 0.5 + delay_s / PERIOD_S


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("delay_ns", help="delay from the falling clock edge to the DAC currents, in ns")
    args = parser.parse_args()
    try:
        delay = delay_in_clocks(float(args.delay_ns) * 1e-9)
    except ValueError as error:
        sys.exit(f"loop_solver: {error}")
    coefficients = solve(delay)
    coefficients["pulse_error_pct"] = pulse_error_pct(coefficients, delay)
    coefficients["largest_pole"] = float(np.max(np.abs(closed_loop_poles(coefficients, delay))))
    print(json.dumps({k: round(float(v), 6) for k, v in coefficients.items()}, indent=1))


if __name__ == "__main__":
    main()
