"""Transconductor input noise and ring jitter estimates from .noise, at one corner."""

import math
import os
import re

import numpy as np

from .dc import ROOT, simulate
from .waves import WaveError

RING_CELL = os.path.join(ROOT, "cells", "catro_ring.spice")
RING_PORTS = "ICTL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TC TF"

COMMON_MODE = 0.9
SOURCE_OHM = 200
IREF_UA = 10
BAND = (10e3, 5e6)
GM_SWEEP = "dec 20 1k 20meg"
DEGENERATION = ("r.xgm.xrdeg.rbody", "r.xgm.xrdeg.rhead")

STAGE_BAND = (1e6, 1e12)
STAGE_SWEEP = "dec 20 1meg 2t"
TRANSITIONS = 30
BIAS_DEVICES = ("XNDIODE", "XNBIAS", "XPDIODE")
STAGE_DEVICES = BIAS_DEVICES + ("XPS0", "XP0", "XN0", "XNS0", "XPS1", "XP1", "XN1", "XNS1", "XBP0A", "XBN0A")

# ngspice's own total and the integrated spectrum must agree this closely
AGREEMENT = 0.01
FLAT = 0.01

ESTIMATE = "estimate from .noise at one operating point, ngspice has no periodic noise analysis"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def printed(text, names):
    """Values of ngspice's 'name = number' lines, each printed exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise WaveError(f"ngspice printed no {name}" if not found else f"ngspice printed {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise WaveError(f"ngspice printed {name} = {found[0]}, not a number")
        if not math.isfinite(value):
            raise WaveError(f"ngspice printed {name} = {found[0]}")
        values[name] = value
    return values


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_spectrum(path, required):
    """Columns of a wrdata file over frequency, written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: cannot read the table ({error.strerror})")
    if not lines:
        raise WaveError(f"{path}: the table is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "frequency":
        raise WaveError(f"{path}: first line is not a header starting with 'frequency'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: unparsed line '{line.strip()[:60]}'")
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: the table holds nan or inf")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: frequencies are not positive and rising")
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise WaveError(f"{path}: missing columns {', '.join(missing)}")
    return table


def integrate(frequency, density, low, high):
    """RMS of a noise density (per root hertz) from low to high, power law between points.

    This is the rule ngspice uses for its totals, so a white or 1/f density
    integrates exactly.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(frequency))):
        raise WaveError("the noise density holds nan or inf")
    if low >= high:
        raise WaveError(f"empty band {low:g} to {high:g} Hz")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise WaveError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    total = 0.0
    for index in range(len(frequency) - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        p1, p2 = power[index], power[index + 1]
        if p1 <= 0 or p2 <= 0:
            slope = (p2 - p1) / (f2 - f1)
            pa, pb = p1 + slope * (start - f1), p1 + slope * (stop - f1)
            total += 0.5 * (pa + pb) * (stop - start)
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        level = p1 * (start / f1) ** exponent
        if abs(exponent + 1) < 1e-9:
            total += level * start * math.log(stop / start)
        else:
            total += level * start / (exponent + 1) * ((stop / start) ** (exponent + 1) - 1)
    return math.sqrt(total)


def agree(mine, theirs, what):
    if not math.isclose(mine, theirs, rel_tol=AGREEMENT):
        raise WaveError(f"{what}: the spectrum integrates to {mine:.4g} V, ngspice's total is {theirs:.4g} V")


def pole(frequency, impedance):
    """Low-frequency resistance and the -3 dB frequency of a node impedance magnitude."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    if len(frequency) < 3 or not np.all(np.isfinite(impedance)) or np.any(impedance <= 0):
        raise WaveError("the node impedance is missing, nan or not positive")
    resistance = impedance[0]
    if abs(impedance[1] / resistance - 1) > FLAT:
        raise WaveError(f"the node impedance is not flat at {frequency[0]:g} Hz, start the sweep lower")
    target = resistance / math.sqrt(2)
    below = np.nonzero(impedance < target)[0]
    if len(below) == 0:
        raise WaveError(f"the node impedance stays above R0/sqrt(2) up to {frequency[-1]:g} Hz")
    index = below[0]
    f1, f2 = math.log(frequency[index - 1]), math.log(frequency[index])
    z1, z2 = math.log(impedance[index - 1]), math.log(impedance[index])
    return float(resistance), math.exp(f1 + (math.log(target) - z1) * (f2 - f1) / (z2 - z1))


