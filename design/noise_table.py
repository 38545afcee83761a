#!/usr/bin/env python3
"""Per-device noise budget of the loop-open noise deck, written into the noise notes."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, ROOT)

import common  # noqa: E402
import noise  # noqa: E402
from design import trim_search  # noqa: E402

CONFIG = "signoff/midnotch.toml"
NOTES = os.path.join(ROOT, "doc", "notes", "noise.md")
BEGIN = "<!-- noise-table: begin -->"
END = "<!-- noise-table: end -->"
FREQUENCY_HZ = 2.5e6
# (label, corner, temperature of the per-device run; None keeps the corner's own)
CASES = (("tt", "tt_027C_1v80", None), ("ss85", "ss_n40C_1v62", 85.0))
STATES = {"a1p": "a1", "a1n": "a1", "b1p": "b1", "b1n": "b1",
          "a2p": "a2", "a2n": "a2", "b2p": "b2", "b2n": "b2", "vinp": "in", "vinn": "in"}
PARTS = (".id", ".1overf", ".rd", ".rs", ".rg", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
         ".igs", ".igd", ".igb", "_thermal", "_1overf", "_ib", "_ic", "_rb", "_rc", "_re")
FLICKER = (".1overf", "_1overf")
# devices at or above this share of the total get a row of their own
ROW_SHARE = 0.003


class TableError(RuntimeError):
    pass


# ngspice output

def read_vectors(path):
    """Vectors of `print line all`: name -> list of floats. A vector may run over several lines."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    vectors = {}
    item = re.compile(r"\s*(?:(\S+) = \(([^()]*)\)|\S+ = [-+0-9.eE]+(?=\n|$))", re.MULTILINE)
    position = 0
    while position < len(text.rstrip()):
        match = item.match(text, position)
        if not match:
            raise TableError(f"garbled output in {path}: {text[position:position + 80].strip()}")
        if match.group(1):
            try:
                vectors[match.group(1).lower()] = [float(x) for x in match.group(2).split()]
            except ValueError:
                raise TableError(f"garbled vector {match.group(1)} in {path}")
        position = match.end()
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise TableError(f"{name} missing from {path}")
    return vectors


def device_path(name):
    """Instance path of a device's noise vector, as ngspice writes it (lower case)."""
    for prefix in ("onoise.m.", "onoise_q.", "onoise_d."):
        if name.startswith(prefix):
            path = name[len(prefix):]
            return path.rsplit(".", 1)[0] if "." in path else path
    if name.startswith("onoise_r."):
        path = name[len("onoise_r."):]
        head, _, last = path.rpartition(".")
        return head if head and last in ("rhead", "rbody") else path
    if name.startswith("onoise_"):
        return name[len("onoise_"):]
    raise TableError(f"{name} is not a device noise vector")


