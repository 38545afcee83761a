import numpy as np
import pytest

from design import trim_search


def geometric(centre_at_code0, step_pct=1.9):
    return {code: centre_at_code0 / (1 + step_pct / 100) ** code for code in range(32)}


def test_picks_the_nearest_code():
    centres = geometric(2.5e6 * 1.3)
    code, residual, half_step = trim_search.choose(centres)
    assert abs(residual) <= half_step + 1e-9
    others = [abs(centres[c] / 2.5e6 - 1) for c in range(32)]
    assert code == int(np.argmin(others))


def test_resonator_three_percent_past_code_31_fails():
    slow_end = geometric(2.5e6 * 1.3)
    # everything 3% above what code 31 can reach
    factor = 1.03 * 2.5e6 / slow_end[31]
    centres = {code: value * factor for code, value in slow_end.items()}
    with pytest.raises(trim_search.TrimError, match="code 31"):
        trim_search.choose(centres)


def test_resonator_past_code_0_fails():
    centres = geometric(2.5e6 * 0.97)
    with pytest.raises(trim_search.TrimError, match="code 0"):
        trim_search.choose(centres)


def test_end_code_within_half_a_step_passes():
    centres = geometric(2.5e6 * 1.005)
    code, residual, _ = trim_search.choose(centres)
    assert code == 0 and residual == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("code", [-1, 32, 3.5, "7", True])
def test_code_outside_range_is_refused(code):
    with pytest.raises(trim_search.TrimError):
        trim_search.code_bits(code)


def test_code_bits_are_lsb_first():
    assert trim_search.code_bits(1) == [1, 0, 0, 0, 0]
    assert trim_search.code_bits(16) == [0, 0, 0, 0, 1]


def test_missing_or_garbled_sweep_fails():
    centres = geometric(2.5e6 * 1.3)
    del centres[12]
    with pytest.raises(trim_search.TrimError):
        trim_search.choose(centres)
    centres = geometric(2.5e6 * 1.3)
    centres[5] = float("nan")
    with pytest.raises(trim_search.TrimError):
        trim_search.choose(centres)
    centres = geometric(2.5e6 * 1.3)
    centres[5], centres[6] = centres[6], centres[5]
    with pytest.raises(trim_search.TrimError):
        trim_search.choose(centres)


def test_joint_choice_moves_resonator2_away():
    centres2 = geometric(2.5e6 * 1.3)
    code2, residual2, _ = trim_search.choose(centres2)
    # both one side and large: resonator2 steps the other way
    moved, moved_residual = trim_search.joint(10, 0.9, code2, 0.85, centres2)
    assert moved == code2 + 1
    moved, _ = trim_search.joint(10, -0.9, code2, -0.85, centres2)
    assert moved == code2 - 1
    # opposite sides or small: unchanged
    assert trim_search.joint(10, 0.9, code2, -0.85, centres2)[0] == code2
    assert trim_search.joint(10, 0.5, code2, 0.85, centres2)[0] == code2
    assert trim_search.joint(10, 0.85, code2, 0.5, centres2)[0] == code2


def test_centre_and_q_from_a_synthetic_resonance(tmp_path):
    for q_true in (50.0, -50.0):
        f0 = 2.47e6
        f = np.linspace(f0 * 0.96, f0 * 1.04, 401)
        s = 2j * np.pi * f
        w0 = 2 * np.pi * f0
        h = w0 ** 2 / (s ** 2 + s * w0 / q_true + w0 ** 2)
        path = tmp_path / "code.txt"
        np.savetxt(path, np.column_stack([f, h.real, h.imag]), header="frequency real imag", comments="")
        centre, q = trim_search.centre_and_q(str(path))
        assert centre == pytest.approx(f0, rel=2e-4)
        assert q == pytest.approx(q_true, rel=0.02)


def test_garbled_ac_result_fails(tmp_path):
    path = tmp_path / "code.txt"
    path.write_text("frequency real imag\n1 2\n")
    with pytest.raises(trim_search.TrimError):
        trim_search.centre_and_q(str(path))
    with pytest.raises(trim_search.TrimError):
        trim_search.centre_and_q(str(tmp_path / "missing.txt"))


def bracket_of(low_hz, step_pct=1.9, low=12):
    return {low: (low_hz, 100.0), low + 1: (low_hz / (1 + step_pct / 100), 100.0)}


def test_bracket_picks_the_nearer_code_either_way():
    code, residual, half_step = trim_search.choose_bracket(bracket_of(2.5e6 * 1.004))
    assert code == 12 and residual == pytest.approx(0.4, abs=1e-6)
    code, residual, _ = trim_search.choose_bracket(bracket_of(2.5e6 * 1.015))
    assert code == 13 and residual < 0
    assert half_step == pytest.approx(0.95, abs=1e-9)


def test_bracket_at_an_end_code_short_of_the_aim_fails():
    with pytest.raises(trim_search.TrimError, match="code 0"):
        trim_search.choose_bracket(bracket_of(2.5e6 * 0.95, low=0))
    with pytest.raises(trim_search.TrimError, match="code 31"):
        trim_search.choose_bracket(bracket_of(2.5e6 * 1.10, low=30))


def test_garbled_bracket_fails():
    with pytest.raises(trim_search.TrimError):
        trim_search.choose_bracket({3: (2.5e6, 1.0), 5: (2.4e6, 1.0)})
    with pytest.raises(trim_search.TrimError):
        trim_search.choose_bracket({3: (2.4e6, 1.0), 4: (2.5e6, 1.0)})


def test_latch_check_reads_the_operating_point(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("noise\nbits_apart = 1.79\n")
    trim_search.check_bits(str(good))
    for text in ("bits_apart = 0.0002\n", "bits_apart = \n", "nothing here\n"):
        bad = tmp_path / "bad.log"
        bad.write_text(text)
        with pytest.raises((trim_search.TrimError, ValueError)):
            trim_search.check_bits(str(bad))
