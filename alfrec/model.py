"""Rail model of the front end"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.optimize import brentq

from alfrec import waveform
from alfrec.charge import BAND, CYCLES, HORIZON, TAIL
from alfrec.waveform import MeasurementError, figure, progress

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")

FREQUENCY = 915e6
OMEGA = 2 * math.pi * FREQUENCY
STAGES = 4
SOURCE_OHMS = 50.0
SERIES_HENRY = 54e-9
SERIES_Q = 40.0
PAD_FARAD = 100e-15

# Multiplier block runs
# Up to 0.85 V at rfin the multiplier drives the two loads of the model's figures, 1 Mohm and
# 50 kohm, so that each V0 and R0 is the chord through the rails that the figures use. Above that
# the rail would pass the clamp, so it is held near the clamped range from a source through a
# small resistor instead. Near turn-on (0.3 to 0.4 V) the pump is a current source of nanoamps,
# which neither 50 kohm nor 10 Mohm tells apart from 1 Mohm at ss, so the second point there holds
# the rail through 100 kohm at 0.2 V above the 1 Mohm point's rail (ABOVE). Each entry is (held
# level, resistor, preset rail).
ABOVE = "above"
LOW_STEP = 0.2
BLOCK_POINTS = {
    0.3: ((0.0, 1e6, 0.007), (ABOVE, 100e3, None)),
    0.325: ((0.0, 1e6, 0.02), (ABOVE, 100e3, None)),
    0.35: ((0.0, 1e6, 0.04), (ABOVE, 100e3, None)),
    0.4: ((0.0, 1e6, 0.14), (ABOVE, 100e3, None)),
    0.55: ((0.0, 1e6, 0.7), (0.0, 50e3, 0.3)),
    0.7: ((0.0, 1e6, 1.8), (0.0, 50e3, 0.6)),
    0.85: ((0.0, 1e6, 2.5), (0.0, 50e3, 0.9)),
    1.05: ((1.0, 10e3, 1.6), (2.8, 10e3, 2.95)),
    1.5: ((1.6, 300.0, 1.75), (3.1, 300.0, 3.2)),
    2.2: ((1.6, 300.0, 2.05), (3.3, 300.0, 3.65)),
}
AMPLITUDES = tuple(sorted(BLOCK_POINTS))

# The agreement points sit between 0.55 and 1.05 V at rfin at every corner, and the rail is
# interpolated between neighbouring amplitudes only, so the agreement bench fits those alone.
# The -20 dBm point lies between 0.32 and 0.35 V, where the pump's current triples every 25 mV.
AGREEMENT_AMPLITUDES = (0.55, 0.7, 0.85, 1.05)
# The model's own figures (-10 dBm and the 1.8 V sensitivity) lie above 0.55 V, and 0.4 V keeps a
# figure for a match that delivers less; the sweep and the yield reach down to -20 dBm and take
# every amplitude.
FIGURE_AMPLITUDES = tuple(amplitude for amplitude in AMPLITUDES if amplitude >= 0.4)
LOW_AMPLITUDES = (0.3, 0.325, 0.35, 0.4)
FIRST_STOP = 0.7e-6
NEXT_STOP = 0.6e-6
WINDOW_CYCLES = 183
BLOCK_CYCLES = 366
BLOCK_TRIES = 5
BLOCK_DRIFT = 0.01
BLOCK_FLOOR = 0.5e-9
MIN_CURRENT_SPLIT = 0.2
DEAD_CURRENT = 1e-9
PUMP_NODES = ("a1", "a2", "a3", "a4", "b1", "b2", "b3")
STATE_NODES = ("rail", *PUMP_NODES)
MULTIPLIER_COLUMNS = ["v(rail)"] + [f"v(xmult.{node})" for node in PUMP_NODES]

# Near turn-on the pump's slowest internal mode lasts 5 to over 100 us (3 pF pump capacitors
# through diodes that carry nanoamps), so these block runs start from the settled nodes of a
# recorded run (PRESETS) and are judged over 1 us windows: the rail current's change between the
# last two windows, carried over 30 us, must stay within 1 % and 0.25 nA, plus what a 2 uV scatter
# of a 1 us mean of the rail makes of it through the load (1 us means at tt, 0.35 V, held through
# 100 kohm, scatter by about 1 uV), or below turn-on both windows must carry under half a nanoamp
# after an extrapolation. A run that drifts is rerun for 16 us from the fixed point that minimal
# polynomial extrapolation finds in its last seven 2 us means.
SLOW_BELOW = 0.5
SLOW_OHMS = 1e6
SLOW_WINDOW_CYCLES = 915
SLOW_LEAD = 1e-6
SLOW_CHECK = 3e-6
SLOW_FIRST = 16e-6
SLOW_TRIES = 4
SLOW_HORIZON = 30e-6
SLOW_FLOOR = 0.25e-9
SLOW_SCATTER = 2e-6
SLOW_SNAPSHOTS = 7
PRESETS = os.path.join(DECKS, "presets.json")


def slow_point(amplitude, ohms):
    """A block point judged as a slow run: near turn-on, or into 1 Mohm, where the rail's 10 pF
    with the pump makes a mode of 4 to 6 us, so a 0.7 us run reads back its preset rail and still
    passes the halves test."""
    return amplitude < SLOW_BELOW or ohms >= SLOW_OHMS

# Rail loads and mismatch
SWEEP_STOP = 3.6
SWEEP_STEP = 0.01
MISMATCH_DIODES = 40
MISMATCH_CURRENT = 10e-6

# Regulated output: the logic's loads, the window of a regulated vout, and the level that tells
# the regulator on in a sweep
LOGIC_LOADS = ((1e-6, "1"), (5e-6, "5"))
REGULATOR_HELD_ABOVE = 2.0
VOUT_MIN = 1.122
VOUT_MAX = 1.278
VOUT_ENABLED = 0.6

# Figures of the model
TARGET_RAIL = 1.8
TARGET_LOAD = 1e6
SEARCH_DBM = (-30.0, 0.0)

# Whole front end: load capacitor and run length per point
# Each short run starts from its recorded settled state (benches/model/presets.json, written by
# `make model-presets`), so a state gone stale shows as a moving end window and gives no figure.
# Recording runs the point for record_stop from the model's answer and extrapolates until a run
# of the checking length is flat.
FRONTEND_POINTS = (
    {"figure": "err_pct", "label": "m10dbm", "pin_dbm": -10.0, "rload": 1e6, "cload": "10p",
     "stop": 3.5e-6, "record_stop": 8e-6, "record_tries": 4, "ripple": True},
    {"figure": "err_50k_pct", "label": "50k", "pin_dbm": -10.0, "rload": 50e3, "cload": "10p",
     "stop": 2.5e-6, "record_stop": 8e-6, "record_tries": 4},
)

# -10 dBm into 1 Mohm with the logic drawing 5 uA from vout beside its 100 pF (regload bench)
REGLOAD_POINT = {"figure": "err_pct", "label": "regload", "pin_dbm": -10.0, "rload": 1e6, "cload": "10p",
                 "iload": 5e-6, "cout": "100p", "stop": 3.5e-6, "record_stop": 12e-6, "record_tries": 5}

# The -20 dBm point, near turn-on, where the rail settles over tens of microseconds: the run
# starts from the recorded settled rail and pump nodes (PRESETS) and lasts 3.5 us; recording
# reruns it for 12 us from the extrapolated fixed point until the end window is flat.
LOW_POINTS = (
    {"figure": "err_m20dbm_pct", "label": "m20dbm", "pin_dbm": -20.0, "rload": 1e6, "cload": "10p",
     "stop": 3.5e-6, "record_stop": 12e-6, "record_tries": 5},
)


# ---- Model ----

def source_amplitude(pin_dbm):
    """Open-circuit amplitude of a 50 ohm source that has pin_dbm available."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


