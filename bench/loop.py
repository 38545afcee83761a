#!/usr/bin/env python3
"""Loop pulse response from block-level runs: DAC charge, resonator couplings, direct path and delay."""
import json
import os
import re

import numpy as np
from scipy.linalg import expm

import common
from common import trim_search
from design import loop_solver

PERIOD_S = 1e-7
OMEGA0 = 2 * np.pi * 2.5e6
STATES = ("a1", "b1", "a2", "b2")
RAMP_CLOCKS = 320
RAMP_SPAN_V = 0.08


def top_lines(pattern):
    with open(common.TOP) as handle:
        text = handle.read().replace("\n+", " ")
    lines = [line for line in text.splitlines() if re.match(pattern, line.strip(), re.IGNORECASE)]
    if not lines:
        raise common.BenchError(f"no line matching {pattern} in {common.TOP}")
    return lines


def consumer_loads(exclude):
    """NMOS diodes standing for the bias consumers that a block-level deck leaves out."""
    pins = ["icg_in", "icg_r1", "icg_r2", "ibg_r1", "ibg_r2", "ibg_d1", "ibg_d2", "ibg_d3", "ibg_d4", "ibg_cmp"]
    return [f"xload_{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
            for pin in pins if pin not in exclude]


# operating point and coupling matrix of the four states