def pole_ratio(frequency, impedance, resistance, corner):
    """|Z| a decade above f3 against a single pole's R0/sqrt(101); 1 for one pole, above 1 for a shoulder."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency[-1] < 10 * corner:
        raise WaveError(f"the sweep ends below ten times f3 ({10 * corner:g} Hz)")
    magnitude = math.exp(np.interp(math.log(10 * corner), np.log(frequency), np.log(impedance)))
    return magnitude * math.sqrt(101) / resistance


def jitter(noise_v, capacitance_f, current_a):
    """Slew at the crossing and the jitter of one transition and of one period.

    A period holds 30 transitions, and their noise is taken as independent,
    so sigma_T^2 = 30 sigma_t^2. Noise common to every stage (the bias) is
    correlated from one transition to the next, so this rule understates it.
    """
    if capacitance_f <= 0 or current_a <= 0 or noise_v < 0:
        raise WaveError("node capacitance and current must be positive, noise not negative")
    slew = current_a / capacitance_f
    transition = noise_v / slew
    return slew, transition, math.sqrt(TRANSITIONS) * transition


def no_klu(header):
    """KLU gives wrong .noise results in ngspice, so a header that selects it is refused."""
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError:
        raise WaveError(f"cannot read the header {header}")
    if re.search(r"\bklu\b", text, re.I):
        raise WaveError("the header selects KLU, which breaks .noise")


def sparse_log(folder, name):
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    if not re.search(r"Using SPARSE", text):
        raise WaveError(f"{name}.log does not show the Sparse solver, and KLU breaks .noise")
    return text


def gm_deck(header, netlist, vdd):
    return "\n".join([
        "* catro transconductor noise at 0 V differential",
        f".include {header}",
        f".include {netlist}",
        ".options sparse",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"iref vdd iref {IREF_UA}u",
        "vdiff diff 0 dc 0 ac 1",
        f"einp inp_source 0 value={{{COMMON_MODE} + v(diff) / 2}}",
        f"einn inn_source 0 value={{{COMMON_MODE} - v(diff) / 2}}",
        f"rinp inp_source inp {SOURCE_OHM}",
        f"rinn inn_source inn {SOURCE_OHM}",
        "xgm vdd vss inp inn iref ictl_p ictl_n catro_gm",
        "",
        "* rings unpowered, so only their bias diodes load the outputs",
        "* a powered ring's operating point often fails to converge, and the diode sits from ICTL to VSS either way",
        "vsense_p ictl_p ring_p 0",
        "vsense_n ictl_n ring_n 0",
        "xring_p vss vss ring_p " + " ".join(f"{port}_p" for port in RING_PORTS.split()[1:]) + " catro_ring",
        "xring_n vss vss ring_n " + " ".join(f"{port}_n" for port in RING_PORTS.split()[1:]) + " catro_ring",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let ictl_p_ua = i(vsense_p) * 1e6",
        "let ictl_n_ua = i(vsense_n) * 1e6",
        "print ictl_p_ua ictl_n_ua",
        f"noise v(ictl_p, ictl_n) vdiff {GM_SWEEP} 1",
        "print inoise_total onoise_total " + " ".join(f"onoise_total_{name}" for name in DEGENERATION),
        "setplot noise1",
        "wrdata gm_noise.txt inoise_spectrum onoise_spectrum " + " ".join(f"onoise_{name}" for name in DEGENERATION),
        "rusage everything",
        ".endc",
        ".end", ""])


def gm_result(text, table):
    """Input-referred noise in the band, the degeneration resistor's share and the ring currents."""
    names = ["ictl_p_ua", "ictl_n_ua", "inoise_total", "onoise_total"] + [f"onoise_total_{name}" for name in DEGENERATION]
    values = printed(text, names)
    frequency = table["frequency"]
    agree(integrate(frequency, table["inoise_spectrum"], frequency[0], frequency[-1]), values["inoise_total"],
          "input noise")
    resistor = np.sqrt(sum(table[f"onoise_{name}"] ** 2 for name in DEGENERATION))
    agree(integrate(frequency, resistor, frequency[0], frequency[-1]),
          math.sqrt(sum(values[f"onoise_total_{name}"] ** 2 for name in DEGENERATION)), "degeneration noise")

    # the resistor's output density over the gain at each frequency refers it to the input
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    degeneration = integrate(frequency, resistor / gain, *BAND)
    if degeneration <= 0:
        raise WaveError("the degeneration resistor makes no noise")
    currents = values["ictl_p_ua"], values["ictl_n_ua"]
    if min(currents) <= 0:
        raise WaveError(f"the transconductor delivers {currents[0]:.3g} and {currents[1]:.3g} uA, not a positive current")
    return {
        "input_noise_uv": integrate(frequency, table["inoise_spectrum"], *BAND) * 1e6,
        "degeneration_noise_uv": degeneration * 1e6,
        "degeneration_referred": "input",
        "ictl_p_ua": currents[0],
        "ictl_n_ua": currents[1],
        "ictl_ua": (currents[0] + currents[1]) / 2,
        "estimate": ESTIMATE,
    }