def series_impedance():
    """Source resistance and the Q 40 inductor in series."""
    reactance = OMEGA * SERIES_HENRY
    return SOURCE_OHMS + reactance / SERIES_Q + 1j * reactance


def rfin_amplitude(vsource, shunt):
    """Amplitude at rfin for a source amplitude and the total shunt admittance at rfin."""
    return abs(vsource / (1 + series_impedance() * shunt))


def thevenin(points, stages=STAGES):
    """V0 and R0 of Vout = n (V0 - R0 Iout) through two (rail, current) points."""
    (rail_a, current_a), (rail_b, current_b) = points
    split = abs(current_a - current_b)
    if split < MIN_CURRENT_SPLIT * max(abs(current_a), abs(current_b)) or split <= 0:
        raise MeasurementError(
            f"ill-conditioned fit, the two points carry {current_a * 1e6:.4g} and "
            f"{current_b * 1e6:.4g} uA")
    r0 = (rail_b - rail_a) / (stages * (current_a - current_b))
    v0 = rail_a / stages + r0 * current_a
    if not (r0 > 0 and v0 > 0):
        raise MeasurementError(f"ill-conditioned fit, V0 {v0:.4g} V and R0 {r0:.4g} ohm")
    return v0, r0


def closed_form_rail(v0, r0, rload, stages=STAGES):
    return v0 / (r0 / rload + 1 / stages)


def settled_rail(v0, r0, rload, other=None, stages=STAGES, ceiling=None):
    """Rail where Vout = n (V0 - R0 (Vout/RL + other(Vout)))."""
    if v0 <= 0:
        return 0.0

    def excess(rail):
        drawn = rail / rload + (other(rail) if other else 0.0)
        return rail - stages * (v0 - r0 * drawn)

    top = stages * v0
    if ceiling is not None and top > ceiling:
        if excess(ceiling) < 0:
            raise MeasurementError(f"the rail would pass {ceiling} V, beyond the swept loads")
        top = ceiling
    if excess(top) <= 0:
        return top
    return brentq(excess, 0.0, top, xtol=1e-7)


