#!/usr/bin/env python3
"""DAC currents and direct-path voltage that fit the measured loop, from a loop bench run."""
import argparse
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, ROOT)

import loop  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the loop bench (holds loop_measured.json)")
    args = parser.parse_args()
    with open(os.path.join(args.run, "loop_measured.json")) as handle:
        measured = json.load(handle)
    matrix = np.array(measured["matrix_real"]) + 1j * np.array(measured["matrix_imag"])
    a, capacitance = loop.ideal_system(matrix)
    cells = np.array(measured["cells_a"])
    delay = measured["delay_clocks"]
    wanted, direct = loop.retune(a, capacitance, cells, delay)
    response = loop.pulse_response(a, wanted * loop.PERIOD_S / capacitance, direct, delay)
    error, _ = loop.pulse_error_pct(response)
    for index, state in enumerate(loop.STATES):
        print(f"dac into {state}: measured {cells[index] * 1e6:.4f} uA, wanted {wanted[index] * 1e6:.4f} uA "
              f"(x{wanted[index] / cells[index]:.4f})")
    print(f"direct path: measured {measured['direct_v'] * 1e3:.2f} mV, wanted {direct * 1e3:.2f} mV "
          f"(x{direct / measured['direct_v']:.4f})")
    print(f"pulse error with these values: {error:.3f}%")


if __name__ == "__main__":
    main()
