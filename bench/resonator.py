#!/usr/bin/env python3
"""Trimmed resonator: code from the 27 C, 1.8 V search, then centre and signed Q at this run's point,
with the bit held and with the states centred."""
import os
import sys

import common
from common import trim_search


def centre_error_pct(aim_pct, drift_pct, largest_step_pct):
    """Worst centre error of a part anywhere within half the widest step of the aim,
    moved by this point's drift from 27 C and 1.8 V."""
    if largest_step_pct <= 0:
        raise common.BenchError(f"a ladder step of {largest_step_pct}% is not a step")
    return abs(aim_pct + drift_pct) + 0.5 * largest_step_pct


def main():
    resonator = sys.argv[1] if len(sys.argv) > 1 else ""
    if resonator not in trim_search.PORTS:
        raise common.BenchError(f"unknown resonator {resonator!r}")
    header, netlist, workdir = common.corner()
    search = os.path.join(workdir, "trim")
    if resonator == "resonator1":
        code, residual, half_step, results = trim_search.search(resonator, search, header, netlist)
    else:
        code, residual, half_step, results = trim_search.search_second(search, header, netlist)
    centres = {c: value[0] for c, value in results.items()}
    largest_step = max(trim_search.steps_pct(centres).values())
    here = trim_search.sweep(resonator, [code], os.path.join(workdir, "point"), header, netlist)
    centre, q = here[code]
    _, q_centred = trim_search.sweep(resonator, [code], os.path.join(workdir, "centred"), header, netlist,
                                     centred=True)[code]
    drift_pct = 100.0 * (centre / centres[code] - 1.0)
    aim_pct = trim_search.AIM_PCT[resonator]
    actual_pct = 100.0 * (centre / trim_search.CENTRE_HZ - 1.0)
    common.report("code", code)
    common.report("residual_pct", residual)
    common.report("largest_step_pct", largest_step)
    common.report("drift_pct", drift_pct)
    common.report("centre_actual_pct", actual_pct)
    common.report("centre_error_pct", centre_error_pct(aim_pct, drift_pct, largest_step))
    common.report("q", q)
    common.report("q_centred", q_centred)


if __name__ == "__main__":
    common.main_guard(main)
