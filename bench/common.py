"""Shared pieces of the command benches: corner files, decks and ngspice runs."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from design import trim_search  # noqa: E402

TOP = os.path.join(ROOT, "netlist", "midnotch.spice")


class BenchError(RuntimeError):
    pass


def corner():
    """Header, cells and run folder of this signoff run."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff")


def fixture(kind):
    """Include lines of a bench's sources and of the loaded modulator."""
    return [f".include {os.path.join(ROOT, 'bench', 'fixture_' + kind + '.spice')}",
            f".include {os.path.join(ROOT, 'bench', 'fixture_dut.spice')}"]


def trim_params(code1, code2):
    values = []
    for ladder, code in ((1, code1), (2, code2)):
        for bit, level in enumerate(trim_search.code_bits(code)):
            values.append(f".param t{ladder}_{bit}={level}")
    return values


def run_ngspice(text, workdir, name):
    """Runs one deck; a non-zero exit or a missing output stops the bench."""
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck}")
    with open(os.path.join(workdir, name + ".log")) as log:
        for line in log:
            if "error" in line.lower() and "simulation interrupted" in line.lower():
                raise BenchError(f"ngspice stopped on {deck}: {line.strip()}")


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def note(message):
    """Goes to the run folder's log, not to the figures."""
    sys.stderr.write(message.replace("=", ":") + "\n")


def main_guard(function):
    try:
        function()
    except (BenchError, trim_search.TrimError, ValueError, OSError) as error:
        sys.stderr.write(f"bench failed: {error}\n".replace("=", ":"))
        sys.exit(1)
