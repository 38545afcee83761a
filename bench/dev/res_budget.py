#!/usr/bin/env python3
"""One resonator inside the loaded modulator: centre, signed Q, and 1/Q split into node losses and lags."""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from design import trim_search  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
CELLS = ["bias", "gm_input", "resonator1", "resonator2", "comparator", "dac", "trim_decoder"]
# process: fet corner, res and cap spread, rescap file
PROCESS = {"tt": ("tt", "nom", "res_typical__cap_typical"),
           "ss": ("ss", "high", "res_high__cap_high"),
           "ff": ("ff", "low", "res_low__cap_low")}
# resonator: states (a, b) and instance in the top level
RESONATORS = {"resonator1": ("a1", "b1", "xres1"), "resonator2": ("a2", "b2", "xres2")}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


def header(process, temp, vdd, seed=None):
    fet, spread, rescap = PROCESS[process]
    lines = [f".param MC_MM_SWITCH={1 if seed is not None else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    names = [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{spread}.spice",
             f"continuous/parameters_cap_{spread}.spice"]
    names += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {os.path.join(KIT, name)}" for name in names]
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return lines


def device_models(path):
    """Model of each MOSFET of the resonator's schematic, by lower-case instance name."""
    models = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(XM\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__\w+)", line)
            if match:
                models[match.group(1).lower()] = match.group(2)
    return models


def probe_lines(probes, instance, models):
    lines = []
    for name in probes:
        key = name.lower()
        if key not in models:
            sys.exit(f"res_budget: no MOSFET {name} in the schematic")
        device = f"@m.xdut.{instance}.{key}.m{models[key]}"
        fields = " ".join(f"{item} $&{device}[{item}]" for item in ("id", "gm", "gds", "vds", "vdsat", "vgs"))
        lines.append(f"echo \"probe {name} {fields}\"")
    return lines


def clamp_lines(nodes):
    """Diagnostic only: a stiff common-mode clamp on a state, to show what a common-mode path costs."""
    lines = []
    for node in nodes:
        lines += [f"ecm{node} cm{node} 0 value={{(v(xdut.{node}p)+v(xdut.{node}n))/2}}",
                  f"chp{node} cm{node} hp{node} 1", f"rhp{node} hp{node} 0 1",
                  f"gcp{node} xdut.{node}p 0 hp{node} 0 1m", f"gcn{node} xdut.{node}n 0 hp{node} 0 1m"]
    return lines


def deck(args, models):
    a, b, instance = RESONATORS[args.resonator]
    lines = [f"{args.resonator} loss and lag"] + header(args.process, args.temp, args.vdd, args.seed)
    for ladder, code in ((1, args.code1), (2, args.code2)):
        lines += [f".param t{ladder}_{bit}={level}" for bit, level in enumerate(trim_search.code_bits(code))]
    for cell in CELLS:
        own = args.cell if cell == args.resonator and args.cell else os.path.join(args.netlist, f"{cell}.spice")
        lines.append(f".include {own}")
    lines += [f".include {args.top or os.path.join(args.netlist, 'midnotch.spice')}",
              f".include {os.path.join(ROOT, 'bench', 'fixture_resonator.spice')}",
              f".include {os.path.join(ROOT, 'bench', 'fixture_dut.spice')}"]

    # differential injections at both states, common-mode ones for the 4 by 4 matrix
    lines += [f"iinja xdut.{a}n xdut.{a}p dc 0 ac 0", f"iinjb xdut.{b}n xdut.{b}p dc 0 ac 0",
              f"iinjc1 0 xdut.{a}p dc 0 ac 0", f"iinjc2 0 xdut.{a}n dc 0 ac 0",
              f"iinjd1 0 xdut.{b}p dc 0 ac 0", f"iinjd2 0 xdut.{b}n dc 0 ac 0"]
    lines += clamp_lines(args.clamp)
    top = args.top or os.path.join(args.netlist, "midnotch.spice")
    sources, balance = trim_search.balance_lines(top) if args.centred else ([], [])
    lines += sources
    lines += [f".save v(xdut.{a}p) v(xdut.{a}n) v(xdut.{b}p) v(xdut.{b}n) v(dout) v(xdut.doutb)",
              ".control", "set wr_singlescale", "set wr_vecnames", "option klu",
              *trim_search.LATCH_CHECK, *balance,
              f"echo \"states {a} $&v(xdut.{a}p) $&v(xdut.{a}n) {b} $&v(xdut.{b}p) $&v(xdut.{b}n)\"",
              *probe_lines(args.probe, instance, models)]

    # find the peak, then read the band around it; the band lives in shell variables,
    # because a let vector stays with the plot of the analysis that made it
    lines += ["alter @iinja[acmag] = 1u", "ac lin 161 1.0e6 5.0e6",
              f"let m = vm(xdut.{b}p, xdut.{b}n)", "let sel = m ge vecmax(m)",
              "let fpk = vecmax(sel * real(frequency))", "alter @iinja[acmag] = 0",
              "let flo = fpk * 0.96", "let fhi = fpk * 1.04", "set flo = \"$&flo\"", "set fhi = \"$&fhi\""]
    ports = [("a", ["iinja"], "1u"), ("b", ["iinjb"], "1u")]
    if args.common_mode:
        ports += [("c", ["iinjc1", "iinjc2"], "0.5u"), ("d", ["iinjd1", "iinjd2"], "0.5u")]
    for port, sources, level in ports:
        lines += [f"alter @{source}[acmag] = {level}" for source in sources]
        lines += ["ac lin 81 $flo $fhi",
                  f"let va = v(xdut.{a}p) - v(xdut.{a}n)", f"let vb = v(xdut.{b}p) - v(xdut.{b}n)",
                  f"let vc = (v(xdut.{a}p) + v(xdut.{a}n)) / 2", f"let vd = (v(xdut.{b}p) + v(xdut.{b}n)) / 2",
                  f"wrdata inj{port}.txt real(va) imag(va) real(vb) imag(vb) real(vc) imag(vc) real(vd) imag(vd)"]
        lines += [f"alter @{source}[acmag] = 0" for source in sources]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def responses(workdir, ports):
    """Frequency and, for each injected port, the four state responses per ampere."""
    columns = {}
    frequency = None
    for port in ports:
        data = np.loadtxt(os.path.join(workdir, f"inj{port}.txt"), skiprows=1)
        frequency = data[:, 0]
        columns[port] = [(data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i]) / 1e-6 for i in range(4)]
    return frequency, columns


