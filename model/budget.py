#!/usr/bin/env python3
"""Phase-noise and jitter budget of the locked loop, an estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate from simulated sensitivities and device noise, never a measured random jitter. The VCO's impulse
sensitivity function comes from small charge kicks into the tank, each in a short run restarted from one settled
state and compared with an unkicked run from the same state. Its noise sources come from .noise with every node of
the oscillator and its loads held at its voltage at a few instants of the cycle, and the two are combined after
Hajimiri and Lee (IEEE JSSC 33(2), 1998) into phase noise by source. The loop's other sources come from .noise of
their blocks, at the pump's lock duty or at each edge's crossing, and are shaped by the closed loop of
model/loopfilter.py. Phase noise is referred to the 3 GHz output and integrated from 10 kHz to 50 MHz.
"""
import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loopfilter  # noqa: E402

from sim import ngspice  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND_LOW = 10e3
BAND_HIGH = 50e6
OUTPUT_DIVIDE = 2
FOM_OFFSET = 1e6
LOGIC_HIGH = 1.2

ALLOCATION_PS = {"vco": 0.35, "pfd_pump": 0.45, "reference": 0.35, "dividers": 0.25, "filter": 0.15,
                 "ldo_bias": 0.2, "output": 0.15}
JITTER_LIMIT_PS = 1.5


class BudgetError(RuntimeError):
    pass


# phase-noise arithmetic

def harmonics(values, count):
    """Complex Fourier coefficients c_0..c_count of samples on a uniform grid over one period."""
    values = np.asarray(values, dtype=complex)
    phase = 2 * np.pi * np.arange(values.shape[0]) / values.shape[0]
    return np.array([np.mean(values * np.exp(-1j * n * phase), axis=0) for n in range(count + 1)])


def cyclostationary_phase_noise(sensitivity, spectrum, f0, offsets, count):
    """Single-sideband phase noise L(df) (linear, 1/Hz) of one noise current into the tank.

    sensitivity: phase shift per injected charge (rad/C) on a uniform grid over one period, the ISF over q_max.
    spectrum(frequencies) -> one-sided current PSD (A^2/Hz) with shape (grid, len(frequencies)), the source's noise
    at each instant of the cycle. Noise near harmonic n of f0 reaches the phase through harmonic n of the sensitivity
    times the noise's cyclostationary envelope, and the noise at df itself through its mean (the DC term)."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    carriers = f0 * np.arange(1, count + 1)
    high = spectrum(carriers)
    low = spectrum(offsets)
    if high.shape != (sensitivity.size, count) or low.shape != (sensitivity.size, offsets.size):
        raise BudgetError("noise spectrum does not match the sensitivity grid")
    if np.any(high < 0) or np.any(low < 0):
        raise BudgetError("negative noise spectrum")
    weighted = sensitivity[:, None] * np.sqrt(high)
    upper = sum(abs(harmonics(weighted[:, n - 1], n)[n]) ** 2 for n in range(1, count + 1))
    dc = np.abs(np.mean(sensitivity[:, None] * np.sqrt(low), axis=0)) ** 2
    return (dc + 2 * upper) / (2 * (2 * np.pi * offsets) ** 2)


def fm_phase_noise(gain_hz_per_v, voltage_psd, offsets):
    """L(df) of a voltage noise (V^2/Hz) that modulates the frequency by gain_hz_per_v."""
    offsets = np.asarray(offsets, dtype=float)
    return 0.5 * np.abs(gain_hz_per_v) ** 2 * np.asarray(voltage_psd) / offsets ** 2


def edge_phase_noise(jitter_s, rate_hz, excess_s2_per_hz, offsets):
    """L(df) (rad^2 at the edge rate) of a white edge-to-edge timing jitter (rms, s) at rate_hz plus a slow
    timing noise PSD (s^2/Hz, one-sided)."""
    white = 2 * jitter_s ** 2 / rate_hz
    timing = white + np.asarray(excess_s2_per_hz) * np.ones_like(np.asarray(offsets, dtype=float))
    return 0.5 * (2 * np.pi * rate_hz) ** 2 * timing


def integrate(offsets, values, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a positive spectrum from low to high, piecewise as power laws between the points."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.ndim != 1 or offsets.shape != values.shape or offsets.size < 2:
        raise BudgetError("spectrum must be two vectors of one length")
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise BudgetError("spectrum must be finite and positive")
    if np.any(np.diff(offsets) <= 0) or offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise BudgetError(f"spectrum must cover {low:g} to {high:g} Hz in rising order")
    grid = np.unique(np.clip(np.concatenate([offsets, [low, high]]), low, high))
    level = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(values)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(offsets, ssb, carrier_hz):
    """rms jitter (s) of a single-sideband phase noise L(df) (linear) on a carrier, over the band."""
    return math.sqrt(2 * integrate(offsets, ssb)) / (2 * math.pi * carrier_hz)


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


def db(value):
    return 10 * math.log10(value)


# loop shaping

def loop_of(params, kvco_hz_per_v, band):
    lf = params["lf"]
    code = int(params.get("icp_table", [3] * 16)[band])
    icp = params["cp"]["icp_unit_a"] * (code + 1)
    return loopfilter.Loop(icp=icp, kvco=kvco_hz_per_v, n=params["ratio"], r1=lf["r1"], c1=lf["c1"],
                           c2=lf.get("c2", 0.0), r3=lf.get("r3", 0.0), c3=lf.get("c3", 0.0))


def reference_shaping(loop, offsets):
    """|phase transfer|^2 from a phase at the PFD's input (reference rate) to the VCO."""
    return loop.n ** 2 * np.abs(loopfilter.closed_loop(loop, offsets)) ** 2


def vco_shaping(loop, offsets):
    """|phase transfer|^2 from the free-running VCO to the locked VCO."""
    return np.abs(1 - loopfilter.closed_loop(loop, offsets)) ** 2


def pump_shaping(loop, offsets):
    """|transfer|^2 from a pump noise current (A) to the VCO phase (rad)."""
    return (2 * math.pi / loop.icp) ** 2 * reference_shaping(loop, offsets)


def filter_resistor_shaping(loop, offsets, which):
    """|transfer|^2 from the thermal noise voltage in series with R1 or R3 to the VCO phase (rad)."""
    f = np.asarray(offsets, dtype=float)
    s = 2j * np.pi * f
    tune = loop.c3 + loop.cload
    if which == "r1":
        to_vtune = loopfilter.impedance(loop, f) / (loop.r1 + 1 / (s * loop.c1))
    elif which == "r3":
        if loop.r3 <= 0:
            return np.zeros_like(f)
        rest = 1 / (s * loop.c2 + 1 / (loop.r1 + 1 / (s * loop.c1)))
        to_vtune = (1 / (s * tune)) / (1 / (s * tune) + loop.r3 + rest)
    else:
        raise BudgetError(f"no filter resistor {which}")
    return np.abs(to_vtune * loop.kvco / f) ** 2 * vco_shaping(loop, f)


def output_ssb(vco_ssb):
    """Single-sideband phase noise at the divided output from that of the VCO (-6 dB for /2)."""
    return np.asarray(vco_ssb) / OUTPUT_DIVIDE ** 2


