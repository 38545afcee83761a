#!/usr/bin/env python3
"""resonator1 inside the loaded modulator: centre, signed Q and its loss and lag terms."""
import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from design import trim_search  # noqa: E402

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
RESCAP = {"tt": "res_typical__cap_typical", "ss": "res_high__cap_high", "ff": "res_low__cap_low"}
SPREAD = {"tt": "nom", "ss": "high", "ff": "low"}
DEVICES = [("mabp", "nfet_01v8"), ("mabn", "nfet_01v8"), ("mlap", "pfet_01v8_lvt"), ("mbap", "nfet_01v8"),
           ("mbcp", "nfet_01v8"), ("mlbp", "pfet_01v8_lvt")]
OTHERS = [("xgm.xmp4_0", "pfet_01v8_lvt"), ("xgm.xmn3", "nfet_01v8"), ("xgm.xmp5_0", "pfet_01v8_lvt"),
          ("xgm.xmn5", "nfet_01v8"), ("xdac1.xmpp2", "pfet_01v8_lvt"), ("xdac1.xmpn2", "pfet_01v8_lvt"),
          ("xdac1.xmsp", "nfet_01v8"), ("xdac1.xmsn", "nfet_01v8"), ("xdac1.xmt2", "nfet_01v8")]
CELLS = ["bias", "gm_input", "resonator1", "resonator2", "comparator", "dac", "trim_decoder"]


