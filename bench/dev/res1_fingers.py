#!/usr/bin/env python3
"""resonator1 centre and Q at fixed codes: schematic, schematic with groups split into the
drawn fingers, and the extracted layout with and without its wiring capacitors.

Run `signoff sim signoff/resonator1.toml resonator1 --corner tt_027C_1v80` first; this
reads that run's header and cells and writes its decks under build/dev/res1_fingers/.
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "layout"))

import resonator1 as drawing  # noqa: E402
from design import trim_search  # noqa: E402

GROUPS = {
    "a1_to_b1_pair": ["Mbap", "Mban"],
    "common_mode_loops": ["Mcap", "Mcrp", "Mcan", "Mcrn", "Mcbp", "Mcrbp", "Mcbn", "Mcrbn",
                          "Mcma", "Minja", "Mcmb", "Minjb"],
    "loads": ["Mlap", "Mlan", "Mlda", "Mldb", "Mlbp", "Mlbn"],
    "class_ab_mirrors_cascodes": ["Mabp", "Mabn", "Mabrp", "Mabrn", "Mibg", "Mbsink", "Mfixa", "Mfixb",
                                  "Msub", "Mtap", "Mtan", "Mtbp", "Mtbn", "Mbcp", "Mbcn", "Mbcr",
                                  "Mbdiode", "Mbsource"],
}


def schematic_cells(cells):
    """The run's cells with resonator1 put back as its schematic."""
    start = cells.index(".subckt resonator1 ")
    end = cells.index(".ends", start)
    end = cells.index("\n", end) + 1
    with open(os.path.join(ROOT, "netlist", "resonator1.spice")) as handle:
        return cells[:start] + handle.read() + cells[end:]


def split(cells, names):
    """Each named device of resonator1 as separate instances of its drawn finger width."""
    devices = drawing.read_devices()
    out, inside = [], False
    pattern = r"^X(M\w+) (.*) w=([\d.]+) (l=[\d.]+) nf=1 ad=\S+ as=\S+ pd=\S+ ps=\S+(.*)$"
    for line in cells.splitlines():
        inside = (inside or line.startswith(".subckt resonator1 ")) and not line.startswith(".ends resonator1")
        match = inside and re.match(pattern, line)
        if match and match.group(1) in names and devices[match.group(1)]["nf"] > 1:
            count = devices[match.group(1)]["nf"]
            width = float(match.group(3)) / count
            for index in range(count):
                out.append(f"X{match.group(1)}_{index} {match.group(2)} w={width:.4g} {match.group(4)} nf=1 "
                           f"ad={0.29 * width:.4g} as={0.29 * width:.4g} "
                           f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--codes", default="8,15")
    args = parser.parse_args()
    sim = os.path.join(ROOT, "build", "signoff", "resonator1.sim.resonator1")
    run = os.path.join(sim, "spec", "resonator1", args.corner)
    header = os.path.join(run, "header.spice")
    # signoff's own start-up file sets ngspice's compatibility mode, so every run here takes it too
    with open(os.path.join(sim, "spice", ".spiceinit")) as handle:
        spiceinit = handle.read()
    with open(os.path.join(run, "cells.spice")) as handle:
        extracted = handle.read()
    if "extracted by Magic" not in extracted:
        sys.exit(f"{run}/cells.spice is not the extracted resonator1")
    schematic = schematic_cells(extracted)
    variants = {"schematic": schematic,
                "extracted": extracted,
                "extracted_no_wiring": "\n".join(line for line in extracted.splitlines()
                                                 if not line.startswith("Cw")) + "\n"}
    for group, names in GROUPS.items():
        variants["split_" + group] = split(schematic, names)
    codes = [int(code) for code in args.codes.split(",")]
    for name, text in variants.items():
        folder = os.path.join(ROOT, "build", "dev", "res1_fingers", args.corner, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit)
        cells = os.path.join(folder, "cells.spice")
        with open(cells, "w") as handle:
            handle.write(text)
        for code, (centre, q) in trim_search.sweep("resonator1", codes, folder, header, cells).items():
            print(f"{name:32s} code {code:2d}  centre {centre / 1e6:.4f} MHz  Q {q:+.1f}", flush=True)


if __name__ == "__main__":
    main()