# netlists

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            found[current] = ([field.lower() for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def element(line):
    """(name, nodes, model or None, parameters) of one element line of a subcircuit."""
    fields = line.split()
    name = fields[0].lower()
    kind = name[0]
    plain = [field.lower() for field in fields[1:] if "=" not in field]
    parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
    if kind == "x":
        return name, plain[:-1], plain[-1], parameters
    if kind in "rclvi":
        return name, plain[:2], None, parameters
    if kind == "k":
        return name, [], None, parameters
    if kind == "m":
        return name, plain[:4], plain[4], parameters
    raise BudgetError(f"unexpected element {fields[0]} in a block")


def restartable(netlist_text):
    """The netlist with a source in series with every inductor of the coil, so that a run can start from a saved
    state: the source holds the inductor's voltage through the operating point and falls to zero at once."""
    cells = subcircuits(netlist_text)
    if "coil" not in cells:
        raise BudgetError("the netlist holds no coil subcircuit")
    out, inside, inductors = [], False, []
    for line in logical_lines(netlist_text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1].lower() == "coil"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("l"):
            name = keyword
            out.append(f"{fields[0]} {fields[1]} {name}_held {' '.join(fields[3:])}")
            out.append(f"V{name}_held {name}_held {fields[2]} pwl(0 {{hold_{name}}} 10f 0)")
            inductors.append((name, fields[1].lower(), fields[2].lower()))
            continue
        out.append(line)
    return "\n".join(out) + "\n", inductors


def vco_roles(netlist_text):
    """Noise group of every element of the vco subcircuit, from its connections."""
    cells = subcircuits(netlist_text)
    if "vco" not in cells:
        raise BudgetError("the netlist holds no vco subcircuit")
    ports, lines = cells["vco"]
    if len(ports) < 12:
        raise BudgetError("the vco subcircuit lacks ports")
    tank = {ports[2], ports[3]}
    vbm, vba = ports[5], ports[6]
    bits = set(ports[8:12])
    elements = [element(line) for line in lines]
    mos = {name: (nodes, parameters) for name, nodes, model, parameters in elements
           if model and model.startswith("sg13_lv_")}
    resistors = {name: nodes for name, nodes, model, _ in elements if model == "rppd"}
    varactor_gates = {nodes[1] for nodes, parameters in mos.values() if parameters.get("rfmode") == "1"}
    gate_lines = {}
    for nodes in resistors.values():
        for a, b in (nodes[:2], nodes[1::-1]):
            if b in (vbm, vba):
                gate_lines[a] = b
    roles, varactors = {}, []
    bank_nodes = set()
    for name, (nodes, parameters) in mos.items():
        if nodes[1] in bits:
            bank_nodes.update(node for node in (nodes[0], nodes[2]) if node not in ports and node != "0")
    for name, nodes, model, parameters in elements:
        if model == "coil":
            roles[name] = "coil"
        elif name in mos:
            drain, gate, source = nodes[:3]
            if parameters.get("rfmode") == "1":
                roles[name] = "varactors"
                varactors.append((name, gate, float(parameters["w"].rstrip("u")) if parameters.get("w") else 1.0))
            elif drain in tank and gate_lines.get(gate) == vbm:
                roles[name] = "main_pair"
            elif drain in tank and gate_lines.get(gate) == vba:
                roles[name] = "aux_pair"
                bank_nodes.discard(source)
            elif gate in bits or drain in bank_nodes or source in bank_nodes:
                roles[name] = "bank"
            else:
                roles[name] = "tail"
    feeds = {}
    for nodes in resistors.values():
        for a, b in (nodes[:2], nodes[1::-1]):
            if a in varactor_gates and b in ports:
                feeds[a] = b
    varactors = [(name, gate, width, feeds.get(gate)) for name, gate, width in varactors]
    aux_sources = {mos[name][0][2] for name, role in roles.items() if role == "aux_pair"}
    for name, nodes in resistors.items():
        touched = set(nodes[:2])
        if touched & varactor_gates:
            roles[name] = "varactor_bias"
        elif touched & set(gate_lines):
            roles[name] = "gate_bias"
        elif touched & aux_sources:
            roles[name] = "aux_pair"
        elif touched & bank_nodes:
            roles[name] = "bank"
        else:
            roles[name] = "tail"
    for name, nodes, model, _ in elements:
        roles.setdefault(name, "tank_caps" if model == "cap_cmim" else "tail")
    return roles, varactors


# operating point of the vco in lock

def tank_frequency(vco, band, vtune):
    c0, c1, c2, c3 = vco["c_var_f"]
    capacitance = vco.get("c_fixed_f", 0.0) + band * vco["c_lsb_f"] + c0 + c1 * vtune + c2 * vtune ** 2 + c3 * vtune ** 3
    if capacitance <= 0:
        raise BudgetError("the tank fit gives no positive capacitance")
    return 1 / (2 * math.pi * math.sqrt(vco["l_h"] * capacitance))


LOCK_VTUNE = 0.6
TUNE_RANGE = (0.3, 0.9)


def lock_point(params):
    """Band nearest ratio x reference at 0.6 V, the vtune that locks it, the local Kvco there and the trim code
    that the logic's TRIM keeps (lowest code at the detector threshold, plus two)."""
    vco = params["vco"]
    target = params["ratio"] * params["reference_hz"]
    band = min(range(16), key=lambda code: (abs(tank_frequency(vco, code, LOCK_VTUNE) - target), code))
    grid = np.linspace(*TUNE_RANGE, 1201)
    tuned = np.array([tank_frequency(vco, band, v) for v in grid])
    if not tuned.min() <= target <= tuned.max():
        raise BudgetError(f"band {band} does not reach {target / 1e9:.4f} GHz within {TUNE_RANGE} V")
    vtune = float(grid[np.argmin(np.abs(tuned - target))])
    step = 1e-3
    kvco = (tank_frequency(vco, band, vtune + step) - tank_frequency(vco, band, vtune - step)) / (2 * step)
    amplitudes = np.asarray(vco["amp_v"], dtype=float)
    passing = np.nonzero(amplitudes >= params["pkdet"]["threshold_v"])[0]
    trim = min(int(passing[0]) + 2, amplitudes.size - 1) if passing.size else amplitudes.size - 1
    return {"band": band, "vtune": vtune, "kvco_hz_per_v": float(kvco), "trim": trim, "target_hz": target,
            "amp_v": float(amplitudes[trim])}


# vco fixture: bias, both regulators, the vco and its real loads

SETTLE_S = 32e-9
SETTLE_STEP = 3.3e-12
STATE_WINDOW = 0.5e-9
RUN_STEP = 2.5e-12
KICKS = 7
KICK_CHARGE = 4e-15
KICK_WIDTH = 2e-12
KICK_START = 0.3e-9
KICK_SETTLE = 1.0e-9
KICK_WINDOW = 2.5e-9
STEP_VOLTS = 10e-3
# run length and start of the measured window of each stepped line
STEP_WINDOWS = {"vbm": (10e-9, 5e-9), "vba": (10e-9, 5e-9)}
TANK = ("outp", "outn")


def levels(prefix, value, bits):
    return "\n".join(f"v{prefix}{k} {prefix}{k} 0 {LOGIC_HIGH if (value >> k) & 1 else 0}" for k in range(bits))


def fixture(lock, holds, stimulus, ic="", control=""):
    return f"""* vco with bias, both regulators and its loads
.option method=trap
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
{levels("t", lock["trim"], 5)}
{levels("b", lock["band"], 4)}
{holds}
xbias vdd 0 en t0 t1 t2 t3 t4 vref ibcp ibpk vamp vbm_bias vba_bias vbv vmid vlo vhi 0 bias
vlinevbm vbm_bias vbm dc {{step_vbm}}
vlinevba vba_bias vba dc {{step_vba}}
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1
xldol vdd 0 en vref vddl ldo
xldoo vdd 0 en vref vddo ldo
vmeas vddl vcosup 0
xvco vcosup 0 outp outn vtune vbm vba vbv b0 b1 b2 b3 vco
vtsrc vtsrc 0 {lock["vtune"]:.4f}
rtune vtsrc vtune 6k
ctune vtune 0 0.2p
xbufl vddl 0 outp outn cklp ckln vcobuf
xbufo vddo 0 outp outn ckop ckon vcobuf
xpk vdd 0 outp outn vamp ibpk ampok pkdet
ccklp cklp 0 20f
cckln ckln 0 20f
cckop ckop 0 20f
cckon ckon 0 20f
cok ampok 0 2f
{stimulus}
{ic}
.control
set num_threads=1
{control}
.endc
.end
"""


def deck(title, header, netlist_file, body):
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist_file).resolve()}\n{body}"


STEPPED = ("vbm", "vba")


def hold_params(inductors, values=None, step=None):
    values = values or {}
    lines = [f".param hold_{name}={values.get(name, 0.0):.9e}" for name, _, _ in inductors]
    lines += [f".param step_{line}={step[1] if step and step[0] == line else 0:g}" for line in STEPPED]
    return "\n".join(lines)


def settle_deck(header, netlist_file, lock, inductors):
    stimulus = "ikick outp outn pwl(0 0 100p 0 110p 2m 160p 2m 170p 0)"
    control = (f"tran {SETTLE_STEP:g} {SETTLE_S:g} {SETTLE_S - STATE_WINDOW:g} {SETTLE_STEP:g}\n"
               "set filetype=ascii\nwrite state.raw all")
    return deck("vco settling run", header, netlist_file, fixture(lock, hold_params(inductors), stimulus, control=control))


