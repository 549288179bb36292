"""Behavioural model of durabandgap, fitted to block simulations at one corner."""

import argparse
import logging
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import brentq, least_squares

from durabandgap.measure import MeasureError, emit, read

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "model"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 42 + KELVIN
TNOM = 27 + KELVIN
REFERENCE_CURRENT = 32e-9

# dbg_core as designed; R0A, R0B and ROUT_TAIL come from the netlist
N1 = 32
Q2_RATIO = 8
LEAK_DUMMIES = 36
R1_UNITS = 7
UNIT_LENGTH = 200
ROUT_UNITS = 5
INJECTION = 3
MIRROR_A = 80 / 40
MIRROR_B = 50 / 40

# kit mismatch: Pelgrom A_VT in V um, rppd sheet sigma times sqrt(um2), npn IS sigma per instance
AVT_NMOS = 3.9e-3
AVT_PMOS = 2.2e-3
RPPD_SIGMA = 0.015
NPN_IS_SIGMA = 0.10

# gate areas in um2 as drawn
AREAS = {"input_pair": 20 * 40, "amplifier_load": 5 * 20, "unit": 40 * 7, "injection": 40 * 2.33,
         "copy_a": 80 * 7, "copy_b": 50 * 7, "sink": 32 * 40}


class ModelError(MeasureError):
    pass


def thermal_voltage(temperature):
    return BOLTZMANN * temperature / CHARGE


# junction

def junction_voltage(current, temperature, p):
    """Vbe of one npn13G2 instance. For I = I0 (T/T0)^x the last term is x VT ln(T/T0)."""
    vt = thermal_voltage(temperature)
    bracket = (p["eg"] - (p["eg"] - p["vbe0"]) * temperature / T0 - p["eta"] * vt * np.log(temperature / T0)
               + p["nf"] * vt * np.log(current / REFERENCE_CURRENT))
    return (1 + p["tnf"] * (temperature - TNOM)) * bracket


def junction_current(voltage, temperature, p):
    vt = thermal_voltage(temperature)
    bracket = voltage / (1 + p["tnf"] * (temperature - TNOM))
    rest = p["eg"] - (p["eg"] - p["vbe0"]) * temperature / T0 - p["eta"] * vt * np.log(temperature / T0)
    return REFERENCE_CURRENT * np.exp((bracket - rest) / (p["nf"] * vt))


def leak(temperature, p):
    """Collector-substrate leak, Arrhenius about T0, above the simulator's gmin floor."""
    return p["floor"] + p["leak0"] * (temperature / T0) ** 3 * np.exp(
        -p["leak_ea"] / (BOLTZMANN / CHARGE) * (1 / temperature - 1 / T0))


def fit_junction(temperature, currents, voltages, substrate):
    """EG, Vbe0, eta, NF and TNF from Vbe at several currents; the substrate leak is taken off first."""
    good = currents - substrate
    if np.any(good <= 0):
        raise ModelError("junction bench: the substrate leak exceeds a forced current")
    grid = np.broadcast_to(temperature, voltages.shape)

    def error(x):
        p = dict(zip(("eg", "vbe0", "eta", "nf", "tnf"), x))
        return (junction_voltage(good, grid, p) - voltages).ravel()

    fit = least_squares(error, [1.1, 0.6, 2.3, 1.0, 0.0])
    p = dict(zip(("eg", "vbe0", "eta", "nf", "tnf"), fit.x))
    p["residual_uv"] = np.max(np.abs(fit.fun)) * 1e6
    if not fit.success or p["residual_uv"] > 50:
        raise ModelError(f"junction fit: residual {p['residual_uv']:.1f} uV, expected below 50 uV")
    return p


