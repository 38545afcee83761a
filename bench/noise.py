#!/usr/bin/env python3
"""Input-referred noise at 2.5 MHz: trim search, then .noise with the loop open (ngspice estimate)."""
import os

import common
from common import trim_search

HOT_C = 85.0


def deck(header, netlist, code1, code2, temp_c=None):
    lines = ["modulator noise, loop open", f".include {header}"]
    if temp_c is not None:
        lines.append(f".temp {temp_c}")
    lines += common.trim_params(code1, code2)
    lines += [f".include {netlist}", f".include {common.TOP}",
              *common.fixture("noise"),
              ".control", "set num_threads=1", *trim_search.LATCH_CHECK,
              "noise v(xdut.b2p, xdut.b2n) vsig lin 3 2.499e6 2.501e6",
              "setplot noise1",
              "let input_nv = inoise_spectrum[1] * 1e9",
              "let output_uv = onoise_spectrum[1] * 1e6",
              "echo \"input_nv = $&input_nv\"",
              "echo \"output_uv = $&output_uv\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_figure(path, name):
    value = None
    with open(path) as log:
        for line in log:
            if line.startswith(name + " ="):
                value = float(line.split("=")[1])
    if value is None:
        raise common.BenchError(f"{name} missing from {path}")
    return value


def main():
    header, netlist, workdir = common.corner()
    code1, code2 = trim_search.quick_codes(os.path.join(workdir, "trim"), header, netlist)
    common.run_ngspice(deck(header, netlist, code1, code2), workdir, "noise_own")
    trim_search.check_bits(os.path.join(workdir, "noise_own.log"))
    own = read_figure(os.path.join(workdir, "noise_own.log"), "input_nv")
    common.run_ngspice(deck(header, netlist, code1, code2, HOT_C), workdir, "noise_hot")
    trim_search.check_bits(os.path.join(workdir, "noise_hot.log"))
    hot = read_figure(os.path.join(workdir, "noise_hot.log"), "input_nv")
    common.report("resonator1_code", code1)
    common.report("resonator2_code", code2)
    common.report("input_nv_own_temp", own)
    common.report("input_nv_85c", hot)
    common.report("input_nv", max(own, hot))


if __name__ == "__main__":
    common.main_guard(main)
