import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import common  # noqa: E402
import loop  # noqa: E402
import modulator  # noqa: E402
from design import loop_solver  # noqa: E402
from model import ideal_loop, tone  # noqa: E402

OMEGA0 = 2 * np.pi * 2.5e6
CAPACITANCE = np.array([19.1e-12, 3.0e-12, 1.5e-12, 1.5e-12])
SCALE = np.array([0.17, 0.17, 0.10, 0.10])


def designed_matrix():
    matrix = np.zeros((4, 4), dtype=complex)
    matrix[0, 1] = -OMEGA0 * CAPACITANCE[0]
    matrix[1, 0] = OMEGA0 * CAPACITANCE[1]
    matrix[2, 0] = CAPACITANCE[2] * SCALE[2] / (1e-7 * SCALE[0])
    matrix[2, 3] = -OMEGA0 * CAPACITANCE[2]
    matrix[3, 2] = OMEGA0 * CAPACITANCE[3]
    matrix[np.diag_indices(4)] = -1j * OMEGA0 * CAPACITANCE
    return matrix


def designed_loop(delay=0.52):
    solved = loop_solver.solve(delay)
    coefficients = np.array([solved[name] for name in loop_solver.NAMES[:4]])
    cells = coefficients * CAPACITANCE * SCALE / 1e-7
    return cells, solved["direct"] * SCALE[3]


def error_of(matrix, cells, direct, delay=0.52):
    a, capacitance = loop.ideal_system(matrix)
    response = loop.pulse_response(a, cells * 1e-7 / capacitance, direct, delay)
    return loop.pulse_error_pct(response)[0]


def test_designed_loop_meets_the_pulse_response():
    cells, direct = designed_loop()
    assert error_of(designed_matrix(), cells, direct) < 0.05


def test_loss_and_centre_error_are_idealised_away():
    matrix = designed_matrix()
    matrix[0, 0] -= 2e-6
    matrix[0, 1] *= 1.02
    cells, direct = designed_loop()
    assert error_of(matrix, cells, direct) < 0.05


def test_doubled_dac1_is_seen():
    cells, direct = designed_loop()
    cells[0] *= 2
    assert error_of(designed_matrix(), cells, direct) > 5


def test_halved_direct_path_is_seen():
    cells, direct = designed_loop()
    assert error_of(designed_matrix(), cells, direct / 2) > 1.5


def test_reversed_direct_path_is_seen():
    cells, direct = designed_loop()
    assert error_of(designed_matrix(), cells, -direct) > 6


def test_missing_delay_is_seen():
    cells, direct = designed_loop(0.5)
    assert error_of(designed_matrix(), cells, direct, delay=0.53) > 1


def test_whole_loop_sign_swapped_fails():
    cells, direct = designed_loop()
    with pytest.raises(common.BenchError, match="wrong sign"):
        error_of(designed_matrix(), -cells, -direct)


def test_garbled_couplings_fail():
    matrix = designed_matrix()
    matrix[1, 1] = 0
    with pytest.raises(common.BenchError):
        loop.ideal_system(matrix)
    matrix = designed_matrix()
    matrix[1, 0] *= -1
    with pytest.raises(common.BenchError, match="not a resonator"):
        loop.ideal_system(matrix)


def write_tone_run(path, bits, vdd=1.8, supply_ua=400.0, swing=(0.3, 0.2, 0.45, 0.1)):
    period = 1 / tone.CLOCK_HZ
    time = np.arange(0, modulator.CLOCK_START_S + (tone.CLOCKS + 1) * period, 0.5e-9)
    dout = np.zeros_like(time)
    for n, bit in enumerate(bits):
        begin = modulator.CLOCK_START_S + n * period + 0.5 * period + 2e-9
        dout[(time >= begin) & (time < begin + period)] = vdd if bit > 0 else 0.0
    columns = [dout, np.full_like(time, -supply_ua * 1e-6)]
    for k, peak in enumerate(swing):
        wave = peak * np.sin(2 * np.pi * 2.5e6 * time + k)
        columns += [0.8 + wave / 2, 0.8 - wave / 2]
    data = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, data)