def read_raw(path):
    """Names and values (points x variables) of an ascii or binary raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"missing simulation output {path}")
    data = path.read_bytes()
    for marker in (b"Values:\n", b"Binary:\n"):
        head, found, body = data.partition(marker)
        if found:
            break
    else:
        raise BudgetError(f"{path}: not a raw file")
    head = head.decode(errors="replace")
    match = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not match or not points or "Variables:\n" not in head or "Flags: real" not in head:
        raise BudgetError(f"{path}: raw header lacks its counts or is not real")
    count, rows = int(match.group(1)), int(points.group(1))
    names = []
    for line in head.split("Variables:\n", 1)[1].splitlines():
        parts = [part for part in line.split("\t") if part != ""]
        if len(parts) >= 2:
            names.append(parts[1].strip().lower())
    if len(names) != count:
        raise BudgetError(f"{path}: {len(names)} variable names for {count} variables")
    if found == b"Binary:\n":
        numbers = np.frombuffer(body[:rows * count * 8], dtype="<f8")
        if numbers.size != rows * count or rows < 2:
            raise BudgetError(f"{path}: expected {rows} points of {count} values")
        values = numbers.reshape(rows, count)
    else:
        try:
            numbers = np.array([float(token) for token in body.split()])
        except ValueError:
            raise BudgetError(f"{path}: raw values are not numbers") from None
        if numbers.size != rows * (count + 1) or rows < 2:
            raise BudgetError(f"{path}: expected {rows} points of {count} values, got {numbers.size} numbers")
        values = numbers.reshape(rows, count + 1)[:, 1:]
    if not np.all(np.isfinite(values)):
        raise BudgetError(f"{path}: holds a value that is not finite")
    return names, values


def node_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


KIT_INTERNAL = re.compile(r"\.(1|dt)$")


def state_nodes(names):
    """Indices and names of the node voltages in a raw file, without device-internal nodes or branch currents."""
    picked = []
    for index, raw in enumerate(names):
        name = node_name(raw)
        if index == 0 or "#" in name or name.startswith("i(") or name.startswith("@") or name == "time":
            continue
        picked.append((index, name))
    return picked


# settled state

VCO_NETS = ["vcosup", "0", "outp", "outn", "vtune", "vbm", "vba", "vbv", "b0", "b1", "b2", "b3"]


def coil_path(netlist_text):
    """Hierarchical name of the coil instance and the top-level net of each coil port, in the fixture."""
    cells = subcircuits(netlist_text)
    ports, lines = cells["vco"]
    top = dict(zip(ports, VCO_NETS))
    for line in lines:
        name, nodes, model, _ = element(line)
        if model == "coil":
            coil_ports = cells["coil"][0]
            return f"xvco.{name}", {port: top.get(node, f"xvco.{node}") for port, node in zip(coil_ports, nodes)}
    raise BudgetError("the vco holds no coil instance")


class State:
    """Node voltages of the settled fixture over the last few cycles of the settling run."""

    def __init__(self, path, netlist_text, inductors):
        names, values = read_raw(path)
        self.time = values[:, 0] if node_name(names[0]) == "time" else None
        if self.time is None:
            raise BudgetError(f"{path}: first variable is not time")
        self.nodes = {name: values[:, index] for index, name in state_nodes(names)}
        if "i(vmeas)" not in names:
            raise BudgetError(f"{path}: no vco supply current")
        self.supply_a = float(np.mean(values[:, names.index("i(vmeas)")]))
        for net in TANK:
            if net not in self.nodes:
                raise BudgetError(f"{path}: no tank node {net}")
        self.coil, self.coil_nets = coil_path(netlist_text)
        self.netlist_text = netlist_text
        self.inductors = inductors
        diff = self.nodes["outp"] - self.nodes["outn"]
        rising = crossings(self.time, diff, "rise")
        if rising.size < 3:
            raise BudgetError(f"{path}: fewer than three cycles in the saved window")
        self.period = float(np.mean(np.diff(rising)))
        self.origin = float(rising[rising <= self.time[-1] - self.period][-1])

    def net(self, coil_node):
        return self.coil_nets.get(coil_node, f"{self.coil}.{coil_node}")

    def algebraic(self):
        """Coil nodes that the operating point must leave free: each inductor's internal end and its source."""
        free = set()
        for name, a, b in self.inductors:
            free.add(f"{self.coil}.{name}_held")
            for node in (a, b):
                if node not in self.coil_nets:
                    free.add(f"{self.coil}.{node}")
        return free

    def final(self):
        return {name: float(values[-1]) for name, values in self.nodes.items()}

    def at(self, instant):
        return {name: float(np.interp(instant, self.time, values)) for name, values in self.nodes.items()}

    def holds(self):
        final = self.final()
        return {name: final[self.net(a)] - final[self.net(b)] for name, a, b in self.inductors}

    def initial_conditions(self, shifted=(), step=0.0):
        free = self.algebraic()
        final = self.final()
        for name in set(shifted) | mim_nodes(self.netlist_text, shifted):
            final[name] += step
        return "\n".join(f".ic v({name})={value:.12e}" for name, value in final.items()
                         if name not in free and name != "0")


FIXTURE_INSTANCES = {"xbias": "bias", "xldol": "ldo", "xldoo": "ldo", "xvco": "vco", "xbufl": "vcobuf",
                     "xbufo": "vcobuf", "xpk": "pkdet"}


def fixture_nets():
    """Top-level nets of each block instance of the fixture, from its deck text."""
    nets = {}
    for line in fixture({"trim": 0, "band": 0, "vtune": 0.6}, "", "").splitlines():
        fields = line.split()
        if fields and fields[0] in FIXTURE_INSTANCES:
            nets[fields[0]] = fields[1:-1]
    return nets


def mim_nodes(netlist_text, shifted):
    """Internal nodes of the mim capacitors whose plus terminal is on a shifted net. The kit's mim puts its 55 mohm
    series resistor on that side, so the node must move with the net or the restart starts with a large current
    through that resistor."""
    shifted = set(shifted)
    cells = subcircuits(netlist_text)
    found = set()
    for instance, nets in fixture_nets().items():
        ports, lines = cells[FIXTURE_INSTANCES[instance]]
        mapping = dict(zip(ports, nets))
        for line in lines:
            name, nodes, model, _ = element(line)
            if model == "cap_cmim":
                plus = mapping.get(nodes[0], f"{instance}.{nodes[0]}")
                if plus in shifted:
                    found.add(f"{instance}.{name}.1")
    return found


def crossings(t, v, edge):
    above = v > 0
    index = np.nonzero((~above[:-1] & above[1:]) if edge == "rise" else (above[:-1] & ~above[1:]))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


# impulse sensitivity

def kick_times(state):
    """Start of each kick pulse in restart time, spread over the half period after a rising crossing."""
    period = state.period
    first = state.origin - SETTLE_S
    while first < KICK_START:
        first += period
    return first, [first + (k + 0.5) * period / (2 * KICKS) - KICK_WIDTH / 2 for k in range(KICKS)]


def kick_sources(starts, active):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    lines = []
    for k, start in enumerate(starts):
        level = peak if k == active else 0.0
        lines.append(f"ik{k} outn outp pwl(0 0 {start:.6e} 0 {start + KICK_WIDTH / 2:.6e} {level:g}"
                     f" {start + KICK_WIDTH:.6e} 0)")
    return "\n".join(lines)


def restart_deck(header, netlist_file, lock, state, starts, active, step=None, neighbours=()):
    """A run from the settled state with one kick active (none for the reference), or with a bias line stepped
    by step = (line, volts) from the start, its own net and the nodes behind its resistors moved with it."""
    if active is None:
        stop = STEP_WINDOWS[step[0]][0] if step else max(length for length, _ in STEP_WINDOWS.values())
    else:
        stop = max(starts) + KICK_WIDTH + KICK_SETTLE + KICK_WINDOW
    saved = "v(outp) v(outn)" + (" i(vmeas) v(vcosup)" if active is None else "")
    control = f"save {saved}\ntran {RUN_STEP:g} {stop:.6e} 0 {RUN_STEP:g}\nwrdata run.txt {saved}"
    shifted = [step[0], *neighbours] if step else ()
    body = fixture(lock, hold_params(state.inductors, state.holds(), step), kick_sources(starts, active),
                   state.initial_conditions(shifted, step[1] if step else 0.0), control)
    return deck("vco restarted from its settled state", header, netlist_file, body)