def header(process, temp, vdd, seed=None):
    lines = [f"* {process} {temp} C {vdd} V"]
    mismatch = 1 if seed is not None else 0
    lines += [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    continuous = os.path.join(COMBINED, "continuous")
    lines += [f".include {continuous}/parameters_fet_{process}.spice",
              f".include {continuous}/parameters_res_{SPREAD[process]}.spice",
              f".include {continuous}/parameters_cap_{SPREAD[process]}.spice"]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{name}.spice")
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{RESCAP[process]}.spice",
              f".include {COMBINED}/rescap/{RESCAP[process]}__lin.spice"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def cells(resonator1):
    text = []
    for cell in CELLS:
        path = resonator1 if cell == "resonator1" and resonator1 else os.path.join(ROOT, "netlist", f"{cell}.spice")
        with open(path) as handle:
            text.append(handle.read())
    return "\n".join(text)


def deck(head, netlist, code, vdd, top=None):
    fixtures = [os.path.join(ROOT, "bench", name) for name in ("fixture_resonator.spice", "fixture_dut.spice")]
    lines = ["resonator1 loss and lag", f".include {head}"]
    lines += [f".param t2_{bit}=0" for bit in range(5)]
    lines += [f".param t1_{bit}={level}" for bit, level in enumerate(trim_search.code_bits(code))]
    lines += [f".include {netlist}", f".include {top or os.path.join(ROOT, 'netlist', 'midnotch.spice')}"]
    lines += [f".include {path}" for path in fixtures]
    lines += ["iinja xdut.a1n xdut.a1p dc 0 ac 1u", "iinjb xdut.b1n xdut.b1p dc 0 ac 0",
              ".save v(xdut.a1p) v(xdut.a1n) v(xdut.b1p) v(xdut.b1n) v(dout) v(xdut.doutb)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu",
              *trim_search.LATCH_CHECK,
              "print v(xdut.a1p) v(xdut.a1n) v(xdut.b1p) v(xdut.b1n)",
              *[f"print @m.xdut.{device}.msky130_fd_pr__{model}[{item}]"
                for device, model in OTHERS for item in ("id", "gm", "gds")],
              *[f"print @m.xdut.xres1.x{device}.msky130_fd_pr__{model}[{item}]"
                for device, model in DEVICES for item in ("id", "gm", "gds", "cgg", "cdg", "cgd")],
              "ac lin 121 1.2e6 4.8e6",
              "let m = vm(xdut.b1p, xdut.b1n)", "let sel = m ge vecmax(m)",
              "let fpk = vecmax(sel * real(frequency))",
              "let flo = fpk * 0.97", "let fhi = fpk * 1.03",
              # vectors stay with their plot, so the band is kept in shell variables
              "set flo = \"$&flo\"", "set fhi = \"$&fhi\""]
    for name, a, b in (("inja", "1u", "0"), ("injb", "0", "1u")):
        lines += [f"alter iinja ac = {a}", f"alter iinjb ac = {b}", "ac lin 41 $flo $fhi",
                  "let va = v(xdut.a1p) - v(xdut.a1n)", "let vb = v(xdut.b1p) - v(xdut.b1n)",
                  f"wrdata {name}.txt real(va) imag(va) real(vb) imag(vb)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse(workdir):
    a = np.loadtxt(os.path.join(workdir, "inja.txt"), skiprows=1)
    b = np.loadtxt(os.path.join(workdir, "injb.txt"), skiprows=1)
    frequency = a[:, 0]
    with open(os.path.join(workdir, "code.txt"), "w") as handle:
        handle.write("frequency real imag\n")
        for row in a:
            handle.write(f"{row[0]} {row[3]} {row[4]}\n")
    centre, q = trim_search.centre_and_q(os.path.join(workdir, "code.txt"))
    za = (a[:, 1] + 1j * a[:, 2], a[:, 3] + 1j * a[:, 4])
    zb = (b[:, 1] + 1j * b[:, 2], b[:, 3] + 1j * b[:, 4])
    index = int(np.argmin(np.abs(frequency - centre)))
    z = np.array([[za[0][index], zb[0][index]], [za[1][index], zb[1][index]]]) * 1e6
    y = np.linalg.inv(z)
    omega = 2 * np.pi * frequency[index]
    loss_a = y[0, 0].real / y[0, 0].imag
    loss_b = y[1, 1].real / y[1, 1].imag
    product = y[0, 1] * y[1, 0]
    lag = -np.angle(-product) if product.real < 0 else np.nan
    lag_ba = -np.angle(-y[0, 1]) if y[0, 1].real < 0 else np.angle(y[0, 1])
    return {"centre_hz": centre, "q": q, "loss_a_pct": 100 * loss_a, "loss_b_pct": 100 * loss_b,
            "lag_pct": 100 * lag, "net_pct": 100 * (loss_a + loss_b - lag),
            "ca_pf": y[0, 0].imag / omega * 1e12, "cb_pf": y[1, 1].imag / omega * 1e12,
            "g_ba_us": abs(y[0, 1]) * 1e6, "g_ab_us": abs(y[1, 0]) * 1e6,
            "phase_ba_pct": 100 * np.angle(y[0, 1]), "phase_ab_pct": 100 * np.angle(y[1, 0])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt", choices=sorted(RESCAP))
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--code", type=int, default=15)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--netlist", help="resonator1 netlist in place of netlist/resonator1.spice")
    parser.add_argument("--top", help="top level in place of netlist/midnotch.spice")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    args.out = os.path.abspath(args.out)
    os.makedirs(args.out, exist_ok=True)
    head = os.path.join(args.out, "header.spice")
    with open(head, "w") as handle:
        handle.write(header(args.process, args.temp, args.vdd, args.seed))
    netlist = os.path.join(args.out, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(cells(os.path.abspath(args.netlist) if args.netlist else None))
    with open(os.path.join(args.out, "budget.sp"), "w") as handle:
        handle.write(deck(head, netlist, args.code, args.vdd, args.top and os.path.abspath(args.top)))
    with open(os.path.join(args.out, "budget.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "budget.sp"], cwd=args.out, stdout=log, stderr=subprocess.STDOUT, check=True)
    trim_search.check_bits(os.path.join(args.out, "budget.log"))
    result = analyse(args.out)
    label = f"{args.process} {args.temp:g} C {args.vdd:g} V code {args.code}"
    print(label + "  " + "  ".join(f"{key} {value:.4g}" for key, value in result.items()))


if __name__ == "__main__":
    main()