def test_modulator_analysis_reads_bits_swing_and_power(tmp_path):
    bits, _ = ideal_loop.run()
    path = tmp_path / "tone.txt"
    write_tone_run(path, bits, supply_ua=400.0, swing=(0.3, 0.2, 0.45, 0.1))
    found, swing, power_mw, _, _ = modulator.analyse(str(path), 1.8)
    assert np.array_equal(found, bits)
    assert swing == pytest.approx(0.45, rel=1e-3)
    assert power_mw == pytest.approx(0.72, rel=1e-6)


def test_modulator_analysis_picks_the_largest_state_in_either_order(tmp_path):
    bits, _ = ideal_loop.run()
    for order in ((0.5, 0.1, 0.2, 0.3), (0.1, 0.2, 0.3, 0.5)):
        path = tmp_path / "tone.txt"
        write_tone_run(path, bits, swing=order)
        assert modulator.analyse(str(path), 1.8)[1] == pytest.approx(0.5, rel=1e-3)


def test_modulator_analysis_refuses_an_undecided_output(tmp_path):
    bits, _ = ideal_loop.run()
    path = tmp_path / "tone.txt"
    write_tone_run(path, bits, vdd=0.9)
    with pytest.raises(common.BenchError):
        modulator.analyse(str(path), 1.8)


def test_modulator_analysis_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(ValueError):
        modulator.analyse(str(path), 1.8)


def test_tone_start_phase_comes_from_the_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PHASE_DEG", raising=False)
    assert modulator.start_phase_deg() == 0.0
    monkeypatch.setenv("SIGNOFF_PHASE_DEG", "270")
    assert modulator.start_phase_deg() == 270.0
    text = modulator.deck("header.spice", "cells.spice", 17, 16, modulator.start_phase_deg())
    assert ".param tone_phase_deg=270.0000" in text.splitlines()


def test_tone_start_phase_refuses_a_garbled_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PHASE_DEG", "ninety")
    with pytest.raises(common.BenchError):
        modulator.start_phase_deg()


def test_retune_recovers_the_designed_currents():
    cells, direct = designed_loop()
    wrong = cells.copy()
    wrong[1:] *= np.array([1.3, 0.8, -2.0])
    a, capacitance = loop.ideal_system(designed_matrix())
    wanted, wanted_direct = loop.retune(a, capacitance, wrong, 0.52)
    assert wanted == pytest.approx(cells, rel=1e-4, abs=1e-12)
    assert wanted_direct == pytest.approx(direct, rel=1e-4)


def test_ratio_errors_name_the_cell_that_is_off():
    cells, direct = designed_loop()
    wrong = cells.copy()
    wrong[2] *= 1.1
    errors = loop.ratio_errors(wrong, 0.5 * direct, cells, direct)
    assert errors["dac3"] == pytest.approx(10.0, abs=1e-9)
    assert errors["direct"] == pytest.approx(-50.0, abs=1e-9)
    assert errors["dac2"] == pytest.approx(0.0, abs=1e-9)
    assert errors["dac4"] == pytest.approx(0.0, abs=1e-9)


def test_ratio_errors_see_a_reversed_cell():
    cells, direct = designed_loop()
    wrong = cells.copy()
    wrong[3] *= -1
    assert loop.ratio_errors(wrong, direct, cells, direct)["dac4"] == pytest.approx(-200.0)


def test_ratio_errors_refuse_a_missing_solution():
    cells, direct = designed_loop()
    wanted = cells.copy()
    wanted[1] = 0.0
    with pytest.raises(common.BenchError):
        loop.ratio_errors(cells, direct, wanted, direct)
    with pytest.raises(common.BenchError):
        loop.ratio_errors(cells, direct, cells, float("nan"))


def test_comparator_offset_is_the_midpoint_of_the_trips():
    assert loop.comparator_offset({"bit0": 0.040, "bit1": -0.030}) == pytest.approx(0.005)
    assert loop.comparator_offset({"bit0": -0.030, "bit1": 0.040}) == pytest.approx(0.005)
    assert loop.comparator_offset({"bit0": 0.031, "bit1": -0.031}) == pytest.approx(0.0)