@dataclass
class Fit:
    corner: str
    amplitudes: list
    v0: list
    r0: list
    conductance: list
    conductance_slope: list
    susceptance: list
    susceptance_slope: list
    cmim_farad: float
    sweep_rail: list
    clamp_current: list
    quiescent_current: list
    vt_sigma: float
    points: list = field(default_factory=list)
    regulated: list = field(default_factory=list)

    def save(self, path):
        with open(path, "w", encoding="ascii") as stream:
            json.dump(asdict(self), stream, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path, "r", encoding="ascii") as stream:
                return cls(**json.load(stream))
        except (OSError, ValueError, TypeError) as error:
            raise MeasurementError(f"{path}: no fit ({error})") from None

    def check(self, amplitude):
        low, high = self.amplitudes[0], self.amplitudes[-1]
        if not low <= amplitude <= high:
            raise MeasurementError(
                f"amplitude {amplitude:.4f} V is outside the fitted {low} to {high} V")

    def at(self, name, amplitude):
        """A fitted quantity between amplitudes, R0 on a log scale because it falls exponentially
        near turn-on, the rest linearly."""
        self.check(amplitude)
        if name == "r0":
            return float(np.exp(np.interp(amplitude, self.amplitudes, np.log(self.r0))))
        return float(np.interp(amplitude, self.amplitudes, getattr(self, name)))

    def admittance(self, amplitude, current):
        """Input admittance of the multiplier at an amplitude and rail current."""
        conductance = self.at("conductance", amplitude) + self.at("conductance_slope", amplitude) * current
        susceptance = self.at("susceptance", amplitude) + self.at("susceptance_slope", amplitude) * current
        return conductance + 1j * susceptance

    def other_current(self, rail):
        """Current of the clamp, reference, divider and comparator at a rail."""
        if not 0 <= rail <= self.sweep_rail[-1]:
            raise MeasurementError(f"rail {rail:.4f} V is outside the swept 0 to {self.sweep_rail[-1]} V")
        return float(np.interp(rail, self.sweep_rail, self.clamp_current)
                     + np.interp(rail, self.sweep_rail, self.quiescent_current))

    def rail_at(self, amplitude, rload, v0_shift=0.0, other=None):
        other = other or self.other_current
        rail = settled_rail(self.at("v0", amplitude) + v0_shift, self.at("r0", amplitude), rload,
                            other, ceiling=self.sweep_rail[-1])
        return rail, rail / rload + other(rail)

    def solve(self, pin_dbm, rload, v0_shift=0.0, other=None):
        """Amplitude at rfin, settled rail and rail current for an input and a load."""
        vsource = source_amplitude(pin_dbm)
        fixed = 1j * OMEGA * (PAD_FARAD + self.cmim_farad)

        def mismatch(amplitude):
            _, current = self.rail_at(amplitude, rload, v0_shift, other)
            return rfin_amplitude(vsource, fixed + self.admittance(amplitude, current)) - amplitude

        low, high = self.amplitudes[0], self.amplitudes[-1]
        if mismatch(low) < 0 or mismatch(high) > 0:
            raise MeasurementError(
                f"{pin_dbm:g} dBm into {rload:g} ohm puts rfin outside the fitted {low} to {high} V")
        amplitude = brentq(mismatch, low, high, xtol=1e-6)
        rail, current = self.rail_at(amplitude, rload, v0_shift, other)
        return amplitude, rail, current

    def logic(self, iload):
        """The swept rail currents and vout of the regulator with the logic's load iload."""
        for entry in self.regulated:
            if math.isclose(entry["iload"], iload, rel_tol=1e-6):
                return entry
        raise MeasurementError(f"no regulator sweep with {iload * 1e6:g} uA on vout")

    def enable_levels(self, iload):
        """Rail at which the regulator turns on going up and off coming down, with iload."""
        entry = self.logic(iload)
        up = np.flatnonzero(np.asarray(entry["vout_up"]) > VOUT_ENABLED)
        down = np.flatnonzero(np.asarray(entry["vout_down"]) > VOUT_ENABLED)
        if not len(up) or not len(down):
            raise MeasurementError(f"the regulator never turns on in the {iload * 1e6:g} uA sweep")
        return entry["rail_up"][up[0]], entry["rail_down"][down[-1]]

    def regulated_solve(self, pin_dbm, rload, iload):
        """Rail and vout with the regulator on and iload on vout, or None where the rail never
        reaches the regulator's on level or cannot hold vout in its window under the load."""
        entry = self.logic(iload)
        turn_on, _ = self.enable_levels(iload)

        # Reach the on level with the regulator still off
        if self.solve(pin_dbm, rload)[1] < turn_on:
            return None

        # Settle with the regulator on, on the sweep that came down from the top
        rail_down = np.asarray(entry["rail_down"])[::-1]
        current_down = np.asarray(entry["current_down"])[::-1]
        vout_down = np.asarray(entry["vout_down"])[::-1]

        def drawn(rail):
            return float(np.interp(rail, self.sweep_rail, self.clamp_current)
                         + np.interp(rail, rail_down, current_down))

        rail = self.solve(pin_dbm, rload, other=drawn)[1]
        vout = float(np.interp(rail, rail_down, vout_down))
        if not VOUT_MIN <= vout <= VOUT_MAX:
            return None
        return rail, vout

    def regulated_sensitivity(self, iload, rload=TARGET_LOAD):
        """Lowest input in dBm that holds vout in its window with iload on it."""
        low, high = SEARCH_DBM
        low = self.lowest_input(rload, low, high)
        if self.regulated_solve(high, rload, iload) is None:
            raise MeasurementError(f"vout is not regulated with {iload * 1e6:g} uA up to {high:.2f} dBm")
        if self.regulated_solve(low, rload, iload) is not None:
            raise MeasurementError(f"vout is regulated with {iload * 1e6:g} uA at {low:.2f} dBm, the "
                                   "lowest fitted input")
        for _ in range(40):
            middle = (low + high) / 2
            if self.regulated_solve(middle, rload, iload) is None:
                low = middle
            else:
                high = middle
            if high - low < 1e-3:
                break
        return high

    def sensitivity(self, rail=TARGET_RAIL, rload=TARGET_LOAD):
        """Lowest input in dBm that holds the rail at a level into a load."""
        def margin(pin_dbm):
            return self.solve(pin_dbm, rload)[1] - rail

        low, high = SEARCH_DBM
        low = self.lowest_input(rload, low, high)
        if margin(low) > 0:
            raise MeasurementError(f"the rail exceeds {rail} V at {low:.2f} dBm, the lowest fitted input")
        if margin(high) < 0:
            raise MeasurementError(f"the rail stays below {rail} V up to {high:.2f} dBm")
        return brentq(margin, low, high, xtol=1e-4)

    def lowest_input(self, rload, low, high):
        """Lowest input whose amplitude at rfin lies inside the fitted range."""
        def inside(pin_dbm):
            try:
                self.solve(pin_dbm, rload)
            except MeasurementError:
                return False
            return True

        if not inside(high):
            raise MeasurementError(f"{high:g} dBm is outside the fitted range")
        if inside(low):
            return low
        for _ in range(40):
            middle = (low + high) / 2
            if inside(middle):
                high = middle
            else:
                low = middle
        return high

    def v0_sigma(self):
        """Spread of V0 from 2n independent diode drops."""
        return math.sqrt(2 * STAGES) * self.vt_sigma / STAGES


# ---- Block-run results ----

