#!/usr/bin/env python3
"""Whole modulator on transistors: trim search, then the 320-clock -6 dBFS tone."""
import math
import os

import numpy as np

import common
from common import trim_search
from model import demod, tone

CLOCK_START_S = 1e-6
STEP_S = 2e-9
STATES = ("a1", "b1", "a2", "b2")


def start_phase_deg():
    """The tone's phase at the first clock: the run's phase_deg parameter, or the project's own start."""
    text = os.environ.get("SIGNOFF_PHASE_DEG")
    if text is None:
        return math.degrees(tone.START_PHASE_RAD)
    try:
        return float(text)
    except ValueError:
        raise common.BenchError(f"phase_deg is not a number: {text!r}") from None


def deck(header, netlist, code1, code2, phase_deg=math.degrees(tone.START_PHASE_RAD)):
    period = 1 / tone.CLOCK_HZ
    stop = CLOCK_START_S + (tone.CLOCKS + 1) * period
    saves = " ".join(f"v(xdut.{s}p) v(xdut.{s}n)" for s in STATES)
    lines = ["modulator tone run", f".include {header}"]
    lines += common.trim_params(code1, code2)
    lines += [f".param clock_start={CLOCK_START_S}",
              f".param tone_amp={tone.amplitude_v():.6f}",
              f".param tone_hz={tone.FREQUENCY_HZ}",
              f".param tone_phase_deg={phase_deg:.4f}",
              f".include {netlist}", f".include {common.TOP}",
              *common.fixture("modulator"),
              f".save v(dout) i(vsup) {saves}",
              ".control", "set num_threads=1", "option klu",
              f"tran {STEP_S} {stop}",
              "rusage all",
              "linearize",
              f"wrdata tone.txt v(dout) i(vsup) {saves}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse(path, vdd):
    data = np.loadtxt(path)
    time = data[:, 0]
    columns = data[:, 1::2]
    dout, supply = columns[:, 0], columns[:, 1]
    states = columns[:, 2:]
    period = 1 / tone.CLOCK_HZ
    # bit n is retimed after the falling edge; read it just before rising edge n + 1
    sample_times = CLOCK_START_S + (np.arange(tone.CLOCKS) + 1) * period - 5e-9
    levels = np.interp(sample_times, time, dout)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise common.BenchError("dout is not at a logic level at a sampling instant")
    bits = np.where(levels > 0.5 * vdd, 1.0, -1.0)
    window = (time >= CLOCK_START_S) & (time <= CLOCK_START_S + tone.CLOCKS * period)
    swing = max(np.max(np.abs(states[window, 2 * k] - states[window, 2 * k + 1])) for k in range(4))
    power_mw = -np.mean(supply[window]) * vdd * 1e3
    return bits, swing, power_mw, states[window], time[window]


def main():
    header, netlist, workdir = common.corner()
    vdd = float(os.environ["SIGNOFF_VDD"])
    code1, code2 = trim_search.quick_codes(os.path.join(workdir, "trim"), header, netlist)
    phase_deg = start_phase_deg()
    common.run_ngspice(deck(header, netlist, code1, code2, phase_deg), workdir, "tone")
    bits, swing, power_mw, _, _ = analyse(os.path.join(workdir, "tone.txt"), vdd)
    np.savetxt(os.path.join(workdir, "bits.txt"), bits, fmt="%d")
    amplitude = demod.amplitude(bits)
    common.report("resonator1_code", code1)
    common.report("resonator2_code", code2)
    common.note(f"tone start phase {phase_deg:g} deg at the first clock")
    common.report("amplitude_dbfs", 20 * np.log10(amplitude))
    common.report("tone_error_db", demod.tone_error_db(bits))
    common.report("swing_v", swing)
    common.report("power_mw", power_mw)


if __name__ == "__main__":
    common.main_guard(main)
