#!/usr/bin/env python3
"""Trim code search for the resonators: AC of the loaded resonator at 27 C and 1.8 V."""
import argparse
import os
import subprocess
import sys

import numpy as np

CENTRE_HZ = 2.5e6
CODES = range(32)
BITS = 5
SEARCH_TEMP_C = 27
SEARCH_VDD_V = 1.8
# The 27 C aim sits half the temperature bow away from fs/4 (percent, per resonator).
AIM_PCT = {"resonator1": 0.0, "resonator2": 0.0}
# Both 27 C residuals of one sign beyond this move resonator2 one code the other way.
JOINT_LIMIT_PCT = 0.8
NOMINAL_STEP_PCT = 1.9
# resonator: (injected state, read state)
PORTS = {"resonator1": ("a1", "b1"), "resonator2": ("a2", "b2")}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "netlist", "midnotch.spice")
# a centred state sits within this of balance (the held bit leaves b1 about 0.12 V apart)
CENTRED_LIMIT_V = 0.03


class TrimError(RuntimeError):
    pass


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
        raise TrimError(f"trim code {code!r} is outside 0..31")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def steps_pct(centres):
    """Fractional centre step between neighbouring codes, in percent."""
    codes = sorted(centres)
    return {code: 100.0 * (centres[code] / centres[code + 1] - 1.0) for code in codes[:-1]}