def device_noise(vectors, frequency_hz=FREQUENCY_HZ):
    """Input-referred density of each device at frequency_hz, with its flicker part.

    Returns ({path: (total, flicker)}, total_in, gain). The devices' powers must
    add up to ngspice's own total.
    """
    frequency = vectors["frequency"]
    index = min(range(len(frequency)), key=lambda k: abs(frequency[k] - frequency_hz))
    if abs(frequency[index] / frequency_hz - 1) > 1e-3:
        raise TableError(f"no point at {frequency_hz} Hz in the noise sweep")
    output, inp = vectors["onoise_spectrum"][index], vectors["inoise_spectrum"][index]
    if not (output > 0 and inp > 0):
        raise TableError("the noise totals are not positive")
    gain = output / inp
    names = [n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum"]
    present = set(names)
    powers = defaultdict(float)
    flicker = defaultdict(float)
    for name in names:
        part = next((p for p in PARTS if name.endswith(p) and name[:-len(p)] in present), None)
        if part is None:
            powers[device_path(name)] += (vectors[name][index] / gain) ** 2
        elif part in FLICKER:
            flicker[device_path(name[:-len(part)])] += (vectors[name][index] / gain) ** 2
    if not powers:
        raise TableError("no device noise in the output")
    summed = math.sqrt(sum(powers.values()))
    if abs(summed / inp - 1) > 0.01:
        raise TableError(f"device noise adds up to {summed:.4g} V/rtHz against ngspice's {inp:.4g}")
    devices = {path: (math.sqrt(power), math.sqrt(flicker.get(path, 0.0))) for path, power in powers.items()}
    return devices, inp, gain


# netlist connectivity

def logical_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


def read_subcircuits(texts):
    """Subcircuits: name -> (ports, element lines); top-level element lines."""
    subcircuits = {}
    top = []
    current = None
    for text in texts:
        for line in logical_lines(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                ports = [t for t in tokens[2:] if "=" not in t]
                current = (tokens[1], ports, [])
            elif tokens[0] == ".ends":
                if current is not None:
                    subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif tokens[0].startswith("."):
                continue
            elif current is not None:
                current[2].append(tokens)
            else:
                top.append(tokens)
    return subcircuits, top


def leaf_roles(model):
    if re.match(r"sky130_fd_pr__[np]fet", model):
        return ("d", "g", "s", "b")
    if model.startswith("sky130_fd_pr__res"):
        return ("a", "z", "body")
    if model.startswith("sky130_fd_pr__cap"):
        return ("a", "z")
    if model.startswith("sky130_fd_pr__pnp") or model.startswith("sky130_fd_pr__npn"):
        return ("c", "base", "e")
    return None


def flatten(subcircuits, top):
    """Leaf devices: path -> {role: net}, with nets named by their full path."""
    devices = {}

    def walk(elements, prefix, mapping, depth):
        if depth > 20:
            raise TableError("subcircuit nesting too deep")

        def net(name):
            if name in mapping:
                return mapping[name]
            return name if name in ("0", "gnd") or not prefix else prefix + name

        for tokens in elements:
            name = tokens[0]
            path = prefix + name
            if name.startswith("x"):
                nodes = [t for t in tokens[1:] if "=" not in t]
                model, nodes = nodes[-1], nodes[:-1]
                roles = leaf_roles(model)
                if roles is not None:
                    devices[path] = {role: net(node) for role, node in zip(roles, nodes)}
                    devices[path]["kind"] = "capacitor" if "__cap" in model else model
                elif model in subcircuits:
                    ports, inner = subcircuits[model]
                    walk(inner, path + ".", {p: net(n) for p, n in zip(ports, nodes)}, depth + 1)
            elif name[0] in "rc" and len(tokens) >= 3:
                kind = "capacitor" if name[0] == "c" else "resistor"
                devices[path] = {"a": net(tokens[1]), "z": net(tokens[2]), "kind": kind}

    walk(top, "", {}, 0)
    return devices


def state_of(net):
    if net.startswith("xdut.") or net in ("vinp", "vinn"):
        return STATES.get(net.rsplit(".", 1)[-1])
    return None


def net_index(devices):
    index = defaultdict(list)
    for terminals in devices.values():
        for role, net in terminals.items():
            if role not in ("body", "kind"):
                index[net].append(terminals)
    return index


def node_of(path, devices, index, inside):
    """The state nearest a device through channels, resistors and gates in its own block.

    Capacitors are crossed only where nothing else reaches a state, because a noise
    current at a coupling capacitor mostly reaches the state through the gate it drives.
    """
    if path not in devices:
        return "-"
    for crossing in (False, True):
        seen = set()
        frontier = [n for role, n in devices[path].items() if role not in ("g", "body", "base", "kind")]
        while frontier:
            found = sorted({state_of(n) for n in frontier if state_of(n)})
            if found:
                return "/".join(found)
            seen.update(frontier)
            following = []
            for net in frontier:
                if not net.startswith(inside):
                    continue
                for terminals in index[net]:
                    if "d" in terminals:
                        following += [terminals["d"], terminals["s"]]
                    elif crossing or "capacitor" not in terminals.get("kind", ""):
                        following += [n for role, n in terminals.items() if role not in ("body", "kind")]
            frontier = [n for n in dict.fromkeys(following) if n not in seen]
    return "bias"


def block_names(top_path):
    """Top-level instance -> block name (the cell, or the instance where a cell is used twice)."""
    subcircuits, _ = read_subcircuits([open(top_path).read()])
    names = {}
    for ports, elements in subcircuits.values():
        cells = [tokens for tokens in elements if tokens[0].startswith("x")]
        counts = defaultdict(int)
        for tokens in cells:
            counts[[t for t in tokens if "=" not in t][-1]] += 1
        for tokens in cells:
            cell = [t for t in tokens if "=" not in t][-1]
            names[tokens[0]] = cell if counts[cell] == 1 else tokens[0][1:]
    return names


def block_of(path, names):
    parts = path.split(".")
    if parts[0] != "xdut":
        return "source" if parts[0] in ("rsp", "rsn") else "bench"
    if len(parts) < 3:
        return "wiring"
    return names.get(parts[1], parts[1])


# tables

def rss(values):
    return math.sqrt(sum(v * v for v in values))


def group(devices, key):
    """Root sum of squares of each group, largest first: [(name, total, flicker, count)]."""
    totals = defaultdict(list)
    flicker = defaultdict(list)
    for path, (value, part) in devices.items():
        totals[key(path)].append(value)
        flicker[key(path)].append(part)
    rows = [(name, rss(values), rss(flicker[name]), len(values)) for name, values in totals.items()]
    return sorted(rows, key=lambda row: -row[1])


def render(case, devices, total, nodes, names, meta):
    label = {"tt": "Typical", "ss85": "ss at 85 C"}.get(case, case)
    lines = [f"### {label}", "",
             f"{meta['corner']}, run at {meta['temp_c']:g} C, trim codes {meta['code1']} and {meta['code2']} "
             f"from the trim search. The noise bench read {meta['own']:.1f} nV/rtHz at the corner's own "
             f"temperature and {meta['hot']:.1f} at 85 C. This deck reads {total * 1e9:.1f} nV/rtHz at 2.5 MHz "
             f"(gain {meta['gain']:.1f} V/V from the input to b2).", "",
             "| Block | nV/rtHz | share of power | of it 1/f |", "|---|---|---|---|"]
    for name, value, part, _ in group(devices, lambda p: block_of(p, names)):
        lines.append(f"| {name} | {value * 1e9:.1f} | {100 * (value / total) ** 2:.1f}% | {part * 1e9:.1f} |")
    lines += ["", "| Block | Node | nV/rtHz | share of power | devices |", "|---|---|---|---|---|"]
    for name, value, _, count in group(devices, lambda p: (block_of(p, names), nodes[p])):
        if (value / total) ** 2 < 1e-4:
            continue
        lines.append(f"| {name[0]} | {name[1]} | {value * 1e9:.1f} | {100 * (value / total) ** 2:.1f}% | {count} |")
    lines += ["", "| Device | Block | Node | nV/rtHz | of it 1/f |", "|---|---|---|---|---|"]
    rest = []
    for path, (value, part) in sorted(devices.items(), key=lambda item: -item[1][0]):
        if (value / total) ** 2 >= ROW_SHARE:
            lines.append(f"| {path} | {block_of(path, names)} | {nodes[path]} | {value * 1e9:.1f} | {part * 1e9:.1f} |")
        else:
            rest.append(value)
    lines.append(f"| {len(rest)} others | | | {rss(rest) * 1e9:.1f} | |")
    return "\n".join(lines) + "\n"


def replace_between(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the notes need exactly one pair of noise-table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + body + END + tail


# runs

def bench_figures(path):
    figures = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    for name in ("resonator1_code", "resonator2_code", "input_nv_own_temp", "input_nv_85c"):
        if name not in figures:
            raise TableError(f"{name} missing from {path}")
    return figures


def per_device_deck(header, cells, code1, code2, temp_c):
    text = noise.deck(header, cells, code1, code2, temp_c)
    pattern = re.compile(r"^(noise v\(\S+, \S+\) vsig lin 3 \S+ \S+)$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise TableError("the noise bench's deck no longer holds one noise line")
    text = pattern.sub(r"\1 1", text)
    return text.replace("\n.endc", "\nprint line all > devices.txt\n.endc")


def run_deck(text, workdir, name, init_folder):
    """ngspice with the start-up file that signoff wrote for the bench, so both runs see one simulator set-up."""
    if not os.path.exists(os.path.join(init_folder, ".spiceinit")):
        raise TableError(f"no .spiceinit in {init_folder}")
    with open(os.path.join(workdir, name + ".sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=init_folder)
    with open(os.path.join(workdir, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {name}.sp in {workdir}")


def run_case(case, corner, temp_c, out):
    folder = os.path.join(out, corner)
    result = subprocess.run(["signoff", "sim", CONFIG, "noise", "--corner", corner, "-j", "1", "--out", folder],
                            cwd=ROOT, capture_output=True, text=True)
    workdir = os.path.join(folder, "spec", "noise", corner)
    log = os.path.join(workdir, "command.log")
    if not os.path.exists(log):
        raise TableError(f"the noise bench did not run at {corner}: {result.stdout[-400:]}{result.stderr[-400:]}")
    figures = bench_figures(log)
    header, cells = os.path.join(workdir, "header.spice"), os.path.join(workdir, "cells.spice")
    code1, code2 = int(figures["resonator1_code"]), int(figures["resonator2_code"])
    run_deck(per_device_deck(header, cells, code1, code2, temp_c), workdir, "devices",
             os.path.join(folder, "spice"))
    trim_search.check_bits(os.path.join(workdir, "devices.log"))
    vectors = read_vectors(os.path.join(workdir, "devices.txt"))
    devices, total, gain = device_noise(vectors)
    bench_nv = figures["input_nv_own_temp"] if temp_c is None else figures["input_nv_85c"]
    if temp_c not in (None, noise.HOT_C) or abs(total * 1e9 / bench_nv - 1) > 0.01:
        raise TableError(f"the per-device deck reads {total * 1e9:.1f} nV/rtHz against the bench's {bench_nv:.1f}")
    with open(cells) as handle:
        texts = [handle.read()]
    for path in [common.TOP, os.path.join(ROOT, "bench", "fixture_noise.spice"),
                 os.path.join(ROOT, "bench", "fixture_dut.spice")]:
        with open(path) as handle:
            texts.append(handle.read())
    subcircuits, top = read_subcircuits(texts)
    flat = flatten(subcircuits, top)
    names = block_names(common.TOP)
    index = net_index(flat)
    nodes = {}
    for path in devices:
        parts = path.split(".")
        inside = ".".join(parts[:2]) + "." if parts[0] == "xdut" and len(parts) > 2 else path + "."
        nodes[path] = node_of(path, flat, index, inside)
    own_temp = float(re.search(r"_(n?)(\d+)C_", corner).group(2)) * (-1 if "_n" in corner else 1)
    meta = {"corner": corner, "temp_c": own_temp if temp_c is None else temp_c, "code1": code1, "code2": code2,
            "own": figures["input_nv_own_temp"], "hot": figures["input_nv_85c"], "gain": gain}
    return render(case, devices, total, nodes, names, meta)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "noise_table"))
    parser.add_argument("--notes", default=NOTES)
    args = parser.parse_args()
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(CASES)) as pool:
            jobs = [pool.submit(run_case, case, corner, temp, args.out) for case, corner, temp in CASES]
            sections = [job.result() for job in jobs]
        with open(args.notes) as handle:
            text = handle.read()
        body = ("Written by `make noise-table` from the loop-open noise deck of the noise bench (schematic, "
                "ngspice `.noise` estimate, input-referred at 2.5 MHz).\n\n" + "\n".join(sections))
        text = replace_between(text, body)
        with open(args.notes, "w") as handle:
            handle.write(text)
    except (TableError, trim_search.TrimError, OSError) as error:
        sys.exit(f"noise_table: {error}")
    print(f"noise_table: wrote {args.notes}")


if __name__ == "__main__":
    main()