def tank_edges(folder):
    table = ngspice.read_table(Path(folder) / "run.txt")
    if table.shape[1] < 4:
        raise BudgetError(f"{folder}: run.txt lacks the tank voltages")
    t = table[:, 0]
    diff = table[:, 1] - table[:, 3]
    return t, diff, table


def shift_track(reference, kicked, start, frequency):
    """Times of the tank edges after start and the phase advance (rad) of the kicked run over the reference there."""
    times, shifts = [], []
    for edge in ("rise", "fall"):
        ref = crossings(reference[0], reference[1], edge)
        kick = crossings(kicked[0], kicked[1], edge)
        ref = ref[(ref > start) & (ref < kick[-1] - 0.25 / frequency)]
        if ref.size < 4 or kick.size < 4:
            raise BudgetError(f"only {ref.size} tank edges after {start * 1e9:.2f} ns to compare")
        nearest = kick[np.clip(np.searchsorted(kick, ref), 1, kick.size - 1) - 1]
        later = kick[np.clip(np.searchsorted(kick, ref), 0, kick.size - 1)]
        nearest = np.where(np.abs(later - ref) < np.abs(nearest - ref), later, nearest)
        if np.max(np.abs(ref - nearest)) > 0.25 / frequency:
            raise BudgetError("kicked and reference runs lost edge alignment")
        times.append(ref)
        shifts.append(2 * math.pi * frequency * (ref - nearest))
    order = np.argsort(np.concatenate(times))
    return np.concatenate(times)[order], np.concatenate(shifts)[order]


def settled_shifts(tracks, start):
    """Phase shift of each kick once the tank's own amplitude transient has passed, from tracks [(time since the
    kick, shift)]: a line fitted over the window, taken at its start. Its slope is the amplitude limiter's and
    the regulator's slow response, which these short runs cannot follow to its end. Returns the shifts, the slopes
    (rad/s) and the rms misfit (rad)."""
    finals, drifts, misfit, count = [], [], 0.0, 0
    for elapsed, shift in tracks:
        if elapsed.size < 4:
            raise BudgetError("too few edges to fit the phase after a kick")
        slope, offset = np.polyfit(elapsed, shift, 1)
        finals.append(offset + slope * start)
        drifts.append(slope)
        misfit += float(np.sum((offset + slope * elapsed - shift) ** 2))
        count += elapsed.size
    finals, drifts = np.array(finals), np.array(drifts)
    misfit = math.sqrt(misfit / count)
    if misfit > 0.1 * math.sqrt(np.mean(finals ** 2)):
        raise BudgetError(f"the phase after a kick does not settle to a line: misfit {misfit:.2e} rad")
    return finals, drifts, misfit


def line_neighbours(netlist_text, line):
    """Nodes inside the vco whose every resistor goes to a bias line, so that they follow it at low frequency."""
    ports, lines = subcircuits(netlist_text)["vco"]
    ends = {}
    for text in lines:
        name, nodes, model, _ = element(text)
        if model == "rppd":
            for a, b in (nodes[:2], nodes[1::-1]):
                ends.setdefault(a, set()).add(b)
    return [f"xvco.{node}" for node, others in sorted(ends.items()) if node not in ports and others == {line}]


def isf_decks(header, netlist_file, netlist_text, lock, state):
    """Decks of the reference run, one run a kick over half a period, and one run a stepped bias line, every one
    restarted from the settled state. Returns the decks and the kick times."""
    first, starts = kick_times(state)
    decks = {"isf_reference": restart_deck(header, netlist_file, lock, state, starts, None)}
    for k in range(KICKS):
        decks[f"isf_kick{k:02d}"] = restart_deck(header, netlist_file, lock, state, starts, k)
    for line in STEPPED:
        decks[f"step_{line}"] = restart_deck(header, netlist_file, lock, state, starts, None, (line, STEP_VOLTS),
                                             line_neighbours(netlist_text, line))
    return decks, starts


def line_gains(folders, frequency):
    """Frequency shift per volt of each stepped line, from the phase drift against the reference run."""
    t, diff, _ = tank_edges(folders["isf_reference"])
    gains = {}
    for line in STEPPED:
        stepped = tank_edges(folders[f"step_{line}"])[:2]
        times, shift = shift_track((t, diff), stepped, STEP_WINDOWS[line][1], frequency)
        slope = np.polyfit(times, shift, 1)[0]
        gains[line] = float(slope / (2 * math.pi) / STEP_VOLTS)
    return gains


def isf_from_runs(folders, starts):
    """Phase shift per injected differential charge (rad/C) on a uniform grid of 2 KICKS points over one period
    from the rising crossing of outp - outn, the tank's frequency and amplitude, and the vco's power."""
    t, diff, table = tank_edges(folders["isf_reference"])
    rising = crossings(t, diff, "rise")
    rising = rising[rising > KICK_START / 2]
    if rising.size < 10:
        raise BudgetError("the restarted vco gives fewer than ten cycles")
    frequency = (rising.size - 1) / (rising[-1] - rising[0])
    window = t > rising[0]
    amplitude = 0.5 * float(diff[window].max() - diff[window].min())
    power = float(np.mean(table[window, 5] * table[window, 7]))
    anchor = rising[rising <= starts[0]][-1] if np.any(rising <= starts[0]) else rising[0] - 1 / frequency
    phases, tracks = [], []
    for k, start in enumerate(starts):
        centre = start + KICK_WIDTH / 2
        kicked = tank_edges(folders[f"isf_kick{k:02d}"])[:2]
        times, shift = shift_track((t, diff), kicked, start + KICK_WIDTH + KICK_SETTLE, frequency)
        phases.append(2 * math.pi * (((centre - anchor) * frequency) % 1.0))
        tracks.append((times - centre, shift))
    finals, drifts, misfit = settled_shifts(tracks, KICK_SETTLE)
    shifts = finals / KICK_CHARGE
    phases = np.array(phases)
    # the second half period mirrors the first, with the tank's sign reversed
    full_phase = np.concatenate([phases, phases + math.pi])
    full_value = np.concatenate([shifts, -shifts])
    order = np.argsort(full_phase)
    grid = 2 * math.pi * np.arange(2 * KICKS) / (2 * KICKS)
    values = np.interp(grid, full_phase[order], full_value[order], period=2 * math.pi)
    return {"grid": grid, "h": values, "f0": frequency, "amp_v": amplitude, "power_w": power,
            "phases": phases.tolist(), "shifts": shifts.tolist(), "misfit_rad": misfit,
            "drift_per_10ns": float(np.max(np.abs(drifts)) * 10e-9 / np.sqrt(np.mean(finals ** 2))),
            "early": [float(track[1][0]) / KICK_CHARGE for track in tracks],
            "folders": {name: str(path) for name, path in folders.items()}}


# noise at instants of the cycle

NOISE_POINTS = 16
HARMONICS = 8
FLOOR = 1e-40
SWEEP = (1e4, 1e11)
SWEEP_PER_DECADE = 10
GATE_SWEEP_TOP = 1e9
FORCE_HENRY = 1e6
CLAMPED = {"vdd": "vsdd", "vddl": "vsddl", "vddo": "vsddo", "vbm": "vsbm", "vba": "vsba", "vbv": "vsbv",
           "vtune": "vstune", "vamp": "vsamp", "ibpk": "vsibpk"}
LOADS = ("xvco.", "xbufl.", "xbufo.", "xpk.")
LOOSE = ("cklp", "ckln", "ckop", "ckon", "ampok")


def sweep_command(output, low=SWEEP[0], high=SWEEP[1]):
    return f"noise {output} vnoisein dec {SWEEP_PER_DECADE} {low:g} {high:g} 1"