def analyse(frequency, columns):
    """Centre and Q from the b-state peak; loss and lag from the 2 by 2 admittance at the centre."""
    centre, q = trim_search.peak_centre_and_q(frequency, columns["a"][1])
    k = int(np.argmin(np.abs(frequency - centre)))
    z = np.array([[columns["a"][0][k], columns["b"][0][k]], [columns["a"][1][k], columns["b"][1][k]]])
    y = np.linalg.inv(z)
    omega = 2 * np.pi * frequency[k]
    loss_a = y[0, 0].real / y[0, 0].imag
    loss_b = y[1, 1].real / y[1, 1].imag
    lag_ab = -np.angle(y[0, 1])
    lag_ba = -np.angle(-y[1, 0])
    lag = -np.angle(-y[0, 1] * y[1, 0])
    return {"centre_hz": centre, "q": q, "q_split": 1 / (loss_a + loss_b - lag),
            "loss_a_mrad": 1e3 * loss_a, "loss_b_mrad": 1e3 * loss_b,
            "lag_ab_mrad": 1e3 * lag_ab, "lag_ba_mrad": 1e3 * lag_ba, "lag_mrad": 1e3 * lag,
            "ca_pf": 1e12 * y[0, 0].imag / omega, "cb_pf": 1e12 * y[1, 1].imag / omega,
            "g_ab_us": 1e6 * abs(y[0, 1]), "g_ba_us": 1e6 * abs(y[1, 0])}


def common_mode_terms(frequency, columns, centre):
    k = int(np.argmin(np.abs(frequency - centre)))
    z = np.array([[columns[port][i][k] for port in "abcd"] for i in range(4)])
    y = np.linalg.inv(z)
    names = ["a", "b", "a_cm", "b_cm"]
    return {f"{names[i]}<-{names[j]}": y[i, j] for i in range(4) for j in range(4)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("resonator", choices=sorted(RESONATORS))
    parser.add_argument("--process", default="tt", choices=sorted(PROCESS))
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--code1", type=int, default=15)
    parser.add_argument("--code2", type=int, default=15)
    parser.add_argument("--seed", type=int, help="mismatch on, with this seed")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "netlist"), help="folder of the cell netlists")
    parser.add_argument("--cell", help="the resonator's own netlist in place of the folder's, such as an extracted one")
    parser.add_argument("--top", help="top level in place of the folder's midnotch.spice")
    parser.add_argument("--centred", action="store_true",
                        help="each DAC's held imbalance taken back, as in the running loop")
    parser.add_argument("--common-mode", action="store_true", help="also print the 4 by 4 paths to common mode")
    parser.add_argument("--probe", nargs="*", default=[], help="schematic MOSFETs whose operating point to print")
    parser.add_argument("--clamp", nargs="*", default=[], help="diagnostic common-mode clamp on these states")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "dev", "res_budget"))
    args = parser.parse_args()
    args.netlist = os.path.abspath(args.netlist)
    args.cell = args.cell and os.path.abspath(args.cell)
    args.top = args.top and os.path.abspath(args.top)

    workdir = os.path.join(args.out, f"{args.resonator}_{args.process}_{args.temp:g}_{args.vdd:g}"
                                     f"_c{args.code1}_{args.code2}{'_centred' if args.centred else ''}")
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    models = device_models(args.cell or os.path.join(args.netlist, f"{args.resonator}.spice"))
    with open(os.path.join(workdir, "budget.sp"), "w") as handle:
        handle.write(deck(args, models))
    with open(os.path.join(workdir, "budget.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "budget.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT, check=True)
    log_path = os.path.join(workdir, "budget.log")
    trim_search.check_bits(log_path)
    if args.centred:
        trim_search.check_centred(log_path, args.top or os.path.join(args.netlist, "midnotch.spice"))
    with open(log_path) as handle:
        for line in handle:
            if line.startswith(("states ", "probe ")):
                print(line.strip())

    ports = "abcd" if args.common_mode else "ab"
    frequency, columns = responses(workdir, ports)
    result = analyse(frequency, columns)
    label = f"{args.resonator} {args.process} {args.temp:g} C {args.vdd:g} V codes {args.code1} {args.code2}"
    print(label + "  " + "  ".join(f"{key} {value:.4g}" for key, value in result.items()))
    if args.common_mode:
        for name, value in common_mode_terms(frequency, columns, result["centre_hz"]).items():
            print(f"  Y {name}: {1e6 * abs(value):.4f} uS at {np.degrees(np.angle(value)):+.2f} deg")


if __name__ == "__main__":
    main()
