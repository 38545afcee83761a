import numpy as np
import pytest

from design import loop_solver


def test_half_clock_delay_gives_the_textbook_coefficients():
    coefficients = loop_solver.solve(0.5)
    expected = {"dac1": 1.1107, "dac2": 0.0, "dac3": 1.6661, "dac4": -0.0759, "direct": -0.3107}
    for name, value in expected.items():
        assert coefficients[name] == pytest.approx(value, abs=1e-4)


def test_two_nanoseconds_of_excess_delay():
    delay = loop_solver.delay_in_clocks(2e-9)
    assert delay == pytest.approx(0.52)
    coefficients = loop_solver.solve(delay)
    assert coefficients["dac2"] == pytest.approx(0.0349, abs=2e-4)
    assert coefficients["dac4"] == pytest.approx(-0.0232, abs=2e-4)
    assert coefficients["dac1"] == pytest.approx(1.1102, abs=2e-4)
    assert loop_solver.pulse_error_pct(coefficients, delay) < 1e-6


def test_ignoring_the_delay_costs_pulse_accuracy():
    coefficients = loop_solver.solve(0.5)
    assert loop_solver.pulse_error_pct(coefficients, 0.51) > 1.0


def test_pulse_response_sign_and_values():
    coefficients = loop_solver.solve(0.5)
    vector = np.array([coefficients[name] for name in loop_solver.NAMES])
    response = loop_solver.pulse_matrix(0.5) @ vector
    assert response[1] == pytest.approx(2.0, abs=1e-9)
    assert response[3] == pytest.approx(-3.0, abs=1e-9)
    assert response[0] == pytest.approx(0.0, abs=1e-9)


def test_designed_loop_is_stable_and_the_opposite_sign_is_not():
    good = loop_solver.solve(0.52)
    assert np.max(np.abs(loop_solver.closed_loop_poles(good, 0.52))) < 0.1
    bad = loop_solver.solve(0.52, sign=+1)
    assert np.max(np.abs(loop_solver.closed_loop_poles(bad, 0.52))) == pytest.approx(1.848, abs=0.01)


@pytest.mark.parametrize("delay_s", [-1e-9, float("nan"), 40e-9])
def test_unmeasured_delay_is_refused(delay_s):
    with pytest.raises(loop_solver.SolverError):
        loop_solver.delay_in_clocks(delay_s)


def test_delay_outside_a_clock_is_refused():
    with pytest.raises(loop_solver.SolverError):
        loop_solver.pulse_matrix(1.2)


def test_command_line_refuses_garbage(capsys):
    import subprocess
    import sys
    result = subprocess.run([sys.executable, "design/loop_solver.py", "two"], capture_output=True, text=True)
    assert result.returncode != 0
