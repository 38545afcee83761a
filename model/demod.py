"""Tone amplitude of a 1-bit stream by Hann-weighted correlation."""
import numpy as np

from model import tone


class DemodError(ValueError):
    pass


def parse_bits(values):
    """A +/-1 array from 0/1 or +/-1 values; anything else is refused."""
    bits = np.asarray(values, dtype=float)
    if bits.ndim != 1 or bits.size == 0:
        raise DemodError("the bitstream is empty or not one-dimensional")
    if np.all(np.isin(bits, (0.0, 1.0))):
        bits = 2 * bits - 1
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise DemodError("the bitstream holds values other than 0/1 or -1/+1")
    return bits


def correlate(values, frequency_hz=tone.FREQUENCY_HZ, clock_hz=tone.CLOCK_HZ,
              start=tone.DISCARD, count=tone.CLOCKS - tone.DISCARD):
    """Complex amplitude c of the tone, so that the stream holds Re(c exp(j w n)).

    Samples start .. start+count-1 are kept, weighted by a Hann window and
    normalised by the window's sum.
    """
    return weighted_correlation(parse_bits(values), frequency_hz, clock_hz, start, count)


def weighted_correlation(samples, frequency_hz=tone.FREQUENCY_HZ, clock_hz=tone.CLOCK_HZ,
                         start=tone.DISCARD, count=tone.CLOCKS - tone.DISCARD):
    samples = np.asarray(samples, dtype=float)
    if samples.size < start + count:
        raise DemodError(f"the stream has {samples.size} samples, {start + count} are needed")
    index = np.arange(start, start + count)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * (np.arange(count) + 0.5) / count)
    phasor = np.exp(-2j * np.pi * frequency_hz / clock_hz * index)
    return 2 * np.sum(window * samples[index] * phasor) / np.sum(window)


def amplitude(values, **kwargs):
    return abs(correlate(values, **kwargs))


def tone_error_db(values, level_dbfs=tone.LEVEL_DBFS):
    """|20 log10(A) - level| of the demodulated tone."""
    found = amplitude(values)
    if not found > 0:
        raise DemodError("no tone in the bitstream")
    return abs(20 * np.log10(found) - level_dbfs)