def forced_deck(header, netlist_file, lock, state, instant, gates=()):
    """The vco and its loads with every node held at its voltage at one instant through a large inductor, so that
    .noise sees the instant's bias and the real small-signal network. The tank nodes are held by sources referred
    to vddl, whose currents give the noise current into the tank."""
    values = state.at(instant)
    free = set(state.algebraic()) | {name for name in values if name.startswith(state.coil + ".")}
    lines = ["vnoisein nin 0 dc 0 ac 1", "rnoisein nin 0 1k", levels("b", lock["band"], 4)]
    for net, source in CLAMPED.items():
        lines.append(f"{source} {net} 0 dc {values[net]:.9e} ac 0")
    lines += [
        "xvco vddl 0 outp outn vtune vbm vba vbv b0 b1 b2 b3 vco",
        "xbufl vddl 0 outp outn cklp ckln vcobuf",
        "xbufo vddo 0 outp outn ckop ckon vcobuf",
        "xpk vdd 0 outp outn vamp ibpk ampok pkdet",
        "ccklp cklp 0 20f", "cckln ckln 0 20f", "cckop ckop 0 20f", "cckon ckon 0 20f", "cok ampok 0 2f",
        f"vsensep outp vddl dc {values['outp'] - values['vddl']:.9e}",
        f"vsensen outn vddl dc {values['outn'] - values['vddl']:.9e}",
        "hsense sense 0 poly(2) vsensep vsensen 0 0.5 -0.5",
    ]
    count = 0
    for name, value in sorted(values.items()):
        if name in free or KIT_INTERNAL.search(name) or not (name.startswith(LOADS) or name in LOOSE):
            continue
        lines.append(f"lforce{count} {name} fforce{count} {FORCE_HENRY:g}")
        lines.append(f"vforce{count} fforce{count} 0 dc {value:.9e}")
        count += 1
    control = ["op", sweep_command("v(sense)"), "setplot noise1", "set filetype=ascii", "write tank.raw"]
    for index, (gate, line) in enumerate(gates):
        control += [sweep_command(f"v(xvco.{gate})", high=GATE_SWEEP_TOP), f"setplot noise{3 + 2 * index}",
                    f"write gate_{gate}.raw"]
        if line in CLAMPED:
            source = CLAMPED[line]
            control += [f"alter @{source}[acmag]=1", f"ac dec {SWEEP_PER_DECADE} {SWEEP[0]:g} {GATE_SWEEP_TOP:g}",
                        f"let gain_{gate} = mag(v(xvco.{gate}))", f"wrdata gate_{gate}.txt gain_{gate}",
                        f"alter @{source}[acmag]=0"]
    body = "\n".join(lines) + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"
    return deck("vco held at one instant of its cycle", header, netlist_file, body)


def noise_table(path):
    """Frequencies and {device: one-sided PSD} of the per-device output noise in a noise raw file."""
    names, values = read_raw(path)
    if names[0] != "frequency":
        raise BudgetError(f"{path}: not a noise spectrum")
    frequency = values[:, 0]
    contributions = {name[len("onoise_"):]: values[:, index] ** 2 for index, name in enumerate(names)
                     if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name: psd for name, psd in contributions.items()
              if not any(name.startswith(other + "_") for other in contributions if other != name)}
    total = values[:, names.index("onoise_spectrum")] ** 2
    return frequency, totals, total


def device_instance(device):
    """Path of the block-level instance behind a noise generator, e.g. n.xvco.xm1.nsg13_lv_nmos -> xvco.xm1."""
    parts = device.split(".")
    if len(parts) >= 2 and len(parts[0]) == 1:
        parts = parts[1:]
    return ".".join(parts[:2])


def periodic_resample(values, size):
    """Linear interpolation of samples on a uniform grid over one period onto another uniform grid."""
    values = np.asarray(values, dtype=float)
    source = 2 * math.pi * np.arange(values.shape[0]) / values.shape[0]
    target = 2 * math.pi * np.arange(size) / size
    return np.array([np.interp(target, source, column, period=2 * math.pi) for column in np.atleast_2d(values.T)]).T


def spectrum_function(frequency, psd_by_instant, grid_size):
    """spectrum(frequencies) -> PSD at each point of a grid over the cycle, from .noise at a few instants."""
    log_f = np.log(frequency)
    log_psd = np.log(np.maximum(psd_by_instant, FLOOR))
    resampled = periodic_resample(log_psd, grid_size)

    def spectrum(frequencies):
        points = np.log(np.clip(np.asarray(frequencies, dtype=float), frequency[0], frequency[-1]))
        return np.exp(np.array([np.interp(points, log_f, row) for row in resampled]))

    return spectrum


def vco_phase_noise(isf, points, roles, varactors, kvco, offsets):
    """Free-running vco phase noise L(df) by source, from the ISF and the noise at the instants."""
    h = np.asarray(isf["h"])
    f0 = isf["f0"]
    frequency = points[0]["frequency"]
    devices = sorted(set().union(*(point["devices"] for point in points)))
    sources = {}
    for device in devices:
        instance = device_instance(device)
        block, _, inner = instance.partition(".")
        if block == "xvco":
            group = "vco_" + roles.get(inner, "tail")
        elif block in ("xbufl", "xbufo", "xpk"):
            group = "vco_loads"
        else:
            continue
        psd = np.array([point["devices"].get(device, np.zeros_like(frequency)) for point in points])
        if not np.any(psd > 0):
            continue
        spectrum = spectrum_function(frequency, psd, h.size)
        ssb = cyclostationary_phase_noise(h, spectrum, f0, offsets, HARMONICS)
        sources[group] = sources.get(group, 0) + ssb

    # varactor gate resistors, through the varactors' share of the tuning gain
    total_width = sum(varactor[2] for varactor in varactors)
    feeds = {}
    for name, gate, width, line in varactors:
        gate_frequency, gate_psd, gate_transfer = points[0]["gates"][gate]
        psd = np.exp(np.interp(np.log(offsets), np.log(gate_frequency), np.log(np.maximum(gate_psd, FLOOR))))
        gain = kvco * width / total_width
        sources["vco_varactor_bias"] = sources.get("vco_varactor_bias", 0) + fm_phase_noise(gain, psd, offsets)
        transfer = np.interp(np.log(offsets), np.log(gate_frequency), gate_transfer)
        feeds.setdefault(line, []).append((gain, transfer))
    return sources, feeds


def noise_decks(header, netlist_file, lock, state, varactors):
    instants = state.origin + state.period * np.arange(NOISE_POINTS) / NOISE_POINTS
    gates = sorted({(gate, line) for _, gate, _, line in varactors})
    return {f"instant{j:02d}": forced_deck(header, netlist_file, lock, state, instant, gates if j == 0 else ())
            for j, instant in enumerate(instants)}


def noise_from_runs(folders, varactors):
    gates = sorted({(gate, line) for _, gate, _, line in varactors})
    points = []
    for j in range(NOISE_POINTS):
        run = folders[f"instant{j:02d}"]
        frequency, devices, total = noise_table(run / "tank.raw")
        point = {"frequency": frequency, "devices": devices, "total": total, "gates": {}}
        if j == 0:
            for gate, line in gates:
                gate_frequency, _, gate_total = noise_table(run / f"gate_{gate}.raw")
                transfer = np.ones_like(gate_frequency)
                if line in CLAMPED:
                    table = ngspice.read_table(run / f"gate_{gate}.txt")
                    transfer = np.interp(np.log(gate_frequency), np.log(table[:, 0]), table[:, -1])
                point["gates"][gate] = (gate_frequency, gate_total, transfer)
        points.append(point)
    return points


# regulator and bias lines at the vco's load

# loads besides the vco on each regulator (tt, band 6, trim 28) when no supply bench ran beside the budget
VDDL_OTHER_A = 2.2e-3
VDDO_LOAD_A = 4.0e-3
LINE_NETS = ("vddl", "vbv", "vbm", "vba")


