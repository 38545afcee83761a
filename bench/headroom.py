#!/usr/bin/env python3
"""Saturation margin of every transistor with 0.3 V held differentially on a1, b1, a2 and b2."""
import os
import re

import common
from common import trim_search

from design import noise_table

HOLD_V = 0.3
QUANTITIES = ("vgs", "vth", "vds", "vdsat", "id", "l")
STATES = ("a1", "b1", "a2", "b2")
CODES = (15, 15)
# below this drain current a device counts as off
OFF_A = 1e-9
# margin under which a device is reported as at the edge
EDGE_V = 0.05
# clocked or logic blocks and start-up legs, whose static operating point is not a bias point
NOT_JUDGED = (r"^xdut\.xcmp\.", r"^xdut\.xdec\d\.", r"\.xstartcore\.", r"\.xstartbg\.", r"\.xu[ab]\d?_\d+\.")
# minimum-length devices are switches
SWITCH_L_M = 0.2e-6

METHOD = ("Each state is held by a floating 0.3 V source between its p and n sides, so the common-mode "
          "loops still set the common modes. The clock is held low, so the comparator's idle reset holds the bit at 1, "
          "as in the resonator fixture; both signs of the hold are run, with trim codes 15 and 15.")


def transistors(cells):
    with open(cells) as handle:
        texts = [handle.read()]
    for path in (common.TOP, os.path.join(common.ROOT, "bench", "fixture_dut.spice")):
        with open(path) as handle:
            texts.append(handle.read())
    subcircuits, top = noise_table.read_subcircuits(texts)
    flat = noise_table.flatten(subcircuits, top)
    fets = {path: terminals for path, terminals in flat.items()
            if "d" in terminals and terminals["kind"].startswith("sky130_fd_pr__")}
    return sorted((path, terminals["kind"], self_cascoded(terminals, fets.values())) for path, terminals in fets.items())


def self_cascoded(terminals, fets):
    """The lower device of a self-cascode, whose drain is the source of a device on the same gate."""
    return any(other["s"] == terminals["d"] and other["g"] == terminals["g"] and other is not terminals
               for other in fets)


def deck(header, cells, devices, sign):
    lines = ["operating point with the states held apart", f".include {header}"]
    lines += common.trim_params(*CODES)
    lines += [f".include {cells}", f".include {common.TOP}", *common.fixture("resonator")]
    if sign:
        for state in STATES:
            lines.append(f"vhold_{state} xdut.{state}p xdut.{state}n dc {sign * HOLD_V}")
    lines += [".control", "set num_threads=1", *trim_search.LATCH_CHECK]
    for state in STATES:
        lines.append(f"let cm_{state} = (v(xdut.{state}p) + v(xdut.{state}n)) / 2")
        lines.append(f"let dm_{state} = v(xdut.{state}p) - v(xdut.{state}n)")
        lines.append(f"echo \"state {state} $&cm_{state} $&dm_{state}\"")
    for number, (path, model, _) in enumerate(devices):
        name = f"@m.{path}.m{model}"
        for quantity in QUANTITIES:
            lines.append(f"let {quantity}{number} = {name}[{quantity}]")
        lines.append(f"echo \"device {number} " + " ".join(f"$&{q}{number}" for q in QUANTITIES) + "\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(path, devices):
    states, values = {}, {}
    with open(path) as log:
        for line in log:
            parts = line.split()
            if len(parts) == 4 and parts[0] == "state":
                states[parts[1]] = (float(parts[2]), float(parts[3]))
            elif len(parts) == 8 and parts[0] == "device":
                values[int(parts[1])] = [float(x) for x in parts[2:]]
    if sorted(states) != sorted(STATES) or len(values) != len(devices):
        raise common.BenchError(f"{path} holds {len(values)} of {len(devices)} devices")
    return states, values


def judge(path, lower, vgs, vth, vds, vdsat, drain, length):
    """(margin, verdict) with margin = |Vds| - |Vdsat|."""
    margin = abs(vds) - abs(vdsat)
    if any(re.search(pattern, path) for pattern in NOT_JUDGED):
        return margin, "not judged"
    if length < SWITCH_L_M:
        return margin, "switch"
    if abs(drain) < OFF_A:
        return margin, "off"
    if lower:
        return margin, "self-cascode"
    if margin < 0:
        return margin, "TRIODE"
    if margin < EDGE_V:
        return margin, "edge"
    return margin, "ok"


def main():
    header, cells, workdir = common.corner()
    devices = transistors(cells)
    report = [f"# Headroom at {os.environ.get('SIGNOFF_CORNER', '?')}", "", METHOD, ""]
    worst, violations = None, 0
    for sign, label in ((1, "plus"), (-1, "minus")):
        name = f"headroom_{label}"
        common.run_ngspice(deck(header, cells, devices, sign), workdir, name)
        trim_search.check_bits(os.path.join(workdir, name + ".log"))
        states, values = read_log(os.path.join(workdir, name + ".log"), devices)
        report += [f"## States held at {sign * HOLD_V:+.1f} V", "", "| State | Common mode (V) | Differential (V) |",
                   "|---|---|---|"]
        report += [f"| {s} | {states[s][0]:.3f} | {states[s][1]:+.3f} |" for s in STATES]
        rows = []
        for number, (path, _, lower) in enumerate(devices):
            vgs, vth, vds, vdsat, drain, length = values[number]
            margin, verdict = judge(path, lower, vgs, vth, vds, vdsat, drain, length)
            rows.append((verdict, margin, path, vgs, vth, vds, vdsat, drain))
            if verdict in ("TRIODE", "edge", "ok"):
                worst = margin if worst is None else min(worst, margin)
            violations += verdict == "TRIODE"
        order = {"TRIODE": 0, "edge": 1, "ok": 2, "self-cascode": 3, "off": 4, "switch": 5, "not judged": 6}
        rows.sort(key=lambda row: (order[row[0]], row[1]))
        report += ["", "| Device | Vgs | Vth | Vds | Vdsat | Vds - Vdsat (mV) | Id (uA) | Verdict |",
                   "|---|---|---|---|---|---|---|---|"]
        for verdict, margin, path, vgs, vth, vds, vdsat, drain in rows:
            if verdict == "not judged":
                continue
            report.append(f"| {path} | {vgs:.3f} | {vth:.3f} | {vds:.3f} | {vdsat:.3f} | {1e3 * margin:.0f} "
                          f"| {1e6 * drain:.3g} | {verdict} |")
        report.append("")
    with open(os.path.join(workdir, "headroom.md"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    common.report("saturation_violations", violations)
    common.report("worst_margin_mv", 1e3 * worst)


if __name__ == "__main__":
    common.main_guard(main)