def test_retune_follows_a_weaker_coupling():
    matrix = designed_matrix()
    matrix[2, 0] *= 0.75
    cells, direct = designed_loop()
    a, capacitance = loop.ideal_system(matrix)
    wanted, wanted_direct = loop.retune(a, capacitance, cells, 0.52)
    assert error_of(matrix, wanted, wanted_direct) < 0.01
    # one bit does not care about the loop's overall scale, so resonator2's inputs shrink with gc
    assert wanted[2] == pytest.approx(cells[2] * 0.75, rel=1e-3)
    assert wanted_direct == pytest.approx(direct * 0.75, rel=1e-3)
    assert wanted[1] == pytest.approx(cells[1], rel=1e-3)
    assert wanted[0] == cells[0]


def test_resonator_centre_error_adds_drift_and_half_the_widest_step():
    import resonator
    assert resonator.centre_error_pct(0.0, -0.5, 1.9) == pytest.approx(1.45)
    assert resonator.centre_error_pct(0.0, 0.5, 1.9) == pytest.approx(1.45)
    assert resonator.centre_error_pct(0.25, -0.5, 1.9) == pytest.approx(1.20)
    assert resonator.centre_error_pct(-0.25, -0.5, 1.9) == pytest.approx(1.70)
    assert resonator.centre_error_pct(0.0, 0.0, 3.8) == pytest.approx(1.9)
    with pytest.raises(common.BenchError):
        resonator.centre_error_pct(0.0, 0.0, -1.9)


FAKE_CELLS = """.subckt resonator1 vdd vss a b
XMinja pga pcma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2
XMinjb pgb pcmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4
.ends resonator1
.subckt resonator2 vdd vss a b
XMinja pga pcma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4
XMinjb pgb pcmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4
.ends resonator2
"""


def test_injection_sources_go_in_every_common_mode_loop():
    import stability
    probed = stability.probed_cells(FAKE_CELLS)
    assert probed.count("XMinja pga pcmai ") == 2
    assert probed.count("XMinjb pgb pcmbi ") == 2
    assert probed.count("vbrka pcmai pcma dc 0 ac 0") == 2
    assert probed.count("iinjb 0 pcmbi dc 0 ac 0") == 2
    # the sources sit inside each subcircuit, before its .ends
    first = probed.split(".ends resonator1")[0]
    assert "vbrkb pcmbi pcmb" in first


EXTRACTED_CELLS = """.subckt resonator1 vdd vss a b
X3 pga pcma vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.4 as=0.2 ps=1.4 w=0.875 l=2
X17 vdd pcma pga vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.4 as=0.2 ps=1.4 w=0.875 l=2
X18 pcma pcma vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.4 as=0.2 ps=1.4 w=0.875 l=2
X40 vdd pcmb pgb vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.4 as=0.2 ps=1.4 w=0.72 l=4
X41 cmb1p pcmb pgb vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=0.72 l=4
.ends resonator1
""" + FAKE_CELLS[FAKE_CELLS.index(".subckt resonator2"):]


def test_every_extracted_injector_finger_is_broken():
    import stability
    probed = stability.probed_cells(EXTRACTED_CELLS)
    assert "X3 pga pcmai vdd vdd" in probed
    assert "X17 vdd pcmai pga vdd" in probed
    assert "X40 vdd pcmbi pgb vdd" in probed
    # the diode and a device on other nets keep their gates
    assert "X18 pcma pcma vdd vdd" in probed
    assert "X41 cmb1p pcmb pgb vss" in probed


def test_missing_injector_gate_fails():
    import stability
    with pytest.raises(common.BenchError, match="injector"):
        stability.probed_cells(FAKE_CELLS.replace("XMinjb pgb pcmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4\n.ends resonator2",
                                                  ".ends resonator2"))


def test_phase_margins_are_read_by_name(tmp_path):
    import stability
    log = tmp_path / "loops.log"
    log.write_text("pm_bandgap = 87.2\ncrossover_mhz_bandgap = 0.7\npm_resonator1_a_code0 = 61.4\nnoise = 3\n")
    found = stability.margins(str(log))
    assert found == {"pm_bandgap": 87.2, "crossover_mhz_bandgap": 0.7, "pm_resonator1_a_code0": 61.4}