def lines_deck(header, netlist_file, lock, vco_current, other_a=VDDL_OTHER_A, output_a=VDDO_LOAD_A):
    control = ["op"]
    for index, net in enumerate(LINE_NETS):
        control += [f"noise v({net}) vnoisein dec {SWEEP_PER_DECADE} {SWEEP[0]:g} {BAND_HIGH * 2:g}",
                    f"setplot noise{1 + 2 * index}", f"wrdata line_{net}.txt onoise_spectrum"]
    body = f"""* bias and both regulators at their loads in lock
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vnoisein nin 0 dc 0 ac 1
rnoisein nin 0 1k
{levels("t", lock["trim"], 5)}
xbias vdd 0 en t0 t1 t2 t3 t4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1
xldol vdd 0 en vref vddl ldo
xldoo vdd 0 en vref vddo ldo
* vco, its feedback buffer and the feedback divider on vddl, the output path on vddo
iloadl vddl 0 dc {vco_current + other_a:.6e}
iloado vddo 0 dc {output_a:.6e}
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""
    return deck("bias lines and regulator noise", header, netlist_file, body)


def line_spectra(folder):
    spectra = {}
    for net in LINE_NETS:
        table = ngspice.read_table(Path(folder) / f"line_{net}.txt")
        spectra[net] = (table[:, 0], table[:, 1] ** 2)
    return spectra


# pump

PUMP_VCP = 0.6


def pump_deck(header, netlist_file, code):
    bits = "\n".join(f"vi{k} i{k} 0 {LOGIC_HIGH if (code >> k) & 1 else 0}" for k in range(3))
    body = f"""* pump with up and dn both on, vcp held at {PUMP_VCP} V
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vnoisein nin 0 dc 0 ac 1
rnoisein nin 0 1k
{levels("t", 31, 5)}
{bits}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
xbias vdd 0 en t0 t1 t2 t3 t4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xcp vdd 0 up upb dn dnb ibcp i0 i1 i2 en vcp cp
vcphold vcp 0 {PUMP_VCP}
hsense sense 0 vcphold 1
.control
set num_threads=1
op
noise v(sense) vnoisein dec {SWEEP_PER_DECADE} {SWEEP[0]:g} 1e10
setplot noise1
wrdata pump.txt onoise_spectrum
.endc
.end
"""
    return deck("pump noise current", header, netlist_file, body)


def pump_current_psd(folder, duty, offsets):
    """Pump noise current PSD averaged over the reference cycle: the white part scales with the on-time fraction,
    the slow excess with its square."""
    table = ngspice.read_table(Path(folder) / "pump.txt")
    frequency, psd = table[:, 0], table[:, 1] ** 2
    white = float(np.median(psd[(frequency >= 1e8) & (frequency <= 1e9)]))
    on = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(psd, FLOOR))))
    return duty * white + duty ** 2 * np.maximum(on - white, 0)


# reference path, pfd and feedback divider at their edges

EDGE_STEP = 4e-12
EDGE_SPAN = 2.8
REFERENCE_EDGE = 187.5e-12
EDGE_LOADS = ("xrefbuf.", "xpfd.", "xcp.", "xbuf.", "xfb.", "xcount.", "xclock.")
# each stage's output and the node that triggers it, back from the pfd's pump switches
EDGE_CHAINS = {
    "reference": ["refck", "xrefbuf.x", "refin"],
    "pfd_up": ["upb", "refck"],
    "pfd_down": ["dn", "fb"],
    "dividers": ["fb", "xfb.xshift.mid", "xfb.by24", "xfb.by8", "xfb.by4", "ckp", "inp"],
}


def edges_deck(header, netlist_file, params, lock, amplitude, code):
    f_ref = params["reference_hz"]
    f_vco = params["ratio"] * f_ref
    stop = EDGE_SPAN / f_ref
    delay = 0.25 / f_ref
    bits = "\n".join(f"vi{k} i{k} 0 {LOGIC_HIGH if (code >> k) & 1 else 0}" for k in range(3))
    saved = ["refin", "refck", "xrefbuf.x", "upb", "dn", "fb", "xfb.xshift.mid", "xfb.by24", "xfb.by8", "xfb.by4",
             "ckp", "ckn"]
    control = ["set num_threads=1", f"tran {EDGE_STEP:g} {stop:.6e} {stop - 1.1 / f_ref:.6e} {EDGE_STEP:g}",
               "set filetype=binary", "write edges.raw all"]
    body = f"""* reference buffer, pfd into the pump, and the feedback divider from a tank-like source