def fundamental(time, values, start, stop):
    """Complex amplitude at FREQUENCY over a window of whole cycles."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16 * BLOCK_CYCLES:
        raise MeasurementError(f"too few samples for the fundamental between {start} and {stop} s")
    phase = np.exp(-1j * OMEGA * time[keep])
    return 2 * np.trapezoid(values[keep] * phase, time[keep]) / (stop - start)


def block_point(path, hold, ohms):
    """Rail, rail current and input admittance of one multiplier block run."""
    wave = waveform.read(path, ["v(rail)", "i(vrf)", "v(rfin)"])
    stop = float(wave.time[-1])
    period = 1 / FREQUENCY
    start = stop - BLOCK_CYCLES * period
    middle = stop - BLOCK_CYCLES // 2 * period
    if start < wave.time[0]:
        raise MeasurementError(f"{path}: shorter than {BLOCK_CYCLES} cycles")

    # check that the rail current is settled
    rail = waveform.window_mean(wave.time, wave["v(rail)"], start, stop)
    first = (waveform.window_mean(wave.time, wave["v(rail)"], start, middle) - hold) / ohms
    second = (waveform.window_mean(wave.time, wave["v(rail)"], middle, stop) - hold) / ohms
    settled = abs(second - first) <= BLOCK_DRIFT * abs(first + second) / 2 + BLOCK_FLOOR

    # take the fundamental of the current into the multiplier
    voltage = fundamental(wave.time, wave["v(rfin)"], start, stop)
    current = -fundamental(wave.time, wave["i(vrf)"], start, stop)
    admittance = current / voltage
    return {"rail": rail, "current": (rail - hold) / ohms, "amplitude": abs(voltage),
            "conductance": admittance.real, "susceptance": admittance.imag,
            "settled": settled, "halves": (first, second)}


def extrapolated_nodes(path):
    """Each pump node's final mean, extrapolated from three equal windows at the run's end."""
    wave = waveform.read(path, MULTIPLIER_COLUMNS)
    stop = float(wave.time[-1])
    span = WINDOW_CYCLES / FREQUENCY
    if stop - 3 * span < wave.time[0]:
        raise MeasurementError(f"{path}: shorter than three windows of {WINDOW_CYCLES} cycles")
    nodes = {}
    for column, name in zip(MULTIPLIER_COLUMNS, STATE_NODES):
        means = [waveform.window_mean(wave.time, wave[column], stop - (3 - k) * span,
                                      stop - (2 - k) * span) for k in range(3)]
        nodes[name] = aitken(*means)
    return nodes


def aitken(first, second, third):
    """Limit of a geometric approach through three equally spaced means."""
    step, last = second - first, third - second
    if step == 0 or last == 0 or last / step <= 0 or last / step >= 0.9:
        return third
    return third + last * (last / step) / (1 - last / step)


def extrapolated_state(snapshots):
    """Fixed point of a linear iteration through equally spaced snapshots of the node means
    (minimal polynomial extrapolation)."""
    states = np.asarray(snapshots, dtype=float)
    if states.ndim != 2 or len(states) < 3:
        raise MeasurementError("extrapolation needs at least three snapshots")
    steps = np.diff(states, axis=0).T
    order = steps.shape[1] - 1
    weights, *_ = np.linalg.lstsq(steps[:, :order], -steps[:, order], rcond=None)
    weights = np.append(weights, 1.0)
    if abs(weights.sum()) < 1e-12:
        raise MeasurementError("extrapolation has no fixed point")
    return (weights / weights.sum()) @ states[:order + 1]


def pairs(means, count=SLOW_SNAPSHOTS):
    """The last count means over two windows each, which damps what the first microseconds
    after a preset leave behind."""
    means = np.asarray(means)
    paired = len(means) // 2
    joined = (means[len(means) - 2 * paired::2] + means[len(means) - 2 * paired + 1::2]) / 2
    return joined[-count:]


def node_state(values):
    """The rail and pump nodes as a preset, from values in STATE_NODES order."""
    return dict(zip(STATE_NODES, (float(value) for value in values)))


def window_means(path, columns, span, lead):
    """Means of each column over whole windows of span from lead to the run's end, one row a
    window."""
    wave = waveform.read(path, columns)
    stop = float(wave.time[-1])
    count = int((stop - lead) / span + 1e-6)
    if count < 2:
        raise MeasurementError(f"{path}: shorter than two windows of {span * 1e6:g} us after {lead * 1e6:g} us")
    edges = stop - span * np.arange(count, -1, -1)
    means = []
    for column in columns:
        running = waveform.integral(wave.time, wave[column])
        means.append(np.diff(waveform.integral_at(wave.time, wave[column], running, edges)) / span)
    return wave, np.array(means).T


_PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_printed(text, names, source):
    """Values that a deck echoed as name = number, each exactly once."""
    values = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in values:
                raise MeasurementError(f"{source}: {key} printed twice")
            try:
                values[key] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{source}: {key} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasurementError(f"{source}: a printed value is not finite")
    return values


# ---- Simulation ----

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"Unable to find definition|Unknown model type|Unable to open")


class Simulator:
    """Writes decks from the templates and runs ngspice one at a time in the run's folder."""

    def __init__(self, folder, header, netlist, timeout=900):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.timeout = timeout
        self.cpu = 0.0
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise MeasurementError(f"{path}: no such file")

    def deck(self, template, name, values, header=None):
        with open(os.path.join(DECKS, template), "r", encoding="ascii") as stream:
            text = stream.read()
        values = {"HEADER": header or self.header, "NETLIST": self.netlist, "ROOT": ROOT, **values}
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z][A-Z0-9]*@", text)
        if left:
            raise MeasurementError(f"{template}: no value for {', '.join(sorted(set(left)))}")
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w", encoding="ascii") as stream:
            stream.write(text)
        return path

    def run(self, deck):
        log = os.path.splitext(deck)[0] + ".log"
        before = os.times()
        try:
            with open(log, "w", encoding="ascii") as stream:
                status = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=stream,
                                        stderr=subprocess.STDOUT, timeout=self.timeout).returncode
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{deck}: no result within {self.timeout} s") from None
        after = os.times()
        spent = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.cpu += spent
        with open(log, "r", encoding="ascii", errors="replace") as stream:
            text = stream.read()
        errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
        if status != 0 or errors:
            raise MeasurementError(f"{deck}: ngspice failed (status {status}): {'; '.join(errors[:3])}")
        progress(f"ran {os.path.basename(deck)} in {spent:.1f} CPU-s")
        return text


