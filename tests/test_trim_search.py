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


TOP_TEXT = """.subckt midnotch vdd vss
xdac1 vdd vss ibg_d1 dout doutb a1p a1n dac iout=36u
xdac4 vdd vss ibg_d4 dout doutb b2n b2p dac iout=0.0416u
xcmp vdd vss ibg_cmp clk b2p b2n dout doutb comparator
.ends midnotch
"""


def test_dac_cells_keep_each_cells_own_output_order(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP_TEXT)
    assert trim_search.dac_cells(str(top)) == [("xdac1", "a1p", "a1n"), ("xdac4", "b2n", "b2p")]
    assert [cell[0] for cell in trim_search.dac_cells(trim_search.TOP)] == ["xdac1", "xdac2", "xdac3", "xdac4"]


def test_top_without_dacs_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP_TEXT.replace(" dac iout", " dac_other iout"))
    with pytest.raises(trim_search.TrimError, match="no dac"):
        trim_search.dac_cells(str(top))


def test_balance_moves_half_the_sunk_difference_from_outp_to_outn(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP_TEXT)
    sources, control = trim_search.balance_lines(str(top))
    assert sources == ["ibal_xdac1 xdut.a1p xdut.a1n dc 0", "ibal_xdac4 xdut.b2n xdut.b2p dc 0",
                       ".save v(xdut.a1p) v(xdut.a1n) v(xdut.b2n) v(xdut.b2p)"]
    switch = trim_search.SWITCH
    assert (f"let half_xdac4 = ({switch.format(instance='xdac4', device='xmsn')} - "
            f"{switch.format(instance='xdac4', device='xmsp')}) / 2") in control
    assert "alter ibal_xdac4 dc = $&half_xdac4" in control
    # the offsets are read after a second operating point
    assert control.index("op") > control.index("alter ibal_xdac4 dc = $&half_xdac4")
    assert control[-1] == "echo \"offset_xdac4 = $&offset_xdac4\""


def centring_log(tmp_path, values):
    log = tmp_path / "centred.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return str(log)


def test_centring_is_read_back(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP_TEXT)
    values = {"balance_xdac1": "1.8e-05", "offset_xdac1": "-0.0004", "balance_xdac4": "2.1e-08",
              "offset_xdac4": "0.0291"}
    found = trim_search.check_centred(centring_log(tmp_path, values), str(top))
    assert found["balance_xdac1"] == pytest.approx(1.8e-5)
    assert found["offset_xdac4"] == pytest.approx(0.0291)


@pytest.mark.parametrize("name, value", [("offset_xdac4", "0.0312"), ("offset_xdac1", "-0.0312"),
                                         ("balance_xdac1", "0"), ("balance_xdac4", "$&half_xdac4"),
                                         ("offset_xdac1", "nan")])
def test_uncentred_or_unread_state_fails(tmp_path, name, value):
    top = tmp_path / "top.spice"
    top.write_text(TOP_TEXT)
    values = {"balance_xdac1": "1.8e-05", "offset_xdac1": "0.001", "balance_xdac4": "2.1e-08",
              "offset_xdac4": "-0.001"}
    values[name] = value
    with pytest.raises(trim_search.TrimError):
        trim_search.check_centred(centring_log(tmp_path, values), str(top))


def test_missing_centring_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP_TEXT)
    log = centring_log(tmp_path, {"balance_xdac1": "1.8e-05", "offset_xdac1": "0.001"})
    with pytest.raises(trim_search.TrimError, match="xdac4"):
        trim_search.check_centred(log, str(top))
