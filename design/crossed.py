#!/usr/bin/env python3
"""Every block's short bench at the crossed corners, written as a table into doc/notes."""
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "bench/crossed/crossed.toml"
NOTE = os.path.join(ROOT, "doc", "notes", "crossed_corners.md")
CORNERS = ["ss_n40C_1v98", "ff_085C_1v62", "ss_n40C_1v62_rclow", "ss_085C_1v62_rclow",
           "ff_085C_1v98_rchigh", "ff_n40C_1v98_rchigh"]
# bench: the figures that judge it, with the specification's bound where it has one
FIGURES = {
    "resonator1": {"code": None, "centre_error_pct": ("max", 1.5), "q": ("min", 25)},
    "resonator2": {"code": None, "centre_error_pct": ("max", 1.5), "q": ("min", 25)},
    "noise": {"input_nv": ("max", 60)},
    "loop": {"pulse_error_pct": ("max", 1.0)},
    "stability": {"phase_margin_deg": ("min", 45)},
    "startup": {"settle_us": ("max", 20), "ratio": ("range", (0.98, 1.02))},
}


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER_PAIR = rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?"


class CrossedError(RuntimeError):
    pass


def parse(bench, corner, output):
    """Figures of one `signoff sim` run: name -> (low, high)."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CrossedError(f"{bench} at {corner} printed {len(lines)} result lines")
    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        match = re.fullmatch(NUMBER_PAIR, item.strip())
        if not match:
            raise CrossedError(f"unreadable figure {item!r} from {bench} at {corner}")
        low = float(match.group(2))
        high = float(match.group(3)) if match.group(3) else low
        figures[match.group(1)] = (min(low, high), max(low, high))
    return figures


def verdict(bench, figures):
    """'met', or the figures that miss their bound; a missing figure is a miss."""
    misses = []
    for name, bound in FIGURES[bench].items():
        if name not in figures:
            misses.append(f"{name} missing")
            continue
        if bound is None:
            continue
        low, high = figures[name]
        kind, value = bound
        if kind == "max" and high > value:
            misses.append(f"{name} {high:.4g} > {value}")
        elif kind == "min" and low < value:
            misses.append(f"{name} {low:.4g} < {value}")
        elif kind == "range" and (low < value[0] or high > value[1]):
            misses.append(f"{name} {low:.4g}..{high:.4g} outside {value[0]}..{value[1]}")
    return "met" if not misses else "; ".join(misses)


def run(bench, corner):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                            capture_output=True, text=True)
    try:
        figures = parse(bench, corner, result.stdout)
    except CrossedError as error:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        return bench, corner, {}, f"did not run: {error} ({' / '.join(tail)})"
    return bench, corner, figures, verdict(bench, figures)


def cell(bench, figures):
    shown = []
    for name in FIGURES[bench]:
        if name in figures:
            low, high = figures[name]
            shown.append(f"{name} {low:.4g}" if low == high else f"{name} {low:.4g} to {high:.4g}")
    return ", ".join(shown)


def revision():
    """The commit the benches ran on, marked when the tree held uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown revision"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty else "")


def write_note(results, path=NOTE, source=None):
    source = source or revision()
    lines = ["# Crossed corners", "",
             f"Written by `make crossed` (design/crossed.py) on {datetime.date.today()}, from the schematics of {source}. "
             "Each block's short bench ran once at corners where process, passives, supply and temperature "
             "cross, outside sign-off. The sign-off corners are unchanged. Noise is a `.noise` estimate.", "",
             "| Bench | Corner | Figures | Result |", "|---|---|---|---|"]
    for bench, corner, figures, outcome in sorted(results):
        lines.append(f"| {bench} | {corner} | {cell(bench, figures)} | {outcome} |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", choices=sorted(FIGURES))
    args = parser.parse_args()
    benches = args.bench or sorted(FIGURES)
    # signoff empties a bench's run folder when it starts, so one bench's corners run in turn
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        per_bench = pool.map(lambda bench: [run(bench, corner) for corner in CORNERS], benches)
        results = [result for group in per_bench for result in group]
    write_note(results)
    failed = [r for r in results if r[3] != "met"]
    for bench, corner, _, outcome in results:
        print(f"{bench} {corner}: {outcome}")
    print(f"{len(results) - len(failed)} met, {len(failed)} missed or failed; table in {os.path.relpath(NOTE, ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