def coupling_deck(header, netlist, codes, drive, common_modes):
    lines = ["state couplings at 2.5 MHz", f".include {header}"] + common.trim_params(*codes)
    lines += [f".param {name}={value}" for name, value in common_modes.items()]
    lines += [f".include {netlist}", f".include {common.TOP}", *common.fixture("resonator")]
    for state in STATES:
        amplitude = 1 if state == drive else 0
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"vh_{state}{side} xdut.{state}{side} 0 dc {{cm_{state}{side}}} ac {0.5 * sign * amplitude}")
    lines += [".control", "set num_threads=1", "ac lin 1 2.5e6 2.5e6"]
    for state in STATES:
        lines.append(f"let m_{state} = i(vh_{state}p) - i(vh_{state}n)")
        lines.append(f"let re_{state} = real(m_{state})")
        lines.append(f"let im_{state} = imag(m_{state})")
        lines.append(f"echo \"re_{state} = $&re_{state}\"")
        lines.append(f"echo \"im_{state} = $&im_{state}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_deck(header, netlist, codes):
    lines = ["state common modes", f".include {header}"] + common.trim_params(*codes)
    lines += [f".include {netlist}", f".include {common.TOP}", *common.fixture("resonator"),
              ".control", "set num_threads=1", "op"]
    for state in STATES:
        for side in "pn":
            lines.append(f"let cm_{state}{side} = v(xdut.{state}{side})")
            lines.append(f"echo \"cm_{state}{side} = $&cm_{state}{side}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(path, names):
    found = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match and match.group(1) in names:
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise common.BenchError(f"{', '.join(missing)} missing from {path}")
    return found


def coupling_matrix(header, netlist, codes, workdir, common_modes):
    """M[i, j]: differential current the circuit drives into state i per volt on state j."""
    matrix = np.zeros((4, 4), dtype=complex)
    for column, state in enumerate(STATES):
        text = coupling_deck(header, netlist, codes, state, common_modes)
        name = f"coupling_{state}"
        common.run_ngspice(text, workdir, name)
        names = [f"{part}_{s}" for s in STATES for part in ("re", "im")]
        values = read_values(os.path.join(workdir, name + ".log"), names)
        for row, target in enumerate(STATES):
            matrix[row, column] = values[f"re_{target}"] + 1j * values[f"im_{target}"]
    return matrix


# DAC charge per bit pulse

def dac_deck(header, netlist, common_modes, delay_s):
    period = PERIOD_S
    start = 2 * period
    lines = ["DAC pulse charge", f".include {header}", f".include {netlist}"]
    lines += [line for line in top_lines(r"^xbias\b")] + top_lines(r"^xdac\d")
    lines += consumer_loads({"ibg_d1", "ibg_d2", "ibg_d3", "ibg_d4"})
    lines.append("vsup vdd 0 {vdd}")
    lines.append("vss vss 0 0")
    edge = 1e-9
    rise, fall = start + delay_s, start + delay_s + period
    lines.append(f"vbit dout 0 pwl(0 0 {rise} 0 {rise + edge} {{vdd}} {fall} {{vdd}} {fall + edge} 0)")
    lines.append(f"vbitb doutb 0 pwl(0 {{vdd}} {rise} {{vdd}} {rise + edge} 0 {fall} 0 {fall + edge} {{vdd}})")
    for state in STATES:
        for side in "pn":
            lines.append(f"vh_{state}{side} {state}{side} 0 {common_modes[f'cm_{state}{side}']}")
    lines += [".control", "set num_threads=1", f"tran 0.1n {start + 3 * period} 0 0.1n"]
    for state in STATES:
        lines.append(f"let d_{state} = i(vh_{state}p) - i(vh_{state}n)")
        lines.append(f"let base_{state} = d_{state}[0]")
        lines.append(f"let q_{state} = integ(d_{state} - base_{state})")
        lines.append(f"let charge_{state} = q_{state}[length(q_{state}) - 1]")
        lines.append(f"echo \"charge_{state} = $&charge_{state}\"")
    lines += ["linearize", "wrdata dac.txt " + " ".join(f"d_{state}" for state in STATES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_charges(header, netlist, workdir, common_modes):
    """Effective cell currents and the delay from the bit edge to half of dac1's step."""
    common.run_ngspice(dac_deck(header, netlist, common_modes, 0.0), workdir, "dac_charge")
    values = read_values(os.path.join(workdir, "dac_charge.log"), [f"charge_{s}" for s in STATES])
    data = np.loadtxt(os.path.join(workdir, "dac.txt"))
    time, largest = data[:, 0], data[:, 1]
    edge = 2 * PERIOD_S + 0.5e-9
    half = 0.5 * (largest[0] + np.max(largest))
    rising = np.flatnonzero((time > edge - 0.5e-9) & (largest > half))
    if rising.size == 0:
        raise common.BenchError("dac1 did not step when the bit changed")
    # a one-clock pulse from -1 to +1 and back carries 2 I_cell T
    cells = np.array([values[f"charge_{s}"] for s in STATES]) / (2 * PERIOD_S)
    return cells, float(time[rising[0]] - edge)


# comparator trip points and delay

def comparator_deck(header, netlist, common_mode, direction):
    period = PERIOD_S
    start = 1e-6
    stop = start + RAMP_CLOCKS * period
    low, high = -RAMP_SPAN_V, RAMP_SPAN_V
    first, last = (low, high) if direction == "up" else (high, low)
    lines = ["comparator trip point", f".include {header}", f".include {netlist}"]
    lines += top_lines(r"^xbias\b") + top_lines(r"^xcmp\b")
    lines += consumer_loads({"ibg_cmp"})
    lines += ["vsup vdd 0 {vdd}", "vss vss 0 0",
              f"vclk clk_source 0 pulse(0 {{vdd}} {start - 0.5e-9} 1n 1n 49n 100n)",
              "rclk clk_source clk 50",
              f"vdp ramp_p 0 pwl(0 {common_mode + first / 2} {start} {common_mode + first / 2} "
              f"{stop} {common_mode + last / 2})",
              f"vdn ramp_n 0 pwl(0 {common_mode - first / 2} {start} {common_mode - first / 2} "
              f"{stop} {common_mode - last / 2})",
              "rbp ramp_p b2p 50k", "rbn ramp_n b2n 50k",
              "cbp b2p 0 0.3p", "cbn b2n 0 0.3p",
              "cdout dout 0 0.1p", "cdoutb doutb 0 0.1p",
              ".control", "set num_threads=1", f"tran 0.5n {stop} 0 0.5n", "linearize",
              "wrdata comparator.txt v(dout) v(clk) v(b2p) v(b2n)", ".endc", ".end"]
    return "\n".join(lines) + "\n", start


def comparator_trip(header, netlist, workdir, common_mode, vdd):
    trips = {}
    delays = []
    for direction in ("up", "down"):
        text, start = comparator_deck(header, netlist, common_mode, direction)
        name = f"comparator_{direction}"
        common.run_ngspice(text, workdir, name)
        data = np.loadtxt(os.path.join(workdir, "comparator.txt"))
        os.replace(os.path.join(workdir, "comparator.txt"), os.path.join(workdir, name + ".txt"))
        time, dout, clock = data[:, 0], data[:, 1], data[:, 3]
        differential = data[:, 5] - data[:, 7]
        decisions = start + np.arange(RAMP_CLOCKS) * PERIOD_S
        bits = np.interp(decisions + 0.99 * PERIOD_S, time, dout) > vdd / 2
        flips = np.flatnonzero(bits != bits[0])
        if bits[0] == (direction == "up") or flips.size == 0:
            raise common.BenchError(f"the comparator never changed its decision on the {direction} ramp")
        decision = decisions[flips[0]]
        trips["bit0" if direction == "up" else "bit1"] = float(np.interp(decision, time, differential))
        # delay from the falling clock edge to dout crossing half the supply
        fall = decision + PERIOD_S / 2
        after = (time > fall) & (time < fall + PERIOD_S / 2)
        level = dout[after] > vdd / 2
        change = np.flatnonzero(level != level[0])
        if change.size == 0:
            raise common.BenchError("dout did not change after the falling edge")
        edge_index = np.flatnonzero(after)[change[0]]
        clock_fall = time[(time > fall - 5e-9) & (clock < vdd / 2)][0]
        delays.append(time[edge_index] - clock_fall)
    return trips, float(np.mean(delays))


# pulse response with ideal resonator centres

def ideal_system(matrix):
    """State matrix with each resonator at exactly fs/4 and no loss, keeping the couplings."""
    capacitance = -matrix.imag.diagonal() / OMEGA0
    if np.any(capacitance <= 0):
        raise common.BenchError(f"a state capacitance is not positive: {capacitance}")
    a = matrix.real / capacitance[:, None]
    np.fill_diagonal(a, 0.0)
    for first, second in ((0, 1), (2, 3)):
        product = -a[first, second] * a[second, first]
        if product <= 0:
            raise common.BenchError(f"resonator {first // 2 + 1} is not a resonator: product {product}")
        scale = OMEGA0 / np.sqrt(product)
        a[first, second] *= scale
        a[second, first] *= scale
    keep = np.zeros((4, 4), dtype=bool)
    keep[0, 1] = keep[1, 0] = keep[2, 3] = keep[3, 2] = keep[2, 0] = True
    a[~keep] = 0.0
    return a * PERIOD_S, capacitance


def pulse_response(a, injection, direct, delay, count=loop_solver.SAMPLES):
    x = np.zeros(4)
    response = []
    for n in range(1, count + 1):
        edges = sorted({n - 1.0, float(n)} | {t for t in (delay, delay + 1.0) if n - 1 < t < n})
        for begin, end in zip(edges[:-1], edges[1:]):
            driven = begin >= delay - 1e-12 and end <= delay + 1.0 + 1e-12
            augmented = np.zeros((5, 5))
            augmented[:4, :4] = a
            augmented[:4, 4] = injection if driven else 0.0
            x = (expm(augmented * (end - begin)) @ np.append(x, 1.0))[:4]
        response.append(x[3] + (direct if n == 1 else 0.0))
    return np.array(response)


def pulse_error_pct(response, count=loop_solver.SAMPLES):
    target = loop_solver.target_response(-1, count)
    scale = float(response @ target / (target @ target))
    if scale <= 0:
        raise common.BenchError("the loop's pulse response has the wrong sign")
    return 100.0 * np.max(np.abs(response / scale - target)) / np.max(np.abs(target)), scale


def retune(a, capacitance, cells, delay, count=loop_solver.SAMPLES):
    """dac2 to dac4 and the direct path that match -h(n) with dac1 held (it sets full scale)."""
    columns = []
    for state in range(4):
        unit = np.zeros(4)
        unit[state] = PERIOD_S / capacitance[state]
        columns.append(pulse_response(a, unit, 0.0, delay, count))
    columns.append(pulse_response(a, np.zeros(4), 1.0, delay, count))
    columns = np.column_stack(columns)
    target = loop_solver.target_response(-1, count)
    system = np.column_stack([columns[:, 1:], -target])
    solution, *_ = np.linalg.lstsq(system, -columns[:, 0] * cells[0], rcond=None)
    return np.concatenate([[cells[0]], solution[:3]]), solution[3]


def ratio_errors(cells, direct, wanted, wanted_direct):
    """dac2 to dac4 and the direct path against what the solver wants with dac1 as built, in percent."""
    reference = np.append(np.asarray(wanted, dtype=float)[1:], wanted_direct)
    measured = np.append(np.asarray(cells, dtype=float)[1:], direct)
    if reference.shape != (4,) or not np.all(np.isfinite(reference)) or np.any(reference == 0):
        raise common.BenchError(f"the solver's currents are not usable: {reference}")
    return dict(zip(("dac2", "dac3", "dac4", "direct"), 100.0 * (measured / reference - 1.0)))


def comparator_offset(trips):
    """Input offset: the midpoint of the two trip points, which the direct path holds apart."""
    return 0.5 * (trips["bit0"] + trips["bit1"])


def main():
    header, netlist, workdir = common.corner()
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = trim_search.quick_codes(os.path.join(workdir, "trim"), header, netlist)
    common.run_ngspice(op_deck(header, netlist, codes), workdir, "op")
    names = [f"cm_{s}{side}" for s in STATES for side in "pn"]
    common_modes = read_values(os.path.join(workdir, "op.log"), names)
    matrix = coupling_matrix(header, netlist, codes, workdir, common_modes)
    a, capacitance = ideal_system(matrix)
    cells, dac_delay = dac_charges(header, netlist, workdir, common_modes)
    b2_mode = 0.5 * (common_modes["cm_b2p"] + common_modes["cm_b2n"])
    trips, comparator_delay = comparator_trip(header, netlist, workdir, b2_mode, vdd)
    direct = -(trips["bit1"] - trips["bit0"]) / 2
    delay = loop_solver.delay_in_clocks(comparator_delay + dac_delay)
    injection = cells * PERIOD_S / capacitance
    response = pulse_response(a, injection, direct, delay)
    error, scale = pulse_error_pct(response)
    with open(os.path.join(workdir, "loop_measured.json"), "w") as handle:
        json.dump({"matrix_real": matrix.real.tolist(), "matrix_imag": matrix.imag.tolist(),
                   "cells_a": cells.tolist(), "direct_v": direct, "delay_clocks": delay,
                   "trips_v": trips, "codes": list(codes)}, handle, indent=1)
    np.savetxt(os.path.join(workdir, "pulse_response.txt"), np.column_stack([response / scale,
               loop_solver.target_response(-1)]), header="measured_over_scale target")
    for index, state in enumerate(STATES):
        common.report(f"dac_{state}_ua", cells[index] * 1e6)
        common.report(f"c_{state}_pf", capacitance[index] * 1e12)
    common.report("gc_us", matrix.real[2, 0] * 1e6)
    common.report("trip_bit0_mv", trips["bit0"] * 1e3)
    common.report("trip_bit1_mv", trips["bit1"] * 1e3)
    common.report("comparator_delay_ns", comparator_delay * 1e9)
    common.report("dac_delay_ns", dac_delay * 1e9)
    wanted, wanted_direct = retune(a, capacitance, cells, delay)
    for name, value in ratio_errors(cells, direct, wanted, wanted_direct).items():
        common.report(f"{name}_ratio_error_pct", value)
    common.report("comparator_offset_mv", comparator_offset(trips) * 1e3)
    common.report("pulse_error_pct", error)


if __name__ == "__main__":
    common.main_guard(main)
