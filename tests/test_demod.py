import numpy as np
import pytest

from model import demod, ideal_loop, tone


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 20, endpoint=False))
def test_ideal_loop_reads_the_tone_at_every_start_phase(phase):
    bits, _ = ideal_loop.run(phase=phase)
    assert demod.tone_error_db(bits) < 0.1


def test_known_sine_amplitude_and_phase():
    n = np.arange(tone.CLOCKS)
    omega = 2 * np.pi * tone.FREQUENCY_HZ / tone.CLOCK_HZ
    value = demod.weighted_correlation(0.5 * np.cos(omega * n + 0.7))
    assert abs(value) == pytest.approx(0.5, rel=2e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=2e-3)
    doubled = demod.weighted_correlation(1.0 * np.cos(omega * n + 0.7))
    assert abs(doubled) == pytest.approx(1.0, rel=2e-3)


def test_factor_of_two_is_seen():
    bits, _ = ideal_loop.run(level_dbfs=-6 + 20 * np.log10(2))
    assert demod.tone_error_db(bits) > 5.0


def test_swapped_sign_turns_the_phase():
    bits, _ = ideal_loop.run()
    straight = demod.correlate(bits)
    swapped = demod.correlate(-bits)
    assert abs(straight) == pytest.approx(abs(swapped))
    assert abs(np.angle(straight / swapped)) == pytest.approx(np.pi, abs=1e-9)


def test_zero_one_and_plus_minus_one_streams_agree():
    bits, _ = ideal_loop.run()
    assert demod.correlate((bits + 1) / 2) == pytest.approx(demod.correlate(bits))


def test_short_stream_fails():
    bits, _ = ideal_loop.run(clocks=200)
    with pytest.raises(demod.DemodError):
        demod.amplitude(bits)


@pytest.mark.parametrize("garbage", [[], [[1, 0], [0, 1]], [0.5] * 320, [1, 0, 2] * 120])
def test_garbled_stream_fails(garbage):
    with pytest.raises(demod.DemodError):
        demod.amplitude(garbage)


def test_silent_stream_reads_far_off():
    assert demod.tone_error_db(np.ones(tone.CLOCKS)) > 20