def mismatch_header(header, folder):
    """The corner's header with the kit's mismatch sections of the MOS libraries."""
    with open(header, "r", encoding="ascii") as stream:
        text = stream.read()
    text, count = re.subn(r"(cornerMOS(?:lv|hv)\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text, flags=re.M)
    if count != 2:
        raise MeasurementError(f"{header}: found {count} MOS library lines, expected 2")
    path = os.path.join(folder, "header_mismatch.spice")
    with open(path, "w", encoding="ascii") as stream:
        stream.write(text)
    return path


def equal_steps(level):
    """Pump nodes in equal shares of the rail, their open-circuit pattern."""
    nodes = {"rail": level}
    for k in range(1, 5):
        nodes[f"a{k}"] = (2 * k - 1) * level / 8
        if k < 4:
            nodes[f"b{k}"] = k * level / 4
    return nodes


def multiplier_run(simulator, run_name, amplitude, hold, ohms, nodes, stop, start):
    """One multiplier block run from preset nodes; its data file and its measured point."""
    values = {key.upper(): f"{nodes[key]:.6f}" for key in STATE_NODES}
    deck = simulator.deck("multiplier.sp", run_name, {
        "AMPLITUDE": amplitude, "HOLD": hold, "OHMS": f"{ohms:g}", "STOP": f"{stop:.4e}",
        "START": f"{start:.6e}", "DATA": run_name + ".dat", **values})
    simulator.run(deck)
    path = os.path.join(simulator.folder, run_name + ".dat")
    return path, block_point(path, hold, ohms)


def block_run(simulator, name, amplitude, hold, ohms, rail):
    """One load at one amplitude, rerun from extrapolated presets until it settles."""
    preset = equal_steps(rail)
    stop = FIRST_STOP
    for attempt in range(1, BLOCK_TRIES + 1):
        run_name = f"{name}_{attempt}"
        start = stop - 3 * WINDOW_CYCLES / FREQUENCY - 2e-9
        path, point = multiplier_run(simulator, run_name, amplitude, hold, ohms, preset, stop, start)
        if point["settled"]:
            return point
        first, second = point["halves"]
        progress(f"{run_name}: halves {first * 1e6:.5f} and {second * 1e6:.5f} uA, rerun from "
                 "extrapolated nodes")
        preset = extrapolated_nodes(path)
        stop = NEXT_STOP
    raise MeasurementError(
        f"{name}: rail current not settled after {BLOCK_TRIES} runs, the window's halves read "
        f"{first * 1e6:.5f} and {second * 1e6:.5f} uA")


def preset_key(amplitude, ohms):
    return f"{amplitude:g}/{ohms:g}"


def load_presets(corner, path=PRESETS):
    """Recorded settled states of the slow runs at a corner, empty when none is recorded."""
    try:
        with open(path, "r", encoding="ascii") as stream:
            presets = json.load(stream)
    except OSError:
        progress(f"{path}: no recorded states, the slow runs start from equal steps")
        return {}
    except ValueError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    return presets.get("corners", {}).get(corner, {})


def slow_block_run(simulator, name, amplitude, hold, ohms, rail, preset=None, tries=SLOW_TRIES):
    """One load near turn-on, from a recorded state or equal steps, rerun from the extrapolated
    fixed point until the rail current is flat over 1 us windows."""
    nodes = preset or equal_steps(rail)
    stop = SLOW_CHECK if preset else SLOW_FIRST
    span = SLOW_WINDOW_CYCLES / FREQUENCY
    for attempt in range(1, tries + 1):
        run_name = f"{name}_{attempt}"
        path, point = multiplier_run(simulator, run_name, amplitude, hold, ohms, nodes, stop,
                                     SLOW_LEAD - 2e-9)

        # judge the drift of the rail current between the last two windows
        _, means = window_means(path, MULTIPLIER_COLUMNS, span, SLOW_LEAD)
        currents = (means[:, 0] - hold) / ohms
        drift = abs(currents[-1] - currents[-2]) * SLOW_HORIZON / span
        point["state"] = node_state(means[-1])
        dead = max(abs(currents[-1]), abs(currents[-2])) < DEAD_CURRENT / 2 and (preset or attempt > 1)
        allowed = BLOCK_DRIFT * abs(currents[-1]) + SLOW_FLOOR + SLOW_SCATTER / ohms * SLOW_HORIZON / span
        if dead or drift <= allowed:
            return point
        progress(f"{run_name}: the last two windows carry {currents[-2] * 1e9:.4f} and "
                 f"{currents[-1] * 1e9:.4f} nA, rerun from the extrapolated nodes")
        if len(means) >= 6:
            nodes = node_state(extrapolated_state(pairs(means)))
        else:
            nodes = point["state"]
        stop = SLOW_FIRST
    raise MeasurementError(
        f"{name}: rail current not flat after {tries} runs, the last two windows carry "
        f"{currents[-2] * 1e9:.4f} and {currents[-1] * 1e9:.4f} nA")


def block_runs(simulator, amplitudes, presets=None, record=False):
    """Two loads at each amplitude; near turn-on from the recorded states where there are some."""
    presets = presets or {}
    points = []
    for index, amplitude in enumerate(amplitudes):
        pair = []
        for (hold, ohms, rail), suffix in zip(BLOCK_POINTS[amplitude], "ab"):
            name = f"multiplier_{index}_{suffix}"
            if hold == ABOVE:
                hold = rail = pair[0]["rail"] + LOW_STEP
            if slow_point(amplitude, ohms):
                preset = presets.get("block", {}).get(preset_key(amplitude, ohms))
                point = slow_block_run(simulator, name, amplitude, hold, ohms, rail, preset,
                                       tries=2 * SLOW_TRIES if record else SLOW_TRIES)
            else:
                point = block_run(simulator, name, amplitude, hold, ohms, rail)
            if not point["conductance"] > 0:
                raise MeasurementError(
                    f"multiplier_{index}_{suffix}: input conductance {point['conductance']:.4g} S")
            progress(f"amplitude {amplitude} V: rail {point['rail']:.4f} V, {point['current'] * 1e6:.4f} uA, "
                     f"G {point['conductance'] * 1e6:.2f} uS, C {point['susceptance'] / OMEGA * 1e15:.1f} fF")
            pair.append(point)
        points.append((amplitude, *pair))
    return points


def load_runs(simulator):
    """Clamp and quiescent currents against the rail, the regulator's up and down its enable
    window, and the lmatch capacitance."""
    deck = simulator.deck("loads.sp", "loads", {"STOP": SWEEP_STOP, "STEP": SWEEP_STEP,
                                                 "CLAMPDATA": "clamp.dat", "QUIETDATA": "quiet.dat",
                                                 "REGDATA": "regulator.dat"})
    text = simulator.run(deck)
    cmim = read_printed(text, ["cmim_ff"], deck)["cmim_ff"] * 1e-15
    clamp_sweep = waveform.read(os.path.join(simulator.folder, "clamp.dat"), ["v(crail)", "i(vclamp)"],
                                scale="v-sweep")
    quiet_sweep = waveform.read(os.path.join(simulator.folder, "quiet.dat"), ["v(qrail)", "i(vquiet)"],
                                scale="v-sweep")
    rail, clamp = clamp_sweep["v(crail)"], clamp_sweep["i(vclamp)"]
    rail_q, quiet = quiet_sweep["v(qrail)"], quiet_sweep["i(vquiet)"]
    if len(rail) != len(rail_q) or np.max(np.abs(rail - rail_q)) > 1e-6:
        raise MeasurementError(f"{deck}: the two sweeps have different rails")
    expected = int(round(SWEEP_STOP / SWEEP_STEP)) + 1
    if len(rail) != expected or abs(rail[-1] - SWEEP_STOP) > 1e-6:
        raise MeasurementError(f"{deck}: the sweep has {len(rail)} points to {rail[-1]:.4f} V")
    if not 10e-15 < cmim < 1e-12:
        raise MeasurementError(f"{deck}: lmatch capacitance {cmim * 1e15:.4g} fF")
    up, down = regulator_ramps(os.path.join(simulator.folder, "regulator.dat"), rail)

    # with the regulator, each logic load is added where vout is up
    quiet = -quiet
    regulated = []
    for iload, _ in LOGIC_LOADS:
        entry = {"iload": iload}
        for way, (current, vout) in (("up", up), ("down", down)):
            drawn = quiet + current + iload * (vout > VOUT_ENABLED)
            order = slice(None) if way == "up" else slice(None, None, -1)
            entry[f"rail_{way}"] = [float(value) for value in rail[order]]
            entry[f"current_{way}"] = [float(value) for value in drawn[order]]
            entry[f"vout_{way}"] = [float(value) for value in vout[order]]
        regulated.append(entry)
    return cmim, rail, -clamp, quiet, regulated


def regulator_ramps(path, rail):
    """The regulator's current and vout on the rising and the falling ramp, at the sweep's rails."""
    wave = waveform.read(path, ["v(rrail)", "i(vregsense)", "v(rvout)"])
    ramp = wave["v(rrail)"]
    top = int(np.argmax(ramp))
    branches = []
    for part in (slice(0, top + 1), slice(top, None)):
        level = ramp[part]
        order = np.argsort(level, kind="stable")
        level = level[order]
        if level[0] > rail[0] + 1e-3 or level[-1] < rail[-1] - 1e-3:
            raise MeasurementError(f"{path}: the ramp covers {level[0]:.3f} to {level[-1]:.3f} V, "
                                   f"not the swept {rail[0]:.3f} to {rail[-1]:.3f} V")
        current = np.interp(rail, level, wave["i(vregsense)"][part][order])
        vout = np.interp(rail, level, wave["v(rvout)"][part][order])
        branches.append((current, vout))
    return branches


def mismatch_run(simulator):
    """Spread of the drop of one diode at a fixed current over fixed-seed mismatch draws."""
    header = mismatch_header(simulator.header, simulator.folder)
    lines = []
    for index in range(MISMATCH_DIODES):
        lines.append(f"Idiode{index} 0 s{index} DC {MISMATCH_CURRENT}")
        lines.append(f"Xdiode{index} 0 0 s{index} 0 sg13_hv_pmos w=50u l=0.5u ng=6 "
                     "as=9.5p ad=12.0p ps=52.28u pd=69.55u")
    names = [f"vd{index}" for index in range(MISMATCH_DIODES)]
    prints = "\n".join(f"let vd{index} = v(s{index})\necho \"vd{index} = $&vd{index}\""
                       for index in range(MISMATCH_DIODES))
    deck = simulator.deck("mismatch.sp", "mismatch", {"DIODES": "\n".join(lines), "PRINTS": prints},
                          header=header)
    text = simulator.run(deck)
    drops = np.array(list(read_printed(text, names, deck).values()))
    if len(np.unique(np.round(drops, 9))) < MISMATCH_DIODES // 2:
        raise MeasurementError(f"{deck}: the diodes did not draw their own mismatch")
    return float(np.std(drops, ddof=1)), float(np.mean(drops))


def fit_corner(simulator, corner, amplitudes=AMPLITUDES, presets=None, record=False):
    """Fit V0, R0, the input admittance and the rail's other loads at the run's corner."""
    cmim, rail, clamp, quiet, regulated = load_runs(simulator)
    progress(f"lmatch {cmim * 1e15:.2f} fF, other loads {(clamp[200] + quiet[200]) * 1e9:.1f} nA at {rail[200]:.2f} V")
    sigma, drop = mismatch_run(simulator)
    progress(f"diode drop {drop:.4f} V at {MISMATCH_CURRENT * 1e6:g} uA, sigma {sigma * 1e3:.3f} mV")

    rows = {"v0": [], "r0": [], "conductance": [], "conductance_slope": [],
            "susceptance": [], "susceptance_slope": []}
    points = []
    for amplitude, first, second in block_runs(simulator, amplitudes, presets, record):
        points.append({"amplitude": amplitude, "first": first, "second": second})

        # Take an amplitude below turn-on as no output
        # Under a nanoamp gives no usable chord, so V0 is zero there and the admittance is the mean.
        if max(abs(first["current"]), abs(second["current"])) < DEAD_CURRENT:
            rows["v0"].append(0.0)
            rows["r0"].append(None)
            for part in ("conductance", "susceptance"):
                rows[part].append((first[part] + second[part]) / 2)
                rows[part + "_slope"].append(0.0)
            progress(f"amplitude {amplitude} V: below turn-on, {first['current'] * 1e9:.3f} and "
                     f"{second['current'] * 1e9:.3f} nA")
            continue

        v0, r0 = thevenin([(first["rail"], first["current"]), (second["rail"], second["current"])])
        split = first["current"] - second["current"]
        rows["v0"].append(v0)
        rows["r0"].append(r0)
        for part in ("conductance", "susceptance"):
            slope = (first[part] - second[part]) / split
            rows[part].append(first[part] - slope * first["current"])
            rows[part + "_slope"].append(slope)
        progress(f"amplitude {amplitude} V: V0 {v0:.4f} V, R0 {r0 / 1e3:.2f} kohm")

    # check the live amplitudes and give the dead ones the first live R0
    live = [index for index, r0 in enumerate(rows["r0"]) if r0 is not None]
    if len(live) < 3 or live != list(range(live[0], len(amplitudes))):
        raise MeasurementError(f"ill-conditioned fit, only amplitudes {[amplitudes[i] for i in live]} "
                               "deliver current")
    # Near turn-on the chords run through different rails, so V0 alone need not rise, but the
    # pump's short-circuit current must
    if np.any(np.diff([rows["v0"][index] / rows["r0"][index] for index in live]) <= 0):
        raise MeasurementError("ill-conditioned fit, V0/R0 does not rise with the amplitude")
    for index in range(live[0]):
        rows["r0"][index] = rows["r0"][live[0]]
    return Fit(corner=corner, amplitudes=list(amplitudes), cmim_farad=cmim,
               sweep_rail=[float(value) for value in rail],
               clamp_current=[float(value) for value in clamp],
               quiescent_current=[float(value) for value in quiet],
               vt_sigma=sigma, points=points, regulated=regulated, **rows)


def model_figures(fit):
    """Print the model's own figures and return its rail at -10 dBm into 1 Mohm."""
    amplitude, rail, current = fit.solve(-10.0, TARGET_LOAD)
    shift = fit.v0_sigma()
    high = fit.solve(-10.0, TARGET_LOAD, shift)[1]
    low = fit.solve(-10.0, TARGET_LOAD, -shift)[1]
    progress(f"-10 dBm into 1 Mohm: rfin {amplitude:.4f} V, rail current {current * 1e6:.3f} uA")
    figure("vrail_m10dbm", rail)
    figure("vrf_m10dbm", amplitude)
    figure("v0_m10dbm", fit.at("v0", amplitude))
    figure("r0_m10dbm_kohm", fit.at("r0", amplitude) / 1e3)
    figure("vt_sigma_mv", fit.vt_sigma * 1e3)
    figure("rail_sigma_mv", (high - low) / 2 * 1e3)
    figure("sens_dbm", fit.sensitivity())

    # regulated output
    for iload, key in LOGIC_LOADS:
        turn_on, turn_off = fit.enable_levels(iload)
        progress(f"regulator with {iload * 1e6:g} uA: on at {turn_on:.3f} V, off at {turn_off:.3f} V")
        figure(f"sens_reg_{key}ua_dbm", fit.regulated_sensitivity(iload))
    return rail


# ---- Whole front end ----

def frontend_rail(path):
    """Settled rail of a front-end run, by the rule of the charge measurement."""
    wave = waveform.read(path, ["v(rail)"])
    span = CYCLES / FREQUENCY
    wave.require_until(span + TAIL, "averaging over ten RF cycles and the last 2 us")
    time, rail = waveform.moving_average(wave.time, wave["v(rail)"], span)
    mean, slope, drifting = waveform.moving_end(time, rail, TAIL, BAND, HORIZON)
    progress(f"{os.path.basename(path)}: last {TAIL * 1e6:g} us mean {mean:.5f} V, slope {slope * 1e-3:.4f} mV/us")
    if drifting:
        raise MeasurementError(
            f"{path}: the rail still moves at {slope * 1e-3:.3f} mV/us, which would take it out of "
            f"its 1% band within {HORIZON * 1e6:g} us")
    return mean


def frontend_vout(path):
    """Settled vout of a front-end run, by the same rule as the rail."""
    wave = waveform.read(path, ["v(vout)"])
    span = CYCLES / FREQUENCY
    time, vout = waveform.moving_average(wave.time, wave["v(vout)"], span)
    mean, slope, drifting = waveform.moving_end(time, vout, TAIL, BAND, HORIZON)
    progress(f"{os.path.basename(path)}: vout, last {TAIL * 1e6:g} us mean {mean:.5f} V")
    if drifting:
        raise MeasurementError(f"{path}: vout still moves at {slope * 1e-3:.3f} mV/us")
    return mean


def regulator_hold(rail):
    """A switched hold on the regulator's timer, so that on a preset rail above its on level the
    operating point starts it with its soft start over; left to itself, the operating point can
    land in the soft start's current limit, which then charges vout from the rail through the
    whole run. vout is left to the operating point: held 45 mV below its regulated level at ss,
    it sent the loop to full drive and vout to 1.7 V at the release."""
    if rail < REGULATOR_HELD_ABOVE:
        return ""
    return f"Vtimer htimer 0 {rail:.6f}\nStimer htimer xfe.xreg.xcore.timer release 0 hold"


def frontend_deck(simulator, name, point, nodes, stop):
    values = {key.upper(): f"{nodes[key]:.6f}" for key in STATE_NODES}
    logic = ""
    if point.get("iload"):
        logic = f"Ilogic vout 0 {point['iload']:g}\nClogic vout 0 {point['cout']}"
    deck = simulator.deck("frontend.sp", name, {
        "VSOURCE": f"{source_amplitude(point['pin_dbm']):.6f}", "RLOAD": f"{point['rload']:g}",
        "CLOAD": point["cload"], "STOP": f"{stop:.3e}", "DATA": name + ".dat", "LOGIC": logic,
        "REGULATOR": regulator_hold(nodes["rail"]), **values})
    simulator.run(deck)
    return os.path.join(simulator.folder, name + ".dat")


def compare(fit, point, measured):
    modelled = fit.solve(point["pin_dbm"], point["rload"])[1]
    figure(f"vrail_fe_{point['label']}", measured)
    figure(f"vrail_model_{point['label']}", modelled)
    figure(point["figure"], 100 * abs(modelled - measured) / measured)


def regload_compare(fit, point, path):
    """The whole front end with the logic's load against the model's regulated rail."""
    measured, vout = frontend_rail(path), frontend_vout(path)
    figure("vrail_fe", measured)
    figure("vout", vout)
    solved = fit.regulated_solve(point["pin_dbm"], point["rload"], point["iload"])
    if solved is None:
        raise MeasurementError(f"the model holds no regulated vout at {point['pin_dbm']:g} dBm with "
                               f"{point['iload'] * 1e6:g} uA")
    figure("vrail_model", solved[0])
    figure(point["figure"], 100 * abs(solved[0] - measured) / measured)


def rail_compare(fit, point, path):
    compare(fit, point, frontend_rail(path))

    # read vout's ripple, with only the regulator's own capacitance on it
    if point.get("ripple"):
        frontend_vout(path)
        wave = waveform.read(path, ["v(vout)"])
        last = wave.time >= wave.time[-1] - TAIL
        ripple = float(np.ptp(wave["v(vout)"][last]))
        figure("vout_ripple_mv", 1000 * ripple)


def low_start(fit, point):
    """A first state for recording: the 1 Mohm block state nearest the modelled amplitude."""
    amplitude = fit.solve(point["pin_dbm"], point["rload"])[0]
    nearest = min(fit.points, key=lambda entry: abs(entry["amplitude"] - amplitude))
    return dict(nearest["first"]["state"])


def first_state(fit, point):
    """A first state for recording: the block state nearest the modelled amplitude, or with the
    logic's load, equal pump steps of the model's regulated rail."""
    if point.get("iload"):
        solved = fit.regulated_solve(point["pin_dbm"], point["rload"], point["iload"])
        if solved is None:
            raise MeasurementError(f"the model holds no regulated rail for {point['label']}")
        return equal_steps(solved[0])
    return low_start(fit, point)


def settled_runs(simulator, fit, presets, record=False, points=LOW_POINTS, judge=rail_compare):
    """The front end from its recorded state; recording reruns it from the extrapolated fixed
    point until a run of the checking length is flat."""
    span = SLOW_WINDOW_CYCLES / FREQUENCY
    columns = ["v(rail)"] + [f"v(xfe.xmult.{node})" for node in PUMP_NODES]
    recorded = {}
    for point in points:
        name = f"frontend_{point['label']}"
        nodes = presets.get("frontend", {}).get(point["label"])
        if not record:
            if not nodes:
                raise MeasurementError(f"no recorded state for {name} at corner {fit.corner} "
                                       "(make model-presets)")
            judge(fit, point, frontend_deck(simulator, name, point, nodes, point["stop"]))
            continue

        checked = bool(nodes)
        nodes = nodes or first_state(fit, point)
        for attempt in range(1, point["record_tries"] + 1):
            # a recorded state is checked first, then each attempt runs long and extrapolates
            if attempt > 1 or not checked:
                path = frontend_deck(simulator, f"{name}_long_{attempt}", point, nodes, point["record_stop"])
                _, means = window_means(path, columns, span, SLOW_LEAD)
                nodes = node_state(extrapolated_state(pairs(means)))
                progress(f"{name}_long_{attempt}: rail {means[-1][0]:.5f} V at the end, extrapolated "
                         f"{nodes['rail']:.5f} V")
            try:
                judge(fit, point, frontend_deck(simulator, f"{name}_check_{attempt}", point, nodes,
                                                point["stop"]))
            except MeasurementError as error:
                progress(f"{name}_check_{attempt}: {error}")
                continue
            recorded[point["label"]] = nodes
            break
        else:
            raise MeasurementError(f"{name}: no flat run after {point['record_tries']} extrapolations")
    return recorded


def record_presets(path, fit, frontend=None, blocks=True):
    """Write the settled states of the slow block runs and of the front end at the corner."""
    block = {}
    for entry in fit.points if blocks else ():
        for (hold, ohms, _), part in zip(BLOCK_POINTS[entry["amplitude"]], ("first", "second")):
            if slow_point(entry["amplitude"], ohms):
                block[preset_key(entry["amplitude"], ohms)] = entry[part]["state"]
    frontend = frontend or {}
    with open(path, "w", encoding="ascii") as stream:
        json.dump({"corner": fit.corner, "block": block, "frontend": frontend}, stream, indent=1)


def merge_presets(paths, out):
    """Merge each corner's recorded states into the presets file that the benches read; a state
    not recorded again is kept."""
    corners = {}
    if os.path.isfile(out):
        with open(out, "r", encoding="ascii") as stream:
            corners = json.load(stream)["corners"]
    for path in paths:
        try:
            with open(path, "r", encoding="ascii") as stream:
                states = json.load(stream)
            kept = corners.setdefault(states["corner"], {"block": {}, "frontend": {}})
            kept["block"].update(states["block"])
            kept["frontend"].update(states["frontend"])
        except (OSError, ValueError, KeyError) as error:
            raise MeasurementError(f"{path}: no recorded states ({error})") from None
    with open(out, "w", encoding="ascii") as stream:
        json.dump({"generator": "written by `make model-presets` (python3 -m alfrec.model --sweep --record, "
                                "--low --record and --frontend --regload --record at each corner, then "
                                "--merge); do not edit",
                   "corners": corners}, stream, indent=1, sort_keys=True)
        stream.write("\n")
    progress(f"wrote {out} with {', '.join(sorted(corners))}")


# ---- Command ----

def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alfrec.model",
        description="Fit the rail model at the run's corner from its own block runs, print its "
                    "figures, or with --frontend or --low check it against the whole front end.")
    parser.add_argument("--frontend", action="store_true",
                        help="fit around the agreement points and compare with the whole front end there")
    parser.add_argument("--low", action="store_true",
                        help="fit near turn-on and compare with the whole front end at -20 dBm into 1 Mohm")
    parser.add_argument("--regload", action="store_true",
                        help="fit around -10 dBm and compare with the whole front end with 5 uA on vout")
    parser.add_argument("--sweep", action="store_true",
                        help="fit every amplitude, near turn-on too, for the sweep and the yield")
    parser.add_argument("--record", action="store_true",
                        help="with --sweep, settle every slow block run and write its state; with --low, "
                             "--frontend or --regload, also the front end at those points")
    parser.add_argument("--merge", nargs="+", metavar="STATES",
                        help="gather the corners' recorded states into the presets file and stop")
    args = parser.parse_args(argv)
    if args.merge:
        merge_presets(args.merge, PRESETS)
        return 0
    if args.record and not (args.low or args.sweep or args.frontend or args.regload):
        parser.error("--record goes with --low, --sweep, --frontend or --regload")

    # collect the run's setting
    folder = environment_path("SIGNOFF_DIR")
    corner = environment_path("SIGNOFF_CORNER")
    simulator = Simulator(folder, environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"))
    presets = load_presets(corner)
    started = time.time()

    # fit, then print the model's own figures or compare it with the transistors
    if args.frontend or args.regload:
        amplitudes = AGREEMENT_AMPLITUDES
    elif args.low:
        amplitudes = LOW_AMPLITUDES
    elif args.sweep:
        amplitudes = AMPLITUDES
    else:
        amplitudes = FIGURE_AMPLITUDES
    fit = fit_corner(simulator, corner, amplitudes, presets, args.record)
    fit.save(os.path.join(folder, "fit.json"))
    if args.frontend or args.regload:
        recorded = {}
        if args.frontend:
            recorded.update(settled_runs(simulator, fit, presets, args.record, FRONTEND_POINTS))
        if args.regload:
            recorded.update(settled_runs(simulator, fit, presets, args.record, (REGLOAD_POINT,),
                                         regload_compare))
        if args.record:
            record_presets(os.path.join(folder, "presets_agreement.json"), fit, recorded, blocks=False)
    elif args.low:
        recorded = settled_runs(simulator, fit, presets, args.record)
        if args.record:
            record_presets(os.path.join(folder, "presets_low.json"), fit, recorded)
    else:
        if args.record:
            record_presets(os.path.join(folder, "presets_sweep.json"), fit)
        model_figures(fit)
    progress(f"{simulator.cpu:.1f} CPU-s of ngspice, {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(main))