def transconductor(header, netlist, folder, vdd):
    """Input-referred noise of catro_gm from 200 ohm sources at 0 V, loaded by the rings' bias diodes."""
    no_klu(header)
    simulate(folder, "gm_noise", gm_deck(header, netlist, vdd))
    text = sparse_log(folder, "gm_noise")
    table = read_spectrum(os.path.join(folder, "gm_noise.txt"),
                          ["inoise_spectrum", "onoise_spectrum"] + [f"onoise_{name}" for name in DEGENERATION])
    return gm_result(text, table)


def stage_lines(path=RING_CELL):
    """Device lines of the bias branch, stage 0 and its loads, from the ring's schematic."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise WaveError(f"cannot read the ring schematic {path}")
    match = re.search(r"^\.subckt\s+catro_ring\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise WaveError(f"{path} holds no catro_ring subcircuit")
    body = re.sub(r"\n\+", " ", match.group(0))
    devices = {}
    for line in body.splitlines():
        line = line.split("$")[0].strip()
        if line and line.split()[0].upper() in STAGE_DEVICES:
            devices[line.split()[0].upper()] = line
    missing = [name for name in STAGE_DEVICES if name not in devices]
    if missing:
        raise WaveError(f"the ring schematic has no {', '.join(missing)}")

    # stage 0 takes its input from its own output to sit at its trip point, so its own gates load n0 as well
    lines = []
    for name in STAGE_DEVICES:
        fields = devices[name].split()
        fields[1:5] = ["N0" if node.upper() == "N14" else node for node in fields[1:5]]
        lines.append(" ".join(fields))
    return lines


def wire_capacitance(netlist, node="n0"):
    """Extracted capacitance on one node of catro_ring in the netlist, every capacitor taken to ground."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError:
        raise WaveError(f"cannot read the netlist {netlist}")
    match = re.search(r"^\.subckt\s+catro_ring\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise WaveError(f"{netlist} holds no catro_ring subcircuit")
    total = 0.0
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        ends = [field.lower() for field in fields[1:3]]
        if ends.count(node) != 1:
            continue
        try:
            value = spice_number(fields[3])
        except ValueError:
            raise WaveError(f"unparsed capacitor on {node}: '{line.strip()[:60]}'")
        if value < 0 or not math.isfinite(value):
            raise WaveError(f"capacitor on {node} of {fields[3]}")
        total += value
    return total


def stage_names():
    """Summary vectors of the bias devices, as ngspice names the kit's fet inside each instance."""
    names = []
    for line in stage_lines():
        fields = line.split()
        if fields[0].upper() in BIAS_DEVICES:
            names.append(f"onoise_total.m.{fields[0].lower()}.m{fields[5].lower()}")
    return names


def stage_deck(header, netlist, vdd, ictl_ua, wire_f):
    return "\n".join([
        "* catro ring stage at its trip point",
        f".include {header}",
        f".include {netlist}",
        ".options sparse",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"ibias vdd ictl {ictl_ua:.6g}u",
        "",
        *stage_lines(),
        "",
        "* the next node and the tap buffer output held at mid-supply, so their gates load n0 without a Miller gain",
        f"vhold_n1 n1 0 {vdd / 2:.4g}",
        f"vhold_b0 b0 0 {vdd / 2:.4g}",
        f"cwire n0 0 {wire_f:.6g}",
        "iprobe 0 n0 dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let trip_v = v(n0)",
        "print trip_v",
        f"ac {STAGE_SWEEP}",
        "let z_ohm = mag(v(n0))",
        "wrdata stage_ac.txt z_ohm",
        f"noise v(n0) iprobe {STAGE_SWEEP} 1",
        "print onoise_total " + " ".join(stage_names()),
        "setplot noise1",
        "wrdata stage_noise.txt onoise_spectrum",
        "rusage everything",
        ".endc",
        ".end", ""])


def stage_result(text, noise_table, ac_table, ictl_ua, wire_f):
    bias_names = stage_names()
    values = printed(text, ["trip_v", "onoise_total"] + bias_names)
    frequency = noise_table["frequency"]
    agree(integrate(frequency, noise_table["onoise_spectrum"], frequency[0], frequency[-1]),
          values["onoise_total"], "stage noise")
    noise = integrate(frequency, noise_table["onoise_spectrum"], *STAGE_BAND)
    resistance, corner = pole(ac_table["frequency"], ac_table["z_ohm"])
    capacitance = 1 / (2 * math.pi * corner * resistance)
    ratio = pole_ratio(ac_table["frequency"], ac_table["z_ohm"], resistance, corner)
    slew, transition, period = jitter(noise, capacitance, ictl_ua * 1e-6)
    if wire_f > 0:
        wiring = f"the schematic stage carries the extracted wire of n0, {wire_f * 1e15:.2f} fF to ground"
    else:
        wiring = "the netlist's ring has no extracted capacitance on n0, so the stage has no wire load"
    return {
        "stage_noise_uv": noise * 1e6,
        "bias_noise_uv": math.sqrt(sum(values[name] ** 2 for name in bias_names)) * 1e6,
        "trip_v": values["trip_v"],
        "r0_kohm": resistance / 1e3,
        "f3_ghz": corner / 1e9,
        "node_cap_ff": capacitance * 1e15,
        "pole_ratio": ratio,
        "wire_cap_ff": wire_f * 1e15,
        "slew_v_per_ns": slew / 1e9,
        "jitter_fs": transition * 1e15,
        "period_jitter_fs": period * 1e15,
        "wiring": wiring,
        "estimate": ESTIMATE,
    }


def ring_stage(header, netlist, folder, vdd, ictl_ua):
    """Per-transition and period jitter of the ring from one schematic stage at its trip point."""
    if not ictl_ua > 0:
        raise WaveError(f"the stage needs a positive starving current, not {ictl_ua} uA")
    no_klu(header)
    wire = wire_capacitance(netlist)
    simulate(folder, "stage_noise", stage_deck(header, netlist, vdd, ictl_ua, wire))
    text = sparse_log(folder, "stage_noise")
    noise_table = read_spectrum(os.path.join(folder, "stage_noise.txt"), ["onoise_spectrum"])
    ac_table = read_spectrum(os.path.join(folder, "stage_ac.txt"), ["z_ohm"])
    return stage_result(text, noise_table, ac_table, ictl_ua, wire)