def fit_leak(temperature, current, name):
    """Leak against temperature: the floor from the cold end, the activation from 80 C up."""
    floor = current[np.argmin(temperature)]
    hot = temperature >= 80 + KELVIN
    above = current[hot] - floor
    if floor < 0 or hot.sum() < 3 or np.any(above <= 0):
        raise ModelError(f"{name}: leak not positive, or not above its cold value when hot")
    columns = np.column_stack([np.ones(hot.sum()), -(1 / temperature[hot] - 1 / T0) / (BOLTZMANN / CHARGE)])
    target = np.log(above) - 3 * np.log(temperature[hot] / T0)
    (log_leak0, activation), *_ = np.linalg.lstsq(columns, target, rcond=None)
    p = {"floor": floor, "leak0": np.exp(log_leak0), "leak_ea": activation}
    spread = np.max(np.abs(leak(temperature[hot], p) / current[hot] - 1))
    if not 0.3 < activation < 2 or spread > 0.1:
        raise ModelError(f"{name}: leak fit gives {activation:.2f} eV with {spread * 100:.0f} % error")
    return p


# resistor

def resistance(temperature, p):
    delta = temperature - TNOM
    return p["r"] * (1 + p["tc1"] * delta + p["tc2"] * delta ** 2)


def fit_resistor(temperature, values, name):
    delta = temperature - TNOM
    tc2, tc1, r = np.polyfit(delta, values, 2)
    p = {"r": r, "tc1": tc1 / r, "tc2": tc2 / r}
    spread = np.max(np.abs(resistance(temperature, p) / values - 1))
    if r <= 0 or spread > 1e-4:
        raise ModelError(f"{name}: R(T) fit error {spread * 1e6:.0f} ppm")
    return p


# the core

def solve_core(temperature, part, core):
    """Branch current I and node voltage V1 of one Banba core.

    Branch 1:  m I + I_inj1 = V1/R1 + N1 (j(V1) + leak) + dummies
    Branch 2:  I = V2/R1 + (V2 - Vq2)/R0,  V2 = V1 + Vos
    Q2 node:   (V2 - Vq2)/R0 + I_inj2 = 8 N1 (j(Vq2) + leak)
    """
    p, r1_one, r1_two, r0 = part["junction"], core["r1_one"], core["r1_two"], core["r0"]
    q1_leak = leak(temperature, part["leak"])
    dummy_leak = LEAK_DUMMIES * leak(temperature, part["dummy"])
    q2_count = Q2_RATIO * core["n1"]

    def branch_two(v1):
        v2 = v1 + core["offset"]
        node = lambda vq2: ((v2 - vq2) / r0 + core["injection_two"]
                            - q2_count * (core["q2_scale"] * junction_current(vq2, temperature, p) + q1_leak))
        vq2 = brentq(node, 0.0, v2 + 1.0, xtol=1e-13)
        return v2, vq2, v2 / r1_two + (v2 - vq2) / r0

    def node_one(v1):
        current = branch_two(v1)[2]
        load = v1 / r1_one + core["n1"] * (core["q1_scale"] * junction_current(v1, temperature, p) + q1_leak) + dummy_leak
        return core["unit_ratio"] * current + core["injection_one"] - load

    # the running point is the highest fall of node_one through zero; the low-current state sits below
    grid = np.arange(0.2, 1.0, 0.02)
    values = [node_one(v) for v in grid]
    falls = [k for k in range(len(grid) - 1) if values[k] > 0 >= values[k + 1]]
    if not falls:
        raise ModelError(f"no running point of the core at {temperature - KELVIN:.1f} C")
    v1 = brentq(node_one, grid[falls[-1]], grid[falls[-1] + 1], xtol=1e-13)
    v2, vq2, current = branch_two(v1)
    return {"current": current, "v1": v1, "v2": v2, "vq2": vq2, "v": r1_two * current}


def polynomial(coefficients, temperature):
    return np.polyval(coefficients, temperature - TNOM)