.include {ROOT / "blocks" / "fbdiv.sp"}
.option method=trap
vsup vdd 0 {{vdd}}
vsupl vddl 0 1.0
ven en 0 {{vdd}}
{levels("t", 31, 5)}
{bits}
xbias vdd 0 en t0 t1 t2 t3 t4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
vreference source 0 pulse(0 {LOGIC_HIGH} {delay:.6e} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} {0.5 / f_ref - REFERENCE_EDGE:.6e} {1 / f_ref:.6e})
rsource source refin 50
cpad refin 0 0.5p
xrefbuf vdd 0 refin refck refbuf
xclock vdd 0 refck clk div2
btankp sp 0 v = 1.0 + {amplitude / 2:.4f} * sin(2 * pi * {f_vco:.6e} * time)
btankn sn 0 v = 1.0 - {amplitude / 2:.4f} * sin(2 * pi * {f_vco:.6e} * time)
rtankp sp inp 200
rtankn sn inn 200
xbuf vddl 0 inp inn ckp ckn vcobuf
xfb vddl vdd 0 ckp ckn fb fbdiv
xcount vdd 0 fb fbcnt div2
xpfd vdd 0 refck fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb ibcp i0 i1 i2 en vcp cp
vcphold vcp 0 {PUMP_VCP}
.control
{chr(10).join(control)}
.endc
.end
"""
    return deck("edges of the reference path, pfd and divider", header, netlist_file, body), saved


def edge_instants(path, f_ref):
    """For each chain, the crossing time, swing and slew of every stage output at the last full edge."""
    names, values = read_raw(path)
    time = values[:, 0]
    nodes = {name: values[:, index] for index, name in state_nodes(names)}
    found = {}
    for chain, stages in EDGE_CHAINS.items():
        missing = [stage for stage in stages if stage not in nodes]
        if missing:
            raise BudgetError(f"{path}: no node {', '.join(missing)}")
        later = time[-1] - 0.3 / f_ref
        rows = []
        for stage in stages[:-1]:
            wave = nodes[stage]
            middle = 0.5 * (wave.max() + wave.min())
            swing = wave.max() - wave.min()
            if swing < 0.3:
                raise BudgetError(f"{path}: {stage} swings only {swing:.3f} V")
            edges = np.concatenate([crossings(time, wave - middle, "rise"), crossings(time, wave - middle, "fall")])
            edges = np.sort(edges[edges < later])
            if edges.size == 0:
                raise BudgetError(f"{path}: {stage} has no edge before {later * 1e9:.2f} ns")
            when = float(edges[-1])
            slope = abs(float(np.interp(when + 1e-12, time, wave) - np.interp(when - 1e-12, time, wave)) / 2e-12)
            rows.append({"node": stage, "time": when, "level": float(middle), "swing": float(swing),
                         "slew": slope})
            later = when
        found[chain] = rows
    return found, time, nodes


def frozen_deck(header, netlist_file, all_nodes, time, instant, observed, params, code):
    """The edge fixture held at one instant by sources on every node, so that the current of the one on the
    observed stage output is the noise of the devices on that node alone. Each earlier stage is counted at its own
    crossing, where it drives this one."""
    values = {name: float(np.interp(instant, time, wave)) for name, wave in all_nodes.items()}
    bits = "\n".join(f"vi{k} i{k} 0 {LOGIC_HIGH if (code >> k) & 1 else 0}" for k in range(3))
    lines = [f".include {ROOT / 'blocks' / 'fbdiv.sp'}", "vnoisein nin 0 dc 0 ac 1", "rnoisein nin 0 1k",
             levels("t", 31, 5), bits,
             "xbias vdd 0 en t0 t1 t2 t3 t4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias",
             "xrefbuf vdd 0 refin refck refbuf", "xclock vdd 0 refck clk div2",
             "xbuf vddl 0 inp inn ckp ckn vcobuf", "xfb vddl vdd 0 ckp ckn fb fbdiv", "xcount vdd 0 fb fbcnt div2",
             "xpfd vdd 0 refck fb up upb dn dnb pfd", "xcp vdd 0 up upb dn dnb ibcp i0 i1 i2 en vcp cp",
             f"vsup vdd 0 {values['vdd']:.9e}", f"vsupl vddl 0 {values['vddl']:.9e}", f"ven en 0 {values['en']:.9e}",
             f"vcphold vcp 0 {PUMP_VCP}", "rtankp sp inp 200", "rtankn sn inn 200",
             f"vtankp sp 0 {values['sp']:.9e}", f"vtankn sn 0 {values['sn']:.9e}",
             "rsource source refin 50", "cpad refin 0 0.5p", f"vreference source 0 {values['source']:.9e}",
             f"vobserve {observed} 0 {values[observed]:.9e}", "hsense sense 0 vobserve 1"]
    count = 0
    for name, value in sorted(values.items()):
        # a kit device's own node (the mim's series resistor, the resistor's thermal node) stays free, or its
        # source would short that device's noise into the observed node
        if name == observed or KIT_INTERNAL.search(name) or not name.startswith(
                EDGE_LOADS + ("ckp", "ckn", "inp", "inn", "refck", "fb", "up", "dn", "clk", "fbcnt", "vref", "ibcp")):
            continue
        lines.append(f"vforce{count} {name} 0 dc {value:.9e}")
        count += 1
    control = ["set num_threads=1", "op", "print i(vobserve)",
               f"noise v(sense) vnoisein dec {SWEEP_PER_DECADE} {SWEEP[0]:g} 1e10",
               "setplot noise1", "wrdata frozen.txt onoise_spectrum", "setplot op1",
               'let charging = -i(vobserve)', 'echo "charging $&charging"']
    body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return deck("edge fixture held at one crossing", header, netlist_file, body)


def charging_current(log_path):
    for line in Path(log_path).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "charging":
            return float(fields[1])
    raise BudgetError(f"{log_path}: no charging current")


def stage_timing(folder, row, f_ref, offsets):
    """White edge jitter (s rms) and slow timing PSD (s^2/Hz) of one stage from its noise current, charging
    current and transition time: the noise charge gathered over the transition, divided by the current."""
    table = ngspice.read_table(Path(folder) / "frozen.txt")
    frequency, psd = table[:, 0], table[:, 1] ** 2
    current = abs(charging_current(Path(folder) / "ngspice.log"))
    transition = 0.5 * row["swing"] / row["slew"]
    if current <= 0 or transition <= 0:
        raise BudgetError(f"{folder}: stage {row['node']} has no charging current at its crossing")
    white = float(np.median(psd[(frequency >= 1e9) & (frequency <= 1e10)]))
    jitter = math.sqrt(white * transition / 2) / current
    slow = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(psd, FLOOR))))
    excess = (transition / current) ** 2 * np.maximum(slow - white, 0)
    return jitter, excess, current, transition


def frozen_decks(header, netlist_file, params, code, edges_run):
    chains, time, nodes = edge_instants(Path(edges_run) / "edges.raw", params["reference_hz"])
    decks, rows = {}, {}
    for chain, stages in chains.items():
        for row in stages:
            name = f"frozen_{chain}_{row['node'].replace('.', '_')}"
            decks[name] = frozen_deck(header, netlist_file, nodes, time, row["time"], row["node"], params, code)
            rows[name] = (chain, row)
    return decks, rows


def edges_from_runs(folders, rows, f_ref, offsets):
    """Input-referred phase noise (SSB, rad^2/Hz at the reference) of each chain of edges, and its stages."""
    result = {}
    for name, (chain, row) in rows.items():
        jitter, excess, current, transition = stage_timing(folders[name], row, f_ref, offsets)
        entry = result.setdefault(chain, {"variance": 0.0, "excess": np.zeros_like(offsets), "stages": []})
        entry["variance"] += jitter ** 2
        entry["excess"] = entry["excess"] + excess
        entry["stages"].append({"node": row["node"], "jitter_fs": jitter * 1e15, "current_ua": current * 1e6,
                                "transition_ps": transition * 1e12})
    for entry in result.values():
        entry["ssb"] = edge_phase_noise(math.sqrt(entry["variance"]), f_ref, entry["excess"], offsets)
    return result


# the budget

OFFSETS = np.geomspace(BAND_LOW, BAND_HIGH, 241)
# A restarted run with vddl stepped does not give the pushing, because too many slow nodes follow vddl (mim
# plates, the limiter's divider and coupling, the bias mirrors), so the limit stands in unless the parameters hold
# a measured figure.
PUSHING_LIMIT = 40e6
GROUPS = {"vco": "vco_", "pfd_pump": ("pfd", "pump"), "reference": ("reference",), "dividers": ("dividers",),
          "filter": ("filter_",), "ldo_bias": ("ldo_", "bias_")}


def as_file(value, folder, name):
    """A path to the header or netlist, given as a path or as its text."""
    if isinstance(value, Path) or (isinstance(value, str) and "\n" not in value and Path(value).is_file()):
        path = Path(value).resolve()
        if not path.is_file():
            raise BudgetError(f"missing {name} file {path}")
        return path
    path = Path(folder) / f"{name}.spice"
    path.write_text(value)
    return path.resolve()


def corner_temperature(header_text):
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", header_text, re.MULTILINE)
    return float(match.group(1)) if match else 27.0


def group_of(source):
    for group, prefixes in GROUPS.items():
        if source.startswith(prefixes):
            return group
    return "other"


def supply_inputs(figures):
    """Pushing (Hz/V) and the regulators' loads besides the vco (A) from the supply bench's figures."""
    try:
        pushing = float(figures["vco_pushing_mhz_per_v"]) * 1e6
        other = float(figures["loads_a"]["feedback_path_a"])
        output = float(figures["loads_a"]["output_path_a"])
    except (KeyError, TypeError, ValueError):
        raise BudgetError("the supply bench gave no pushing or path loads") from None
    if not all(math.isfinite(value) and value > 0 for value in (pushing, other, output)):
        raise BudgetError(f"supply bench inputs are not positive: pushing {pushing:g} Hz/V, loads {other:g} and"
                          f" {output:g} A")
    return {"pushing_hz_per_v": pushing, "vddl_other_a": other, "vddo_load_a": output}


def budget(header, netlist, folder, params, jobs, plot=None, supply=None):
    """Integrated jitter (ps rms, 10 kHz to 50 MHz at the 3 GHz output), the VCO's phase noise at 1 MHz and its
    figure of merit, and the jitter of each source. An estimate from ISF and .noise sensitivities: ngspice has no
    periodic noise analysis and its devices are silent in transient. supply, where given, is called once the
    budget's own runs are done and returns the supply bench's figures, whose pushing and path loads at the corner
    then take the place of the limit and the tt loads."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = as_file(header, folder, "header")
    netlist = as_file(netlist, folder, "cells")
    netlist_text = netlist.read_text()
    held_text, inductors = restartable(netlist_text)
    held = folder / "cells_held.spice"
    held.write_text(held_text)
    roles, varactors = vco_roles(netlist_text)
    lock = lock_point(params)
    loop = loop_of(params, lock["kvco_hz_per_v"], lock["band"])
    code = int(params.get("icp_table", [3] * 16)[lock["band"]])
    f_ref = params["reference_hz"]
    offsets = OFFSETS
    kelvin = corner_temperature(header.read_text()) + 273.15

    # settled vco, edges of the loop's digital path and the pump
    edges, _ = edges_deck(header, netlist, params, lock, lock["amp_v"], code)
    first = ngspice.run_decks({"settle": settle_deck(header, held, lock, inductors), "edges": edges,
                               "pump": pump_deck(header, netlist, code)}, folder, jobs)
    state = State(first["settle"] / "state.raw", netlist_text, inductors)

    # kicks, stepped lines, held instants, regulator lines and frozen edges
    decks, starts = isf_decks(header, held, netlist_text, lock, state)
    decks.update(noise_decks(header, netlist, lock, state, varactors))
    frozen, rows = frozen_decks(header, netlist, params, code, first["edges"])
    decks.update(frozen)
    runs = ngspice.run_decks(decks, folder, jobs)

    # regulator lines at the loads of this corner
    measured = supply_inputs(supply()) if supply is not None else {}
    other = measured.get("vddl_other_a", VDDL_OTHER_A)
    output_load = measured.get("vddo_load_a", VDDO_LOAD_A)
    runs.update(ngspice.run_decks({"lines": lines_deck(header, netlist, lock, state.supply_a, other, output_load)},
                                  folder, jobs))

    isf = isf_from_runs(runs, starts)
    gains = line_gains(runs, isf["f0"])
    points = noise_from_runs(runs, varactors)
    free, feeds = vco_phase_noise(isf, points, roles, varactors, lock["kvco_hz_per_v"], offsets)
    spectra = line_spectra(runs["lines"])

    def line_psd(net):
        frequency, psd = spectra[net]
        return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(psd, FLOOR))))

    pushing = measured.get("pushing_hz_per_v", params["vco"].get("pushing_hz_per_v", PUSHING_LIMIT))
    pushing_source = ("supply bench" if "pushing_hz_per_v" in measured else
                      "parameters" if "pushing_hz_per_v" in params["vco"] else "limit")
    free["ldo_vddl"] = fm_phase_noise(pushing, line_psd("vddl"), offsets)
    vbv_gain = sum(gain * transfer for gain, transfer in feeds.get("vbv", []))
    free["bias_vbv"] = fm_phase_noise(vbv_gain, line_psd("vbv"), offsets)
    for line in STEPPED:
        free[f"bias_{line}"] = fm_phase_noise(gains[line], line_psd(line), offsets)

    # every source at the locked vco
    locked = {name: ssb * vco_shaping(loop, offsets) for name, ssb in free.items()}
    duty = params["pfd"]["reset_s"] * f_ref
    locked["pump"] = 0.5 * pump_current_psd(first["pump"], duty, offsets) * pump_shaping(loop, offsets)
    for resistor in ("r1", "r3"):
        thermal = 4 * BOLTZMANN * kelvin * getattr(loop, resistor)
        locked[f"filter_{resistor}"] = 0.5 * thermal * filter_resistor_shaping(loop, offsets, resistor)
    chains = edges_from_runs(runs, rows, f_ref, offsets)
    locked["reference"] = chains["reference"]["ssb"] * reference_shaping(loop, offsets)
    locked["pfd"] = (chains["pfd_up"]["ssb"] + chains["pfd_down"]["ssb"]) * reference_shaping(loop, offsets)
    locked["dividers"] = chains["dividers"]["ssb"] * reference_shaping(loop, offsets)

    # referred to the output and integrated
    f_vco = params["ratio"] * f_ref
    f_out = f_vco / OUTPUT_DIVIDE
    output = {name: output_ssb(ssb) for name, ssb in locked.items() if np.any(ssb > 0)}
    sources = {name: rms_jitter(offsets, np.maximum(ssb, FLOOR), f_out) * 1e12 for name, ssb in output.items()}
    total = sum(output.values())
    jitter = rms_jitter(offsets, total, f_out) * 1e12

    intrinsic = sum(ssb for name, ssb in free.items() if name.startswith("vco_"))
    pn_1mhz = db(float(np.exp(np.interp(math.log(FOM_OFFSET), np.log(offsets), np.log(intrinsic)))))
    fom = pn_1mhz - 20 * math.log10(isf["f0"] / FOM_OFFSET) + db(isf["power_w"] / 1e-3)
    q_max = isf["amp_v"] / ((2 * math.pi * isf["f0"]) ** 2 * params["vco"]["l_h"])
    gamma = np.asarray(isf["h"]) * q_max
    groups = {}
    for name, value in sources.items():
        groups.setdefault(group_of(name), []).append(value)
    result = {
        "jitter_ps": jitter, "vco_fom_db": fom, "vco_pn_dbc_1mhz": pn_1mhz, "sources": sources,
        "groups_ps": {group: root_sum_square(values) for group, values in groups.items()},
        "aux_pair_share": sources.get("vco_aux_pair", 0.0) ** 2 / jitter ** 2,
        "aux_pair_share_vco": float(np.exp(np.interp(math.log(FOM_OFFSET), np.log(offsets),
                                                     np.log(free.get("vco_aux_pair", np.full(offsets.size, FLOOR))
                                                            / intrinsic)))),
        "lock": lock, "loop": loopfilter.summary(loop), "vco_f0_hz": isf["f0"], "vco_amp_v": isf["amp_v"],
        "vco_power_w": isf["power_w"], "isf_gamma_rms": float(np.sqrt(np.mean(gamma ** 2))),
        "isf_gamma": gamma.tolist(), "isf_drift_per_10ns": isf["drift_per_10ns"], "line_gains_hz_per_v": {**gains, "vbv": float(np.ravel(vbv_gain)[0])},
        "pushing_hz_per_v": pushing, "pushing_from_params": pushing_source != "limit",
        "pushing_source": pushing_source, "regulator_loads_a": {"vddl_other": other, "vddo": output_load},
        "pump_duty": duty, "edges": {chain: {"jitter_fs": math.sqrt(entry["variance"]) * 1e15,
                                              "stages": entry["stages"]} for chain, entry in chains.items()},
        "vco_pn_1mhz_by_source": {name: db(float(np.exp(np.interp(math.log(FOM_OFFSET), np.log(offsets),
                                                                   np.log(np.maximum(ssb, FLOOR))))))
                                  for name, ssb in free.items()},
    }
    (folder / "budget.json").write_text(json.dumps(result, indent=1) + "\n")
    np.savez(folder / "output_ssb.npz", offsets=offsets, total=total, **output)
    if plot:
        plot_phase_noise(offsets, output, total, jitter, plot)
    return result


