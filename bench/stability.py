#!/usr/bin/env python3
"""Phase margin of every loop with a crossover: the band-gap amplifier and each common-mode loop."""
import os
import re

import common
from common import trim_search

CODES = (0, 15, 31)
# resonator instance in the top level: its two common-mode loops, at the injector gates
LOOPS = {"resonator1": ("xres1", ("a", "b")), "resonator2": ("xres2", ("a", "b"))}


def probed_cells(text):
    """The cells with a series and a shunt injection source at each injector gate.

    The sources are test fixtures of this bench only; the signed-off netlist has none.
    """
    out = []
    current = None
    found = set()
    for line in text.splitlines():
        match = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            current = match.group(1)
        # an injector finger by its nets, so that an extracted netlist with its renumbered
        # fingers and either terminal order is broken at every finger
        gate = re.match(r"^(X\S+)\s+(\S+)\s+(pcm([ab]))\s+(\S+)\s+(\S+\s+sky130_fd_pr__pfet.*)$", line)
        if current in LOOPS and gate:
            name, first, net, side, second, rest = gate.groups()
            if {first, second} == {f"pg{side}", "vdd"}:
                line = f"{name} {first} {net}i {second} {rest}"
                found.add((current, side))
        if current in LOOPS and re.match(r"^\.ends", line, re.IGNORECASE):
            for side in "ab":
                out += [f"vbrk{side} pcm{side}i pcm{side} dc 0 ac 0", f"iinj{side} 0 pcm{side}i dc 0 ac 0"]
            current = None
        out.append(line)
    expected = {(cell, side) for cell in LOOPS for side in "ab"}
    if found != expected:
        raise common.BenchError(f"injector gates not found: {sorted(expected - found)}")
    return "\n".join(out) + "\n"


def resonator_deck(header, cells, vdd):
    lines = ["common-mode loops of the resonators", f".include {header}"]
    lines += common.trim_params(0, 0)
    lines += [f".include {cells}", f".include {common.TOP}", *common.fixture("resonator"),
              ".control", "set num_threads=1", "option klu"]
    for code in CODES:
        for ladder in (1, 2):
            for bit, level in enumerate(trim_search.code_bits(code)):
                lines.append(f"alter vt{ladder}_{bit} dc = {level * vdd}")
        for resonator, (instance, sides) in LOOPS.items():
            for side in sides:
                path = f"xdut.{instance}"
                vsource = f"@v.{path}.vbrk{side}[acmag]"
                isource = f"@i.{path}.iinj{side}[acmag]"
                tag = f"{resonator}_{side}_code{code}"
                lines += [f"alter {vsource} = 1", "ac dec 20 1k 1g",
                          f"let tv = -v({path}.pcm{side}) / v({path}.pcm{side}i)", "set vplot = $curplot",
                          f"alter {vsource} = 0", f"alter {isource} = 1", "ac dec 20 1k 1g",
                          f"let ia = i(v.{path}.vbrk{side})", "let ti = ia / (1 - ia)",
                          "let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)",
                          "let tdb = db(t)", "let tph = 180 / pi * cph(t)",
                          "meas ac fc when tdb = 0 fall = 1", "meas ac phc find tph at = fc",
                          "let pm = 180 + phc", "let fc_mhz = fc / 1e6",
                          f"echo \"pm_{tag} = $&pm\"", f"echo \"crossover_mhz_{tag} = $&fc_mhz\"",
                          f"alter {isource} = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bandgap_deck(header, netlist):
    legs = "\n".join(f"Xleg{k} vdd 0 vpb vpc o{k} bias_leg\nXl{k} o{k} o{k} 0 0 sky130_fd_pr__nfet_01v8 "
                     "w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" for k in range(1, 8))
    replicas = "\n".join(f"Xrep{k} vdd 0 amp vpc r{k} bias_leg\nXlr{k} r{k} r{k} 0 0 sky130_fd_pr__nfet_01v8 "
                         "w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" for k in range(1, 10))
    return f"""band-gap amplifier loop, broken at the amplifier output
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
Xcore vdd 0 vpg vpc vng bias_core
Xstartcore vdd 0 vng vpg bias_startcore
Xbandgap vdd 0 vpc vng amp vpb va bias_bandgap
* The inductor closes the loop at DC only, and the capacitor injects into vpb.
Lbreak amp vpb 1G
Cinject vpb inject 1
vinject inject 0 dc 0 ac 1
* everything vpb drives, and a replica of it on the amplifier output
Xstartbg vdd 0 vng vpb bias_startbg
{legs}
Xrep_start vdd 0 vng amp bias_startbg
{replicas}
.control
set num_threads=1
op
ac dec 40 10 1g
let rr = -v(amp)/v(vpb)
let rr_db = db(rr)
let rr_deg = 180/pi*cph(rr)
meas ac ugf when rr_db=0
meas ac phase_at_ugf find rr_deg when rr_db=0
let pm = 180 + phase_at_ugf
let fc_mhz = ugf / 1e6
echo "pm_bandgap = $&pm"
echo "crossover_mhz_bandgap = $&fc_mhz"
.endc
.end
"""


def margins(log_path):
    found = {}
    with open(log_path) as log:
        for line in log:
            match = re.match(r"^(pm_\w+|crossover_mhz_\w+) = (\S+)$", line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def main():
    header, netlist, workdir = common.corner()
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(netlist) as handle:
        probed = probed_cells(handle.read())
    cells = os.path.join(workdir, "cells_probed.spice")
    with open(cells, "w") as handle:
        handle.write(probed)
    common.run_ngspice(resonator_deck(header, cells, vdd), workdir, "resonator_loops")
    common.run_ngspice(bandgap_deck(header, netlist), workdir, "bandgap_loop")
    found = margins(os.path.join(workdir, "resonator_loops.log"))
    found.update(margins(os.path.join(workdir, "bandgap_loop.log")))
    expected = [f"pm_{r}_{s}_code{c}" for r in LOOPS for s in "ab" for c in CODES] + ["pm_bandgap"]
    missing = [name for name in expected if name not in found]
    if missing:
        raise common.BenchError(f"no phase margin for {', '.join(missing)}")
    for name in expected:
        common.report(name, found[name])
        common.report(name.replace("pm_", "crossover_mhz_"), found[name.replace("pm_", "crossover_mhz_")])
    for name in expected:
        common.report("phase_margin_deg", found[name])


if __name__ == "__main__":
    common.main_guard(main)