def choose(centres, aim_pct=0.0, target_hz=CENTRE_HZ):
    """The code whose centre is nearest the aim; fails at an end code short of the aim.

    centres maps each code 0..31 to its measured centre frequency in Hz.
    Returns (code, residual_pct, half_step_pct), residual measured from fs/4.
    """
    if sorted(centres) != list(CODES):
        raise TrimError(f"the sweep holds codes {sorted(centres)}, not 0..31")
    values = np.array([centres[code] for code in CODES], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TrimError("a centre frequency of the sweep is missing or not positive")
    if np.any(np.diff(values) >= 0):
        raise TrimError("the centre does not fall with every code step")
    aim_hz = target_hz * (1.0 + aim_pct / 100.0)
    error = values / aim_hz - 1.0
    code = int(np.argmin(np.abs(error)))
    steps = steps_pct(centres)
    neighbour = steps[min(code, 30)]
    half_step = 0.5 * neighbour
    if code in (0, 31) and 100.0 * abs(error[code]) > half_step:
        side = "fast" if code == 31 else "slow"
        raise TrimError(f"trim search stopped at code {code} with the centre {100 * error[code]:+.2f}% "
                        f"from its aim, over half a step ({half_step:.2f}%): the ladder cannot reach "
                        f"this {side} resonator")
    residual = 100.0 * (values[code] / target_hz - 1.0)
    return code, residual, half_step


def joint(code1, residual1, code2, residual2, centres2, target_hz=CENTRE_HZ):
    """Keep the two 27 C centre errors apart when they fall on one side."""
    if residual1 * residual2 <= 0 or min(abs(residual1), abs(residual2)) <= JOINT_LIMIT_PCT:
        return code2, residual2
    # a higher code lowers the centre
    moved = code2 + 1 if residual2 > 0 else code2 - 1
    if moved not in centres2:
        return code2, residual2
    return moved, 100.0 * (centres2[moved] / target_hz - 1.0)


def _deck_head(resonator, header, netlist, temp_c, vdd_v, top, centred=False):
    inject, read = PORTS[resonator]
    top = top or TOP
    sources, balance = balance_lines(top) if centred else ([], [])
    fixtures = [os.path.join(ROOT, "bench", name) for name in ("fixture_resonator.spice", "fixture_dut.spice")]
    lines = [f"{resonator} trim sweep", f".include {header}"]
    if temp_c is not None:
        lines.append(f".temp {temp_c}")
    if vdd_v is not None:
        lines.append(f".param vdd={vdd_v}")
    lines += [f".param t{ladder}_{bit}=0" for ladder in (1, 2) for bit in range(BITS)]
    lines += [f".include {netlist}", f".include {top}"] + [f".include {path}" for path in fixtures]
    lines += [f"iinj xdut.{inject}n xdut.{inject}p dc 0 ac 1u", *sources,
              f".save v(xdut.{read}p) v(xdut.{read}n) v(dout) v(xdut.doutb)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu",
              *LATCH_CHECK, *balance]
    return lines


def _wide_peak(read):
    return ["ac lin 121 1.2e6 4.8e6",
            f"let m = vm(xdut.{read}p, xdut.{read}n)",
            "let sel = m ge vecmax(m)",
            "let fpk = vecmax(sel * real(frequency))"]


def _fine(read, name):
    return ["let flo = fpk * 0.97",
            "let fhi = fpk * 1.03",
            "ac lin 41 $&flo $&fhi",
            f"let h = v(xdut.{read}p) - v(xdut.{read}n)",
            f"wrdata {name}.txt real(h) imag(h)",
            "let sel = vm(h) ge vecmax(vm(h))",
            "let fpk = vecmax(sel * real(frequency))"]


def ac_deck(resonator, header, netlist, codes, temp_c=None, vdd_v=None, top=None, centred=False):
    """One ngspice deck that sweeps the given codes, changing the trim sources with alter.

    The first code gets a wide sweep; each later one a narrow sweep around the
    previous centre moved by one nominal step. centred takes back each DAC's held
    imbalance first (balance_lines).
    """
    _, read = PORTS[resonator]
    prefix = "1" if resonator == "resonator1" else "2"
    supply = SEARCH_VDD_V if vdd_v is None else vdd_v
    lines = _deck_head(resonator, header, netlist, temp_c, vdd_v, top, centred)
    previous = None
    for code in codes:
        for bit, level in enumerate(code_bits(code)):
            lines.append(f"alter vt{prefix}_{bit} dc = {level * supply}")
        if previous is None or code != previous + 1:
            lines += _wide_peak(read)
        else:
            lines.append(f"let fpk = fpk / {1 + NOMINAL_STEP_PCT / 100}")
        lines += _fine(read, f"code{code}")
        previous = code
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bisection_deck(resonator, header, netlist, aim_hz, top=None):
    """Bisection over the codes inside ngspice, ending with fine sweeps of the two codes
    that bracket the aim (written as bracket_low.txt and bracket_high.txt)."""
    _, read = PORTS[resonator]
    prefix = "1" if resonator == "resonator1" else "2"
    lines = _deck_head(resonator, header, netlist, SEARCH_TEMP_C, SEARCH_VDD_V, top)

    # Vectors belong to the plot of the last analysis, so the search state lives in
    # shell variables and is turned into vectors where it is used.
    def set_code(variable):
        out = []
        for bit in range(BITS):
            out.append(f"let level = {SEARCH_VDD_V} * (floor(${variable} / {2 ** bit}) - "
                       f"2 * floor(${variable} / {2 ** (bit + 1)}))")
            out.append(f"alter vt{prefix}_{bit} dc = $&level")
        return out

    lines += ["set low = 0", "set high = 31", "while $high - $low > 1",
              "let middle = floor(($low + $high) / 2)", "set middle = \"$&middle\"",
              *set_code("middle"), *_wide_peak(read),
              f"if fpk > {aim_hz}", "set low = \"$middle\"", "else", "set high = \"$middle\"", "end", "end"]
    for variable, name in (("low", "bracket_low"), ("high", "bracket_high")):
        lines += [*set_code(variable), *_wide_peak(read), *_fine(read, name),
                  f"echo \"{name} = ${variable}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def centre_and_q(path):
    """Centre from the magnitude peak and signed Q from the phase slope there."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise TrimError(f"cannot read the AC result {path}: {error}")
    if data.ndim != 2 or data.shape[1] < 3 or data.shape[0] < 5:
        raise TrimError(f"the AC result {path} is short or garbled")
    frequency, response = data[:, 0], data[:, 1] + 1j * data[:, 2]
    return peak_centre_and_q(frequency, response, path)


def peak_centre_and_q(frequency, response, source="the sweep"):
    """Centre and signed Q of a complex response sampled around its peak."""
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak < 2 or peak > len(frequency) - 3:
        raise TrimError(f"no resonance peak inside the sweep in {source}")
    # parabola through the peak in dB
    y = 20 * np.log10(magnitude[peak - 1:peak + 2])
    x = frequency[peak - 1:peak + 2]
    a, b, _ = np.polyfit(x - x[1], y, 2)
    centre = x[1] - b / (2 * a)
    phase = np.unwrap(np.angle(response))
    slope = np.polyfit(frequency[peak - 2:peak + 3] - centre, phase[peak - 2:peak + 3], 1)[0]
    q = -0.5 * centre * slope
    return centre, q


def _run(deck_text, name, workdir, header, netlist, checks=()):
    if not header or not netlist:
        raise TrimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    log_path = os.path.join(workdir, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise TrimError(f"ngspice failed on {deck} (see {name}.log)")
    check_bits(log_path)
    for check in checks:
        check(log_path)
    return log_path


LATCH_CHECK = ["op", "let bits_apart = abs(v(dout) - v(xdut.doutb))", "echo \"bits_apart = $&bits_apart\""]
SWITCH = "@m.xdut.{instance}.{device}.msky130_fd_pr__nfet_01v8[id]"


def dac_cells(top_path):
    """Instance name and steered outputs (outp, outn) of every DAC in the top level."""
    cells = []
    with open(top_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 9 and fields[0].lower().startswith("x") and fields[8] == "dac":
                cells.append((fields[0].lower(), fields[6], fields[7]))
    if not cells:
        raise TrimError(f"no dac instance in {top_path}")
    return cells


def balance_lines(top_path):
    """Sources and control lines that hold each DAC's outputs at half its sink current.

    With the clock held the bit rests, and every DAC sinks its whole current from one
    side. The running loop toggles the bit, so on average each side carries half of it.
    After the first operating point each DAC's sink current is read from its two switches
    and half of the difference is moved across its outputs by a test source. The states
    then sit where the running loop holds them on average. The lines end with a second
    operating point and the offset left on each DAC's outputs (check_centred reads both).
    """
    sources, control, offsets, saved = [], [], [], []
    for instance, outp, outn in dac_cells(top_path):
        sunk_n = SWITCH.format(instance=instance, device="xmsn")
        sunk_p = SWITCH.format(instance=instance, device="xmsp")
        sources.append(f"ibal_{instance} xdut.{outp} xdut.{outn} dc 0")
        # one vector a cell, so a failed read cannot reuse another cell's value
        control += [f"let half_{instance} = ({sunk_n} - {sunk_p}) / 2",
                    f"alter ibal_{instance} dc = $&half_{instance}",
                    f"echo \"balance_{instance} = $&half_{instance}\""]
        offsets += [f"let offset_{instance} = v(xdut.{outp}) - v(xdut.{outn})",
                    f"echo \"offset_{instance} = $&offset_{instance}\""]
        saved += [f"v(xdut.{outp})", f"v(xdut.{outn})"]
    return sources + [".save " + " ".join(saved)], control + LATCH_CHECK + offsets


def check_centred(log_path, top_path):
    """Every DAC was balanced by a non-zero current and left its outputs within CENTRED_LIMIT_V."""
    found = {}
    with open(log_path) as log:
        for line in log:
            name, _, value = line.partition(" = ")
            if name.startswith(("balance_", "offset_")):
                try:
                    found[name] = float(value)
                except ValueError:
                    raise TrimError(f"unreadable {name} in {log_path}: {value.strip()}")
    for instance, _, _ in dac_cells(top_path):
        balance, offset = found.get(f"balance_{instance}"), found.get(f"offset_{instance}")
        if balance is None or offset is None or not np.isfinite(balance) or not np.isfinite(offset):
            raise TrimError(f"the centring of {instance} is missing from {log_path}")
        if balance == 0:
            raise TrimError(f"{instance} sank no current to balance (see {log_path})")
        if abs(offset) > CENTRED_LIMIT_V:
            raise TrimError(f"the outputs of {instance} sit {1e3 * offset:+.1f} mV apart after centring, "
                            f"over {1e3 * CENTRED_LIMIT_V:.0f} mV (see {log_path})")
    return found


def check_bits(log_path):
    """The DACs see a valid bit only when dout and doutb sit at opposite rails."""
    apart = None
    with open(log_path) as log:
        for line in log:
            if line.startswith("bits_apart = "):
                apart = float(line.split("=")[1])
    if apart is None or apart < 1.0:
        raise TrimError(f"the comparator's outputs are not complementary at the operating point "
                        f"({apart} V apart, see {log_path})")


def sweep(resonator, codes, workdir, header=None, netlist=None, temp_c=None, vdd_v=None, centred=False):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    text = ac_deck(resonator, header or "", netlist or "", codes, temp_c, vdd_v, centred=centred)
    checks = [lambda log_path: check_centred(log_path, TOP)] if centred else []
    _run(text, f"{resonator}_trim", workdir, header, netlist, checks)
    return {code: centre_and_q(os.path.join(workdir, f"code{code}.txt")) for code in codes}


def bracket(resonator, workdir, header=None, netlist=None):
    """The two neighbouring codes whose centres bracket the aim, by bisection at 27 C and 1.8 V."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    aim_hz = CENTRE_HZ * (1 + AIM_PCT[resonator] / 100)
    text = bisection_deck(resonator, header or "", netlist or "", aim_hz)
    log_path = _run(text, f"{resonator}_bisection", workdir, header, netlist)
    codes = {}
    with open(log_path) as log:
        for line in log:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in ("bracket_low", "bracket_high"):
                codes[parts[0].strip()] = float(parts[1])
    if len(codes) != 2:
        raise TrimError(f"the bisection did not report its bracket (see {log_path})")
    results = {}
    for name, value in codes.items():
        code = int(round(value))
        code_bits(code)
        results[code] = centre_and_q(os.path.join(workdir, f"{name}.txt"))
    return results


def choose_bracket(results, aim_pct=0.0, target_hz=CENTRE_HZ):
    """Nearest of two neighbouring codes; an end code short of the aim by over half a step fails."""
    low, high = sorted(results)
    if high != low + 1:
        raise TrimError(f"the bracket {low}, {high} is not two neighbouring codes")
    centre_low, centre_high = results[low][0], results[high][0]
    if not centre_low > centre_high > 0:
        raise TrimError("the centre does not fall from one code to the next")
    aim_hz = target_hz * (1.0 + aim_pct / 100.0)
    half_step = 50.0 * (centre_low / centre_high - 1.0)
    errors = {low: centre_low / aim_hz - 1.0, high: centre_high / aim_hz - 1.0}
    code = min(errors, key=lambda c: abs(errors[c]))
    if code in (0, 31) and 100.0 * abs(errors[code]) > half_step:
        side = "fast" if code == 31 else "slow"
        raise TrimError(f"trim search stopped at code {code} with the centre {100 * errors[code]:+.2f}% "
                        f"from its aim, over half a step ({half_step:.2f}%): the ladder cannot reach "
                        f"this {side} resonator")
    return code, 100.0 * (results[code][0] / target_hz - 1.0), half_step


def quick_codes(workdir, header=None, netlist=None):
    """Both trim codes by bisection, with the joint rule that keeps the two errors apart."""
    found = {}
    for resonator in ("resonator1", "resonator2"):
        results = bracket(resonator, os.path.join(workdir, resonator), header, netlist)
        found[resonator] = (results, choose_bracket(results, AIM_PCT[resonator]))
    (code1, residual1, _), results2 = found["resonator1"][1], found["resonator2"][0]
    code2, residual2, _ = found["resonator2"][1]
    centres2 = {code: value[0] for code, value in results2.items()}
    code2, residual2 = joint(code1, residual1, code2, residual2, centres2)
    return code1, code2


def search(resonator, workdir, header=None, netlist=None):
    """Every code at 27 C and 1.8 V with this run's process and mismatch sample."""
    results = sweep(resonator, CODES, workdir, header, netlist, SEARCH_TEMP_C, SEARCH_VDD_V)
    centres = {code: value[0] for code, value in results.items()}
    code, residual, half_step = choose(centres, AIM_PCT[resonator])
    return code, residual, half_step, results


def search_second(workdir, header=None, netlist=None):
    """resonator2's full sweep, with resonator1's code from bisection for the joint rule."""
    results1 = bracket("resonator1", os.path.join(workdir, "resonator1"), header, netlist)
    code1, residual1, _ = choose_bracket(results1, AIM_PCT["resonator1"])
    code2, residual2, half2, results2 = search("resonator2", os.path.join(workdir, "resonator2"), header, netlist)
    centres2 = {code: value[0] for code, value in results2.items()}
    code2, residual2 = joint(code1, residual1, code2, residual2, centres2)
    return code2, residual2, half2, results2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("resonator", choices=sorted(PORTS))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        code, residual, half_step, _ = search(args.resonator, args.workdir)
    except TrimError as error:
        sys.exit(f"trim_search: {error}")
    print(f"{args.resonator}_code = {code}")
    print(f"{args.resonator}_residual_pct = {residual:.4f}")


if __name__ == "__main__":
    main()