def plot_phase_noise(offsets, output, total, jitter, path, shown=9):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = {name: ssb for name, ssb in output.items() if not name.startswith("vco_")}
    intrinsic = [ssb for name, ssb in output.items() if name.startswith("vco_")]
    if intrinsic:
        curves["vco (tank, pairs, tail, varactors)"] = sum(intrinsic)
    ranked = sorted(curves, key=lambda name: -integrate(offsets, np.maximum(curves[name], FLOOR)))
    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=72)
    for name in ranked[:shown]:
        axes.semilogx(offsets, 10 * np.log10(np.maximum(curves[name], FLOOR)), lw=1, label=name)
    rest = ranked[shown:]
    if rest:
        axes.semilogx(offsets, 10 * np.log10(np.maximum(sum(curves[name] for name in rest), FLOOR)), lw=1,
                      ls=":", color="grey", label="others")
    axes.semilogx(offsets, 10 * np.log10(total), lw=2, color="black", label=f"total, {jitter:.2f} ps rms")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the 3 GHz output (dBc/Hz)")
    axes.set_title("Phase noise by source (estimate from ISF and .noise)", fontsize=10)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-170, max(-90, 10 * math.ceil(10 * np.log10(total.max()) / 10)))
    axes.grid(True, which="major", lw=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-noise and jitter budget of the locked loop, an estimate")
    parser.add_argument("--params", type=Path, required=True, help="model parameter file (JSON)")
    parser.add_argument("--folder", type=Path, required=True,
                        help="run folder; a relative one is taken under $SIGNOFF_DIR when that is set")
    parser.add_argument("--plot", type=Path, help="PNG of the phase noise by source")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    folder = arguments.folder
    if not folder.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / folder
    params = json.loads(arguments.params.read_text())
    started = time.time()
    cpu_start = children_cpu()
    result = budget(ngspice.corner_header(), ngspice.corner_netlist(), folder, params,
                    arguments.jobs or ngspice.jobs_default(), arguments.plot)
    print("# estimate from ISF and .noise sensitivities: ngspice has no periodic noise analysis and its devices are"
          " silent in transient")
    print(f"# vco at band {result['lock']['band']}, trim {result['lock']['trim']}, vtune {result['lock']['vtune']:.3f} V,"
          f" {result['vco_f0_hz'] / 1e9:.4f} GHz, {result['vco_amp_v']:.3f} V differential peak,"
          f" {result['vco_power_w'] * 1e3:.2f} mW; loop {result['loop']['bw_mhz']:.2f} MHz, {result['loop']['pm_deg']:.1f} deg")
    source = "the parameter file" if result["pushing_from_params"] else "its limit, as the parameter file holds none"
    print(f"# pushing {result['pushing_hz_per_v'] / 1e6:.1f} MHz/V from {source}; vbm and vba gains"
          f" {result['line_gains_hz_per_v']['vbm'] / 1e6:.1f} and {result['line_gains_hz_per_v']['vba'] / 1e6:.1f}"
          f" MHz/V from stepped runs, vbv {result['line_gains_hz_per_v']['vbv'] / 1e6:.1f} MHz/V from its share of Kvco")
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    print(f"vco_fom_db = {result['vco_fom_db']:.2f}")
    print(f"vco_pn_dbc_1mhz = {result['vco_pn_dbc_1mhz']:.2f}")
    for name, value in sorted(result["sources"].items(), key=lambda item: -item[1]):
        print(f"jitter_{name}_ps = {value:.4f}")
    for group, value in result["groups_ps"].items():
        print(f"# {group}: {value:.3f} ps against {ALLOCATION_PS.get(group, 0):.2f} ps allocated")
    print(f"# output path ({ALLOCATION_PS['output']:.2f} ps allocated) is not estimated here;"
          f" the limit is {JITTER_LIMIT_PS} ps")
    print("# aux_pair_share_vco_pct: the auxiliary pair's share of the free-running vco's phase noise at 1 MHz;"
          " aux_pair_share_pct: its share of the integrated jitter variance")
    print(f"aux_pair_share_vco_pct = {100 * result['aux_pair_share_vco']:.1f}")
    print(f"aux_pair_share_pct = {100 * result['aux_pair_share']:.2f}")
    print(f"ngspice_cpu_s = {children_cpu() - cpu_start:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


def children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, RuntimeError, loopfilter.LoopError, KeyError, OSError, ValueError) as problem:
        print(f"budget: {problem}", file=sys.stderr)
        sys.exit(2)