def predict(temperature, part, errors=None):
    """VREF(T) = R_out (a I_A - b I_B), each core solved from its fitted parts."""
    errors = errors or {}
    r_unit = resistance(temperature, part["unit"])
    r_out = ROUT_UNITS * r_unit + resistance(temperature, part["tail"])
    mirror = {name: polynomial(part["mirror"][name], temperature) for name in part["mirror"]}

    def core(side, injection_one=0.0, injection_two=0.0):
        return {"r1_one": R1_UNITS * r_unit * (1 + errors.get(f"r1{side}1", 0)),
                "r1_two": R1_UNITS * r_unit * (1 + errors.get(f"r1{side}2", 0)),
                "r0": resistance(temperature, part[f"r0{side}"]) * (1 + errors.get(f"r0{side}", 0)),
                "offset": mirror[f"offset_{side}"] + errors.get(f"offset_{side}", 0),
                "unit_ratio": mirror[f"unit_ratio_{side}"] * (1 + errors.get(f"unit_{side}1", 0)) / (1 + errors.get(f"unit_{side}2", 0)),
                "injection_one": injection_one, "injection_two": injection_two, "n1": N1,
                "q1_scale": 1 + errors.get(f"q1{side}", 0), "q2_scale": 1 + errors.get(f"q2{side}", 0)}

    core_a = solve_core(temperature, part, core("a"))
    unit_a = 1 + errors.get("unit_a2", 0)
    injection = INJECTION * core_a["current"] / unit_a
    core_b = solve_core(temperature, part, core(
        "b", injection * (1 + mirror["injection_one_error"]) * (1 + errors.get("injection_1", 0)),
        injection * (1 + mirror["injection_two_error"]) * (1 + errors.get("injection_2", 0))))
    a = MIRROR_A * (1 + mirror["a_error"]) * (1 + errors.get("copy_a", 0)) / unit_a
    b = (MIRROR_B * (1 + mirror["b_error"]) * (1 + errors.get("copy_b", 0)) / (1 + errors.get("unit_b2", 0))
         * (1 + errors.get("sink_2", 0)) / (1 + errors.get("sink_1", 0)))
    r_out = r_out * (1 + errors.get("r_out", 0))
    vref = r_out * (a * core_a["current"] - b * core_b["current"])
    return {"vref": vref, "a": core_a, "b": core_b, "r_out": r_out, "injection": injection}


def sweep(temperatures, part, errors=None):
    return [predict(temperature, part, errors) for temperature in temperatures]


IDEAL_MIRROR = {"offset_a": [0.0], "offset_b": [0.0], "unit_ratio_a": [1.0], "unit_ratio_b": [1.0],
                "injection_one_error": [0.0], "injection_two_error": [0.0], "a_error": [0.0], "b_error": [0.0]}


# block simulations

SPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                         r"unable to open|undefined parameter|unable to find definition", re.I | re.M)
TEMPERATURES = np.arange(-40, 126, 5) + KELVIN


def write_deck(name, folder, values):
    text = Template((DECKS / name).read_text()).safe_substitute(values)
    if "${" in text:
        raise ModelError(f"{name}: a value was not filled in ({re.search(r'[$][{][^}]*[}]', text)[0]})")
    deck = folder / name
    deck.write_text(text)
    return deck


def start(name, folder, values):
    deck = write_deck(name, folder, values)
    log = open(deck.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT), deck


def finish(job):
    process, deck = job
    code = process.wait()
    text = deck.with_suffix(".log").read_text(errors="replace")
    found = SPICE_ERROR.search(text)
    if code or found:
        reason = found[0].strip() if found else f"exit code {code}"
        raise ModelError(f"ngspice failed on {deck} ({reason}); see {deck.with_suffix('.log')}")
    return text


def simulate(name, folder, values):
    return finish(start(name, folder, values))


