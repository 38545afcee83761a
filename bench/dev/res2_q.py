#!/usr/bin/env python3
"""resonator2 in the loaded modulator: centre, signed Q and its loss and lag terms at one code."""
import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from design import trim_search  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
CELLS = ["bias", "gm_input", "resonator1", "resonator2", "comparator", "dac", "trim_decoder"]
PROCESS = {"tt": ("tt", "nom", "nom", "typical", "typical"),
           "ss": ("ss", "high", "high", "high", "high"),
           "ff": ("ff", "low", "low", "low", "low")}


def header(process, temp, vdd, mismatch_seed=None):
    fet, res, cap, rescap_res, rescap_cap = PROCESS[process]
    switch = 1 if mismatch_seed is not None else 0
    lines = [f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice",
                 f"rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
                 f"rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice"):
        lines.append(f".include {os.path.join(KIT, name)}")
    lines += [f".option seed={mismatch_seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return lines


def probe_lines(probes):
    out = []
    for name in probes:
        model = "sky130_fd_pr__pfet_01v8_lvt" if name.startswith(("xml", "xminj", "xmcm", "xmbd", "xmbs", "xmcra", "xmcrb ")) else ("sky130_fd_pr__nfet_01v8_lvt" if name[:4] in ("xmca", "xmcr", "xmcb") else "sky130_fd_pr__nfet_01v8")
        device = f"@m.xdut.xres2.{name}.m{model}"
        out.append(f"echo \"probe {name} id $&{device}[id] gm $&{device}[gm] gds $&{device}[gds] "
                   f"vds $&{device}[vds] vdsat $&{device}[vdsat] vgs $&{device}[vgs]\"")
    return out


def clamp_lines(nodes):
    out = []
    for node in nodes:
        out += [f"ecm{node} cm{node} 0 value={{(v(xdut.{node}p)+v(xdut.{node}n))/2}}",
                f"chp{node} cm{node} hp{node} 1", f"rhp{node} hp{node} 0 1",
                f"gcp{node} xdut.{node}p 0 hp{node} 0 1m", f"gcn{node} xdut.{node}n 0 hp{node} 0 1m"]
    return out


def deck(process, temp, vdd, code1, code2, netlist_dir, seed, fcentre, dc_a=0.0, probes=(), clamps=()):
    lines = ["resonator2 loss and lag"] + header(process, temp, vdd, seed)
    for ladder, code in ((1, code1), (2, code2)):
        lines += [f".param t{ladder}_{bit}={(code >> bit) & 1}" for bit in range(5)]
    lines += [f".include {os.path.join(netlist_dir, cell + '.spice')}" for cell in CELLS]
    lines += [f".include {os.path.join(netlist_dir, 'midnotch.spice')}",
              f".include {os.path.join(ROOT, 'bench', 'fixture_resonator.spice')}",
              f".include {os.path.join(ROOT, 'bench', 'fixture_dut.spice')}",
              f"iinja xdut.a2n xdut.a2p dc {dc_a} ac 0", "iinjb xdut.b2n xdut.b2p dc 0 ac 0", "iinjc1 0 xdut.a2p dc 0 ac 0", "iinjc2 0 xdut.a2n dc 0 ac 0",
              "iinjd1 0 xdut.b2p dc 0 ac 0", "iinjd2 0 xdut.b2n dc 0 ac 0",
              *clamp_lines(clamps),
              ".save v(xdut.a2p) v(xdut.a2n) v(xdut.b2p) v(xdut.b2n) v(dout) v(xdut.doutb) v(xdut.icg_r2) v(xdut.xres2.pga) v(xdut.xres2.pcma)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu", "op",
              *probe_lines(probes),
              "echo \"bits $&v(dout) $&v(xdut.doutb) a2 $&v(xdut.a2p) $&v(xdut.a2n) b2 $&v(xdut.b2p) $&v(xdut.b2n) icg $&v(xdut.icg_r2) pga $&v(xdut.xres2.pga) pcma $&v(xdut.xres2.pcma)\""]
    if fcentre is None:
        lines += ["alter @iinja[acmag] = 1u", "ac lin 161 1.0e6 5.0e6",
                  "let m = vm(xdut.b2p, xdut.b2n)", "let sel = m ge vecmax(m)",
                  "let fpk = vecmax(sel * real(frequency))", "alter @iinja[acmag] = 0"]
    else:
        lines.append(f"let fpk = {fcentre}")
    lines += ["let flo = fpk * 0.96", "let fhi = fpk * 1.04", "set flo = \"$&flo\"", "set fhi = \"$&fhi\""]
    for port in "ab":
        lines += [f"alter @iinj{port}[acmag] = 1u", "ac lin 81 $flo $fhi",
                  "let va = v(xdut.a2p) - v(xdut.a2n)", "let vb = v(xdut.b2p) - v(xdut.b2n)",
                  "let vc = (v(xdut.a2p) + v(xdut.a2n)) / 2", "let vd = (v(xdut.b2p) + v(xdut.b2n)) / 2",
                  f"wrdata inj{port}.txt real(va) imag(va) real(vb) imag(vb) real(vc) imag(vc) real(vd) imag(vd)",
                  f"alter @iinj{port}[acmag] = 0"]
    for port in "cd":
        lines += [f"alter @iinj{port}1[acmag] = 0.5u", f"alter @iinj{port}2[acmag] = 0.5u", "ac lin 81 $flo $fhi",
                  "let va = v(xdut.a2p) - v(xdut.a2n)", "let vb = v(xdut.b2p) - v(xdut.b2n)",
                  "let vc = (v(xdut.a2p) + v(xdut.a2n)) / 2", "let vd = (v(xdut.b2p) + v(xdut.b2n)) / 2",
                  f"wrdata inj{port}.txt real(va) imag(va) real(vb) imag(vb) real(vc) imag(vc) real(vd) imag(vd)",
                  f"alter @iinj{port}1[acmag] = 0", f"alter @iinj{port}2[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load(path):
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def cm_terms(workdir, k):
    columns = []
    for port in "abcd":
        data = np.loadtxt(os.path.join(workdir, f"inj{port}.txt"), skiprows=1)
        columns.append([data[k, 1 + 2 * i] + 1j * data[k, 2 + 2 * i] for i in range(4)])
    z = np.array(columns).T / 1e-6
    y = np.linalg.inv(z)
    names = ["ad", "bd", "acm", "bcm"]
    return {f"{names[i]}<-{names[j]}": y[i, j] for i in range(4) for j in range(4)}


def analyse(workdir):
    f, za_a, zb_a = load(os.path.join(workdir, "inja.txt"))
    _, za_b, zb_b = load(os.path.join(workdir, "injb.txt"))
    za_a, zb_a, za_b, zb_b = (z / 1e-6 for z in (za_a, zb_a, za_b, zb_b))
    centre, q = trim_search.peak_centre_and_q(f, zb_a)
    # admittance matrix of the two state ports, nearest point to the centre
    k = int(np.argmin(np.abs(f - centre)))
    z = np.array([[za_a[k], za_b[k]], [zb_a[k], zb_b[k]]])
    ymat = np.linalg.inv(z)
    loss_a = ymat[0, 0].real / ymat[0, 0].imag
    loss_b = ymat[1, 1].real / ymat[1, 1].imag
    product = -ymat[0, 1] * ymat[1, 0]
    lag_ab = -np.angle(ymat[0, 1])
    lag_ba = -np.angle(-ymat[1, 0])
    lag = -np.angle(product)
    omega = 2 * np.pi * f[k]
    return {"centre_hz": centre, "q": q, "loss_a": loss_a, "loss_b": loss_b, "lag_ab": lag_ab,
            "lag_ba": lag_ba, "lag": lag, "q_pred": 1 / (loss_a + loss_b - lag),
            "ga_us": 1e6 * ymat[0, 0].real, "gb_us": 1e6 * ymat[1, 1].real,
            "ca_pf": 1e12 * ymat[0, 0].imag / omega, "cb_pf": 1e12 * ymat[1, 1].imag / omega,
            "gab_us": 1e6 * abs(ymat[0, 1]), "gba_us": 1e6 * abs(ymat[1, 0])}


def run(args, code2, fcentre=None):
    workdir = os.path.join(args.out, f"{args.process}_{args.temp:g}_{args.vdd:g}_c{code2}")
    os.makedirs(workdir, exist_ok=True)
    text = deck(args.process, args.temp, args.vdd, args.code1, code2, args.netlist, args.seed, fcentre, args.dc_a, args.probe, args.clamp)
    with open(os.path.join(workdir, "deck.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, "deck.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT, check=True)
    with open(os.path.join(workdir, "deck.log")) as log:
        lines = log.readlines()
    bits = [line.strip() for line in lines if line.startswith("bits ")]
    for line in lines:
        if line.startswith("probe "):
            print(line.strip())
    result = analyse(workdir)
    result["op"] = bits[0] if bits else "no op line"
    f = np.loadtxt(os.path.join(workdir, "inja.txt"), skiprows=1)[:, 0]
    k = int(np.argmin(np.abs(f - result["centre_hz"])))
    for name, value in cm_terms(workdir, k).items():
        print(f"  Y {name}: {1e6 * abs(value):.4f} uS at {np.degrees(np.angle(value)):+.2f} deg")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("process", choices=sorted(PROCESS))
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--code1", type=int, default=15)
    parser.add_argument("--code2", type=int, nargs="+", default=[15])
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dc-a", type=float, default=0.0)
    parser.add_argument("--probe", nargs="*", default=[])
    parser.add_argument("--clamp", nargs="*", default=[])
    parser.add_argument("--netlist", default=os.path.join(ROOT, "netlist"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "dev", "res2_q"))
    args = parser.parse_args()
    for code in args.code2:
        r = run(args, code)
        print(f"{args.process} {args.temp:g} C {args.vdd:g} V code {code}: f0 {r['centre_hz'] / 1e6:.4f} MHz "
              f"Q {r['q']:+.1f} (pred {r['q_pred']:+.1f}) loss a {1e3 * r['loss_a']:.2f} b {1e3 * r['loss_b']:.2f} "
              f"lag ab {1e3 * r['lag_ab']:.2f} ba {1e3 * r['lag_ba']:.2f} total {1e3 * r['lag']:.2f} mrad | "
              f"ga {r['ga_us']:.3f} gb {r['gb_us']:.3f} uS Ca {r['ca_pf']:.3f} Cb {r['cb_pf']:.3f} pF "
              f"Gab {r['gab_us']:.2f} Gba {r['gba_us']:.2f} uS | {r['op']}")


if __name__ == "__main__":
    main()