def echoed(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", text)
    if not found:
        raise ModelError(f"no value {name} in the log")
    value = float(found[-1])
    if not np.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def both_sweeps(folder, stem, names, drop_first=False):
    """Join the two sweeps of a bench, in rising temperature, in kelvin."""
    pieces = [read(folder / f"{stem}_{side}.raw", *names) for side in ("cold", "hot")]
    if drop_first:
        pieces = [(sweep[1:], [wave[1:] for wave in waves]) for sweep, waves in pieces]
    temperature = np.concatenate([sweep for sweep, _ in pieces])
    order = np.argsort(temperature, kind="stable")
    temperature, keep = np.unique(temperature[order], return_index=True)
    return temperature + KELVIN, [np.concatenate([piece[k] for _, piece in pieces])[order][keep] for k in range(len(names))]


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", word.strip().lower())
    if not found:
        raise ModelError(f"not a number: {word}")
    return float(found[1]) * SPICE_SCALE.get(found[2], 1)


def resistor_lengths(netlist):
    """R0A, R0B and ROUT_TAIL lengths in um from the series chains of rppd pieces between their
    nets in dbg_core of the netlist (a drawn core may split them into segments)."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+dbg_core\b(.*?)^\.ends", text)
    if not body:
        raise ModelError(f"{netlist}: no subcircuit dbg_core")
    pieces = []
    for line in re.sub(r"\n\+", " ", body[1]).splitlines():
        words = line.lower().split()
        if len(words) > 3 and "rppd" in words and words[1] != words[2]:
            length = spice_number(re.search(r"\bl\s*=\s*(\S+)", line, re.I)[1]) * 1e6
            pieces.append((words[1], words[2], length))
    degree = {}
    for one, other, _ in pieces:
        degree[one] = degree.get(one, 0) + 1
        degree[other] = degree.get(other, 0) + 1

    # walk from the first net through nets that join exactly two pieces
    lengths = {}
    for name, (first, last) in (("r0a", ("a2", "qa2")), ("r0b", ("b2", "qb2")), ("r_out", ("vref", "vss"))):
        chains = []
        for piece in [piece for piece in pieces if first in piece[:2]]:
            net, total, used = first, 0.0, set()
            while True:
                used.add(piece)
                total += piece[2]
                net = piece[1] if piece[0] == net else piece[0]
                if net == last:
                    chains.append(total)
                    break
                onward = [p for p in pieces if net in p[:2] and p not in used]
                if degree[net] != 2 or net == first or len(onward) != 1:
                    break
                piece = onward[0]
        if len(chains) != 1:
            raise ModelError(f"{netlist}: {len(chains)} rppd chains between {first} and {last}, expected one")
        lengths[name] = chains[0]

    # R_out's tail is what its chain holds beyond the whole units; the extraction names no net
    # inside R_out
    lengths["tail"] = lengths.pop("r_out") - ROUT_UNITS * UNIT_LENGTH
    if lengths["tail"] <= 0:
        raise ModelError(f"{netlist}: R_out from vref to vss is {lengths['tail'] + ROUT_UNITS * UNIT_LENGTH:g} um, "
                         f"not {ROUT_UNITS} units and a tail")
    return lengths


def table(temperatures, values):
    return ", ".join(f"{t - KELVIN:g}, {v:.9g}" for t, v in zip(temperatures, values))


def read_junction(path):
    """Junction, leak and leak-dummy fits from the junction bench's raw file."""
    deck = (DECKS / "junction.cir").read_text()
    currents = np.array([spice_number(word) for word in re.findall(r"(?m)^ijunction\d+ 0 c\d+ (\S+)", deck)])
    names = [f"v(c{k})" for k in range(1, currents.size + 1)] + [f"i(vsubstrate{k})" for k in range(1, currents.size + 1)]
    sweep_c, vectors = read(path, *names, "i(vdummy)")
    temperature = sweep_c + KELVIN
    voltages, substrate = np.array(vectors[:currents.size]), np.array(vectors[currents.size:2 * currents.size])
    return {"junction": fit_junction(temperature, currents[:, None], voltages, substrate),
            "leak": fit_leak(temperature, substrate.mean(axis=0), "collector-substrate leak"),
            "dummy": fit_leak(temperature, -vectors[-1], "leak dummy")}


def read_resistors(path):
    """R(T) of each rppd piece from the resistor bench's raw file, at its 3 uA."""
    sweep_c, vectors = read(path, "v(unit)", "v(r0a)", "v(r0b)", "v(tail)")
    return {name: fit_resistor(sweep_c + KELVIN, volts / 3e-6, name) for name, volts in zip(("unit", "r0a", "r0b", "tail"), vectors)}


def at_room_temperature(header):
    found = re.findall(r"(?mi)^\.temp\s+(\S+)", Path(header).read_text())
    return bool(found) and abs(float(found[-1]) - 27) < 0.01


def characterise(folder, header, netlist, reference=True):
    """Run the block benches at the corner of the header, fit every part, and solve the model twice."""
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    values = {"header": header, "netlist": netlist, "root": ROOT}
    lengths = resistor_lengths(netlist)
    jobs = {}
    if reference:
        jobs["reference"] = start("reference.cir", folder, values)
        # the whole-circuit offset steps serve the mismatch figure, which stands at 27 C only
        if at_room_temperature(header):
            jobs["sensitivity"] = start("sensitivity.cir", folder, values)
    jobs["junction"] = start("junction.cir", folder, values)
    jobs["resistor"] = start("resistor.cir", folder, values | {f"{name}_length": length for name, length in lengths.items()})
    part = {"lengths": lengths}

    finish(jobs["junction"])
    part |= read_junction(folder / "junction.raw")
    finish(jobs["resistor"])
    part |= read_resistors(folder / "resistor.raw")

    # first solution with the ideal mirror, then the mirror and amplifiers at its operating point
    part["mirror"] = dict(IDEAL_MIRROR)
    first = sweep(TEMPERATURES, part)
    get = lambda core, key: np.array([point[core][key] for point in first])
    loads = {"a1_table": table(TEMPERATURES, get("a", "v1")),
             "a2_table": table(TEMPERATURES, get("a", "current") / get("a", "v2")),
             "b1_table": table(TEMPERATURES, get("b", "v1")),
             "b2_table": table(TEMPERATURES, get("b", "current") / get("b", "v2")),
             "qb2_table": table(TEMPERATURES, get("b", "vq2")),
             "vref_table": table(TEMPERATURES, [point["vref"] for point in first])}
    text = simulate("loops.cir", folder, values | loads)
    names = ["v(a1)", "v(a2)", "v(b1)", "v(b2)", "i(vmeter_a1)", "i(vmeter_a2)", "i(vmeter_b1)", "i(vmeter_b2)",
             "i(vmeter_i1)", "i(vmeter_i2)", "i(vmeter_o)", "i(vmeter_s)"]
    temperature, v = both_sweeps(folder, "loops", names, drop_first=True)
    v = dict(zip(names, v))
    unit_a, unit_b = v["i(vmeter_a2)"], v["i(vmeter_b2)"]
    sink = -v["i(vmeter_s)"]
    if np.any(unit_a <= 0) or np.any(unit_b <= 0) or np.any(v["i(vmeter_o)"] <= 0) or np.any(sink <= 0):
        raise ModelError("loops bench: a mirror current has the wrong sign")
    measured = {"offset_a": v["v(a2)"] - v["v(a1)"], "offset_b": v["v(b2)"] - v["v(b1)"],
                "unit_ratio_a": v["i(vmeter_a1)"] / unit_a, "unit_ratio_b": v["i(vmeter_b1)"] / unit_b,
                "injection_one_error": v["i(vmeter_i1)"] / (INJECTION * unit_a) - 1,
                "injection_two_error": v["i(vmeter_i2)"] / (INJECTION * unit_a) - 1,
                "a_error": v["i(vmeter_o)"] / (MIRROR_A * unit_a) - 1,
                "b_error": sink / (MIRROR_B * unit_b) - 1}
    part["mirror"] = {name: np.polyfit(temperature - TNOM, values_, 4) for name, values_ in measured.items()}
    part["mirror_data"] = (temperature, measured)
    part["small_signal"] = {name: echoed(text, name) for name in (
        "gm_unit_a", "gm_unit_b", "gm_injection", "gm_copy_a", "gm_copy_b", "gm_sink",
        "gm_input_a", "gm_load_a", "gm_input_b", "gm_load_b", "noise_input_a", "noise_input_b")}
    return part, jobs


# mismatch and noise

def device_sigmas(part):
    """Relative sigma of each model error from the kit's Pelgrom figures at the devices' own gm/I."""
    small = part["small_signal"]
    pair = lambda side: np.hypot(AVT_NMOS / np.sqrt(AREAS["input_pair"]),
                                 AVT_PMOS / np.sqrt(AREAS["amplifier_load"]) * small[f"gm_load_{side}"] / small[f"gm_input_{side}"]) * np.sqrt(2)
    unit = lambda side: small[f"gm_unit_{side}"] * AVT_PMOS / np.sqrt(AREAS["unit"])
    rppd = lambda area: RPPD_SIGMA / np.sqrt(area)
    lengths = part["lengths"]
    return {
        "offset_a": pair("a"), "offset_b": pair("b"),
        "unit_a1": unit("a"), "unit_a2": unit("a"), "unit_b1": unit("b"), "unit_b2": unit("b"),
        "injection_1": small["gm_injection"] * AVT_PMOS / np.sqrt(AREAS["injection"]),
        "injection_2": small["gm_injection"] * AVT_PMOS / np.sqrt(AREAS["injection"]),
        "copy_a": small["gm_copy_a"] * AVT_PMOS / np.sqrt(AREAS["copy_a"]),
        "copy_b": small["gm_copy_b"] * AVT_PMOS / np.sqrt(AREAS["copy_b"]),
        "sink_1": small["gm_sink"] * AVT_NMOS / np.sqrt(AREAS["sink"]),
        "sink_2": small["gm_sink"] * AVT_NMOS / np.sqrt(AREAS["sink"]),
        "q1a": NPN_IS_SIGMA / np.sqrt(N1), "q2a": NPN_IS_SIGMA / np.sqrt(Q2_RATIO * N1),
        "q1b": NPN_IS_SIGMA / np.sqrt(N1), "q2b": NPN_IS_SIGMA / np.sqrt(Q2_RATIO * N1),
        "r1a1": rppd(R1_UNITS * UNIT_LENGTH), "r1a2": rppd(R1_UNITS * UNIT_LENGTH),
        "r1b1": rppd(R1_UNITS * UNIT_LENGTH), "r1b2": rppd(R1_UNITS * UNIT_LENGTH),
        "r0a": rppd(lengths["r0a"]), "r0b": rppd(lengths["r0b"]),
        "r_out": rppd(ROUT_UNITS * UNIT_LENGTH + lengths["tail"]),
    }


GROUPS = {"junction": ("q1a", "q2a", "q1b", "q2b"), "amplifier": ("offset_a", "offset_b"),
          "pmos": ("unit_a1", "unit_a2", "unit_b1", "unit_b2", "injection_1", "injection_2", "copy_a", "copy_b"),
          "nmos_sink": ("sink_1", "sink_2"), "resistor": ("r1a1", "r1a2", "r1b1", "r1b2", "r0a", "r0b", "r_out")}
ROOM = 27 + KELVIN


def sensitivities(part, temperature=ROOM):
    """dVREF per unit of each error, by a small step in the model. Offsets are in volts, the rest relative."""
    nominal = predict(temperature, part)["vref"]
    result = {}
    for name, sigma in device_sigmas(part).items():
        step = 0.1 * sigma
        result[name] = (predict(temperature, part, {name: step})["vref"] - nominal) / step
    return nominal, result


def mismatch_spread(part):
    nominal, gains = sensitivities(part)
    sigmas = device_sigmas(part)
    share = {group: np.sqrt(sum((gains[name] * sigmas[name]) ** 2 for name in names)) / nominal * 100
             for group, names in GROUPS.items()}
    total = np.sqrt(sum(value ** 2 for value in share.values()))
    return total, share, gains


def monte_carlo(part, samples, seed):
    generator = np.random.default_rng(seed)
    sigmas = device_sigmas(part)
    values = []
    for _ in range(samples):
        errors = {name: generator.normal(0, sigma) for name, sigma in sigmas.items()}
        values.append(predict(ROOM, part, errors)["vref"])
    return np.array(values)


# standalone corners

def box_ppm(temperature, vref):
    return np.ptp(vref) / abs(np.mean(vref)) / np.ptp(temperature) * 1e6


def corner_setup(folder, corner):
    """Header, cells and ngspice start-up file for one corner of bench/design/design.toml, schematic cells."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    sections = {"MOSlv": f"mos_{corner['process']}", "MOShv": f"mos_{corner['process']}",
                "RES": f"res_{corner.get('res', 'typ')}", "CAP": f"cap_{corner.get('cap', 'typ')}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}",
                "DIO": f"dio_{corner['process'] if corner['process'] in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {kit}/models/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    cells = []
    for cell in ("dbg_core", "dbg_amp", "dbg_startup", "dbg_bias"):
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.exists():
            raise ModelError(f"{path} is missing: run make netlist")
        cells.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    init = [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "\n".join(init) + "\n")
    os.environ.update(SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    return folder / "header.spice", folder / "cells.spice"


def design_corners():
    import tomllib
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / "bench" / "design" / "design.toml").read_text())["corner"]}


# command line

def bench(args):
    folder = Path(args.folder)
    part, jobs = characterise(folder, args.header, args.netlist)
    finish(jobs["reference"])
    temperature, (vref_circuit,) = both_sweeps(folder, "reference", ["v(vref)"])
    vref_model = np.array([point["vref"] for point in sweep(temperature, part)])
    gap = np.abs(vref_model - vref_circuit)
    worst = np.argmax(gap)

    sigma, share, gains = mismatch_spread(part)
    circuit = {}
    if "sensitivity" in jobs:
        finish(jobs["sensitivity"])
        for side in "ab":
            offset, (vref,) = read(folder / f"sensitivity_{side}.raw", "v(vref)")
            # the deck's source adds to the positive input, so it acts as minus the model's V2 - V1
            circuit[f"offset_gain_{side}_circuit"] = -np.polyfit(offset, vref, 1)[0] * 1e-3
    small = part["small_signal"]
    noise = np.hypot(gains["offset_a"] * small["noise_input_a"], gains["offset_b"] * small["noise_input_b"]) * 1e6

    p = part["junction"]
    print("model: VREF(T) from fitted junction, rppd, amplifier offset and mirror parts; noise is an estimate")
    return {
        "vref_err_mv": gap[worst] * 1e3,
        "vref_err_at_c": temperature[worst] - KELVIN,
        "vref_model_27c_mv": predict(ROOM, part)["vref"] * 1e3,
        "vref_circuit_27c_mv": np.interp(ROOM, temperature, vref_circuit) * 1e3,
        "tc_model_ppm": box_ppm(temperature, vref_model),
        "tc_circuit_ppm": box_ppm(temperature, vref_circuit),
        "eg_v": p["eg"], "eta": p["eta"], "nf": p["nf"], "tnf_per_k": p["tnf"], "vbe_fit_residual_uv": p["residual_uv"],
        "rppd_tc1_ppm": part["unit"]["tc1"] * 1e6, "rppd_tc2_ppm": part["unit"]["tc2"] * 1e6,
        "offset_a_27c_uv": polynomial(part["mirror"]["offset_a"], ROOM) * 1e6,
        "offset_b_27c_uv": polynomial(part["mirror"]["offset_b"], ROOM) * 1e6,
        "b_error_27c_pct": polynomial(part["mirror"]["b_error"], ROOM) * 100,
        "injection_error_27c_pct": polynomial(part["mirror"]["injection_one_error"], ROOM) * 100,
        "offset_gain_a_model": gains["offset_a"] * 1e-3, "offset_gain_b_model": gains["offset_b"] * 1e-3, **circuit,
        "sigma_pct": sigma, **{f"sigma_{group}_pct": value for group, value in share.items()},
        "noise_uvrms": noise,
    }


def summary(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def grid(args):
    corner = design_corners()[args.corner]
    header, netlist = corner_setup(Path(args.out) / f"grid_{args.corner}", corner)
    part, _ = characterise(header.parent, header, netlist, reference=False)
    temperature = np.arange(-40, 126, 1.0) + KELVIN
    vref = np.array([point["vref"] for point in sweep(temperature, part)])
    lines = [f"model VREF(T) at {args.corner} ({corner['process']}, {corner['vdd']} V), 1 K steps, schematic cells",
             f"box TC {box_ppm(temperature, vref):.2f} ppm/C",
             f"VREF at 27 C {np.interp(ROOM, temperature, vref) * 1e3:.3f} mV",
             f"lowest {vref.min() * 1e3:.3f} mV at {temperature[vref.argmin()] - KELVIN:.0f} C, "
             f"highest {vref.max() * 1e3:.3f} mV at {temperature[vref.argmax()] - KELVIN:.0f} C", "",
             "temperature_c vref_mv"]
    lines += [f"{t - KELVIN:.0f} {v * 1e3:.4f}" for t, v in zip(temperature, vref)]
    summary(Path(args.out) / f"grid_{args.corner}.txt", lines)


def mismatch(args):
    corner = design_corners()["typ"]
    header, netlist = corner_setup(Path(args.out) / "mc_typ", corner)
    part, _ = characterise(header.parent, header, netlist, reference=False)
    values = monte_carlo(part, args.samples, args.seed)
    linear, share, _ = mismatch_spread(part)
    lines = [f"model mismatch at typ, 27 C, {args.samples} samples, seed {args.seed}, schematic cells",
             f"mean {values.mean() * 1e3:.3f} mV, sigma {values.std(ddof=1) * 1e3:.3f} mV, "
             f"sigma/mean {values.std(ddof=1) / values.mean() * 100:.3f} %",
             f"least {values.min() * 1e3:.2f} mV, greatest {values.max() * 1e3:.2f} mV",
             f"linear estimate {linear:.3f} %, by group: " + ", ".join(f"{group} {value:.3f} %" for group, value in share.items())]
    summary(Path(args.out) / "mc.txt", lines)


def crossings(args):
    temperature = TEMPERATURES
    lines = ["model VREF(T) at every corner of bench/design/design.toml, schematic cells, each corner's supply",
             "corner process vdd hbt res box_tc_ppm vref_27c_mv vref_min_mv vref_max_mv"]
    failed = []
    for name, corner in design_corners().items():
        try:
            header, netlist = corner_setup(Path(args.out) / f"corner_{name}", corner)
            part, _ = characterise(header.parent, header, netlist, reference=False)
        except MeasureError as error:
            failed.append(f"{name}: {error}")
            lines.append(f"{name} failed")
            continue
        vref = np.array([point["vref"] for point in sweep(temperature, part)])
        lines.append(f"{name} {corner['process']} {corner['vdd']} {corner.get('hbt', 'typ')} {corner.get('res', 'typ')} "
                     f"{box_ppm(temperature, vref):.2f} {np.interp(ROOM, temperature, vref) * 1e3:.3f} "
                     f"{vref.min() * 1e3:.3f} {vref.max() * 1e3:.3f}")
    summary(Path(args.out) / "crossings.txt", lines + failed)
    if failed:
        raise ModelError(f"{len(failed)} corners failed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m durabandgap.model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="block simulations at one corner, fit, predict and compare")
    command.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    command.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    command.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    command.set_defaults(run=bench)
    command = commands.add_parser("grid", help="VREF(T) in 1 K steps at one corner")
    command.add_argument("--corner", default="typ")
    command.add_argument("--out", default="build/model")
    command.set_defaults(run=grid)
    command = commands.add_parser("mc", help="mismatch samples of the model at typ")
    command.add_argument("--samples", type=int, default=1000)
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--out", default="build/model")
    command.set_defaults(run=mismatch)
    command = commands.add_parser("crossings", help="VREF(T) at every corner crossing")
    command.add_argument("--out", default="build/model")
    command.set_defaults(run=crossings)
    args = parser.parse_args(argv)
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    if args.command == "bench" and not all((args.header, args.netlist, args.folder)):
        parser.error("bench needs --header, --netlist and --folder, or SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    try:
        figures = args.run(args)
        if figures is not None:
            if not all(np.isfinite(value) for value in figures.values()):
                raise ModelError("a figure came out not finite")
            emit(figures)
    except (MeasureError, ValueError, RuntimeError) as error:
        print(f"durabandgap.model: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
