"""Device stress and substrate estimates"""

import argparse
import ast
import itertools
import math
import operator
import os
import re
import sys

import numpy as np
from scipy import special

from alfrec import charge, efficiency, waveform
from alfrec.waveform import MeasurementError, figure, note, progress

GROUNDS = {"0", "gnd"}
NOT_DEVICES = {"cparasitic"}
MOS_TERMINALS = ("d", "g", "s", "b")
TERMINALS = {
    "sg13_hv_nmos": MOS_TERMINALS,
    "sg13_hv_pmos": MOS_TERMINALS,
    "sg13_lv_nmos": MOS_TERMINALS,
    "sg13_lv_pmos": MOS_TERMINALS,
    "cap_cmim": ("plus", "minus"),
    "cap_rfcmim": ("plus", "minus", "body"),
    "rppd": ("end1", "end2", "body"),
    "rhigh": ("end1", "end2", "body"),
    "rsil": ("end1", "end2", "body"),
}
WELL_DEVICE = "sg13_hv_pmos"

# defaults of the kit's sg13_hv_pmos subcircuit
PMOS_DEFAULTS = {"w": 0.35e-6, "l": 0.28e-6, "ng": 1.0, "m": 1.0}

# well and junction geometry in um
STRIP = 0.34
WELL_MARGIN = 1.0
NTAP_STRIP = 1.0

# kit models, and ngspice's band gap where a model gives none
KIT_MODELS = ("ihp-sg13g2", "libs.tech", "ngspice", "models")
DIODE_EG = 1.11
DIODE_EG_TLEV2 = 1.16
GAP1 = 7.02e-4
GAP2 = 1108.0

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15

# settled end of the run, as for the charge's rail
TAIL = charge.TAIL
BAND = charge.BAND
HORIZON = charge.HORIZON

# halves of the averaging window, as for the efficiency
SETTLED = efficiency.SETTLED


_OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow, ast.Mod: operator.mod,
    ast.USub: operator.neg, ast.UAdd: operator.pos,
}
_FUNCTIONS = {
    "sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp,
    "log": math.log, "ln": math.log, "log10": math.log10, "floor": math.floor,
    "ceil": math.ceil, "int": math.trunc, "pow": math.pow,
}
_SPICE_NUMBER = re.compile(
    r"(?<![a-z_\d.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*"
)


def evaluate(text, scope):
    """Value of a SPICE parameter expression, names taken from scope."""
    source = text.strip().strip("'\"").strip()
    if source.startswith("{") and source.endswith("}"):
        source = source[1:-1]
    source = _SPICE_NUMBER.sub(lambda match: repr(waveform.spice_number(match.group(0))), source)
    source = source.replace("^", "**")

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Name):
            if scope.get(node.id) is None:
                raise ValueError(f"unknown parameter {node.id}")
            return scope[node.id]
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in _FUNCTIONS and not node.keywords):
            return float(_FUNCTIONS[node.func.id](*[value(item) for item in node.args]))
        raise ValueError(f"cannot evaluate {text}")

    try:
        return value(ast.parse(source, mode="eval"))
    except (SyntaxError, ValueError, TypeError, ZeroDivisionError, OverflowError):
        return None


class Subcircuit:
    def __init__(self, name, ports, defaults):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.params = []
        self.instances = []


class Instance:
    def __init__(self, kind, name, nodes, target, params):
        self.kind = kind
        self.name = name
        self.nodes = nodes
        self.target = target
        self.params = params


class Device:
    def __init__(self, path, kind, nodes, params):
        self.path = path
        self.kind = kind
        self.nodes = nodes
        self.params = params
        names = TERMINALS.get(kind, ())
        if len(names) != len(nodes):
            names = tuple(f"t{index + 1}" for index in range(len(nodes)))
        self.terminals = names

    def node(self, terminal):
        return self.nodes[self.terminals.index(terminal)]


class Netlist:
    def __init__(self, kit_folder):
        self.kit_folder = kit_folder
        self.subcircuits = {}
        self.top = Subcircuit("", [], [])
        self.models = set()
        self.globals = set()
        self.files = []


_TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")


def tokens(line):
    return _TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def split_params(items):
    positional, params = [], []
    for item in items:
        if item == "params:":
            continue
        if "=" in item:
            key, _, value = item.partition("=")
            params.append((key, value))
        else:
            positional.append(item)
    return positional, params


def logical_lines(path, title):
    """Lines of a SPICE file, continuations joined and comments dropped."""
    try:
        with open(path, "r", encoding="utf-8", errors="replace") as stream:
            raw = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read netlist {path}: {error.strerror}") from None
    if title and raw:
        raw = raw[1:]
    lines = []
    for text in raw:
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        text = re.split(r";|\s\$\s|\s\$$", text, maxsplit=1)[0].strip()
        if text.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + text[1:].strip()
        elif text:
            lines.append(text)
    return lines


def resolve_include(name, including, run_folder, kit_folder):
    name = name.strip("'\"")
    if os.path.isabs(name):
        return name
    for folder in (run_folder, os.path.dirname(including), os.getcwd()):
        if folder and os.path.exists(os.path.join(folder, name)):
            return os.path.join(folder, name)

    # ngspice can find a kit model file by its search path alone
    if kit_folder:
        models = os.path.join(kit_folder, *KIT_MODELS, os.path.basename(name))
        if os.path.exists(models):
            return models
    raise MeasurementError(f"{including}: included file {name} not found")


def inside(path, folder):
    path, folder = os.path.realpath(path), os.path.realpath(folder)
    return os.path.commonpath([path, folder]) == folder


def read_netlist(path, netlist, run_folder, title=True, depth=0):
    if depth > 20:
        raise MeasurementError(f"{path}: includes nest more than 20 deep")
    netlist.files.append(path)
    stack = [netlist.top]
    skipping = None

    for original in logical_lines(path, title):
        line = original.lower()
        words = line.split()
        keyword = words[0]

        # skip control blocks and library sections
        if skipping:
            if keyword == skipping:
                skipping = None
            continue
        if keyword == ".control":
            skipping = ".endc"
            continue
        if keyword == ".lib" and len(words) == 2:
            skipping = ".endl"
            continue
        if keyword == ".end":
            break

        if keyword in (".include", ".inc"):
            if len(words) < 2:
                raise MeasurementError(f"{path}: {keyword} without a file")
            # keep the case of the path, which the file system needs
            included = resolve_include(original.split(None, 1)[1].strip(), path, run_folder,
                                       netlist.kit_folder)
            if netlist.kit_folder and inside(included, netlist.kit_folder):
                progress(f"kit file {included} is not read")
                continue
            read_netlist(included, netlist, run_folder, title=False, depth=depth + 1)
        elif keyword == ".lib":
            progress(f"kit library {' '.join(words[1:])} is not read")
        elif keyword == ".subckt":
            positional, params = split_params(tokens(line)[1:])
            if not positional:
                raise MeasurementError(f"{path}: .subckt without a name")
            subcircuit = Subcircuit(positional[0], positional[1:], params)
            netlist.subcircuits[subcircuit.name] = subcircuit
            stack.append(subcircuit)
        elif keyword == ".ends":
            if len(stack) == 1:
                raise MeasurementError(f"{path}: .ends without .subckt")
            stack.pop()
        elif keyword == ".param":
            _, params = split_params(tokens(line)[1:])
            stack[-1].params.extend(params)
        elif keyword == ".global":
            netlist.globals.update(words[1:])
        elif keyword == ".model" and len(words) > 1:
            netlist.models.add(words[1])
        elif keyword[0] == "x":
            positional, params = split_params(tokens(line))
            if len(positional) < 2:
                raise MeasurementError(f"{path}: instance line with no subcircuit: {line}")
            stack[-1].instances.append(
                Instance("x", positional[0], positional[1:-1], positional[-1], dict(params)))
        elif keyword[0] == "m":
            positional, params = split_params(tokens(line))
            if len(positional) < 6:
                raise MeasurementError(f"{path}: MOS line without four nodes and a model: {line}")
            stack[-1].instances.append(
                Instance("m", positional[0], positional[1:5], positional[5], dict(params)))

    if len(stack) != 1:
        raise MeasurementError(f"{path}: .subckt {stack[-1].name} has no .ends")


def flatten(netlist):
    """Every kit device, with its nodes named as ngspice names them."""
    devices = []
    top_scope = {}
    for key, text in netlist.top.params:
        top_scope[key] = evaluate(text, top_scope)

    def visit(subcircuit, prefix, ports, scope, parents):
        for instance in subcircuit.instances:
            nodes = []
            for node in instance.nodes:
                if node in GROUNDS:
                    nodes.append("0")
                elif node in netlist.globals:
                    nodes.append(node)
                elif node in ports:
                    nodes.append(ports[node])
                else:
                    nodes.append(prefix + node)
            params = {key: evaluate(text, scope) for key, text in instance.params.items()}
            path = prefix + instance.name

            if instance.kind == "x" and instance.target in netlist.subcircuits:
                child = netlist.subcircuits[instance.target]
                if child.name in parents:
                    raise MeasurementError(f"subcircuit {child.name} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise MeasurementError(
                        f"{path} connects {len(nodes)} nodes to {child.name}, "
                        f"which has {len(child.ports)} ports")
                child_scope = dict(top_scope)
                for key, text in child.defaults:
                    child_scope[key] = evaluate(text, child_scope)
                child_scope.update(params)
                for key, text in child.params:
                    child_scope[key] = evaluate(text, child_scope)
                visit(child, path + ".", dict(zip(child.ports, nodes)), child_scope,
                      parents + [child.name])
            elif instance.kind == "x" and instance.target not in NOT_DEVICES:
                devices.append(Device(path, instance.target, nodes, params))
            elif instance.kind == "m" and instance.target not in netlist.models:
                devices.append(Device(path, instance.target, nodes, params))

    visit(netlist.top, "", {}, top_scope, [])
    return devices


def read_model(path, name):
    """Parameters of one .model card of a kit library, as numbers where they are plain."""
    for line in logical_lines(path, title=False):
        line = line.lower()
        words = line.split()
        if len(words) >= 2 and words[0] == ".model" and words[1] == name:
            values = {}
            for key, text in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line):
                text = text.strip("'")
                try:
                    values[key] = float(text)
                    continue
                except ValueError:
                    pass
                # a corner factor on a plain figure, such as 1.660e-19*sgp_mpa_is
                match = re.match(r"^([\d.e+-]+)\s*\*\s*([a-z_]\w*)$", text)
                if match:
                    values[key] = float(match.group(1))
                    values[key + "_factor"] = match.group(2)
            return values
    raise MeasurementError(f"{path}: no model {name}")


def kit_figures(kit_root):
    folder = os.path.join(kit_root, *KIT_MODELS)
    diodes = os.path.join(folder, "diodes.lib")
    bipolars = os.path.join(folder, "sg13g2_hbt_mod.lib")
    for path in (diodes, bipolars):
        if not os.path.isfile(path):
            raise MeasurementError(f"kit model file {path} not found")
    area = read_model(diodes, "dsub_mod")
    edge = read_model(diodes, "dsubedge0_mod")
    pnp = read_model(bipolars, "pnpmpa_mod")
    try:
        figures = {
            "well_is": area["is"], "well_n": area["n"], "well_xti": area.get("xti", 3.0),
            "well_tnom": area.get("tnom", 27.0), "well_tlev": area.get("tlev", 0.0),
            "well_eg": area.get("eg"), "well_gap1": area.get("gap1", GAP1),
            "well_gap2": area.get("gap2", GAP2), "well_jsw": edge["jsw"],
            "pnp_is": pnp["is"], "pnp_nf": pnp["nf"], "pnp_xti": pnp.get("xti", 3.0),
            "pnp_eg": pnp.get("eg", 1.11), "pnp_tnom": pnp.get("tnom", 27.0),
            "well_rs": area["rs"], "well_rsw": edge["rs"], "pnp_re": pnp["re"],
            "pnp_bf": pnp["bf"],
        }
    except KeyError as error:
        raise MeasurementError(f"kit model lacks the figure {error.args[0]}") from None
    figures["pnp_factor"] = pnp.get("is_factor")
    return figures


def diode_saturation(saturation, temperature, kit):
    """ngspice's law for a diode saturation current at another temperature.

    With tlev 2, as in dsub_mod, the band gap follows eg - gap1*T^2/(T + gap2) from 1.16 eV.
    """
    hot = temperature + KELVIN
    nominal = kit["well_tnom"] + KELVIN
    emission = kit["well_n"]
    if kit["well_tlev"] == 2:
        start = kit["well_eg"] if kit["well_eg"] is not None else DIODE_EG_TLEV2

        def gap(kelvin):
            return start - kit["well_gap1"] * kelvin * kelvin / (kelvin + kit["well_gap2"])

        exponent = (gap(nominal) / (emission * BOLTZMANN_OVER_Q * nominal)
                    - gap(hot) / (emission * BOLTZMANN_OVER_Q * hot))
    else:
        start = kit["well_eg"] if kit["well_eg"] is not None else DIODE_EG
        exponent = (hot / nominal - 1) * start / (emission * BOLTZMANN_OVER_Q * hot)
    return saturation * math.exp(exponent + kit["well_xti"] / emission * math.log(hot / nominal))


def bipolar_saturation(saturation, temperature, nominal, xti, gap):
    """SPICE Gummel-Poon law for a saturation current at another temperature."""
    ratio = (temperature + KELVIN) / (nominal + KELVIN)
    thermal = BOLTZMANN_OVER_Q * (temperature + KELVIN)
    return saturation * math.exp((ratio - 1) * gap / thermal + xti * math.log(ratio))


def series_diode(saturation, resistance, scale, forward):
    """Current of a diode law behind a series resistance, I = Is*(exp((V - I*R)/scale) - 1)."""
    forward = np.asarray(forward, dtype=float)
    argument = np.log(saturation * resistance / scale) + (forward + saturation * resistance) / scale
    return scale / resistance * np.real(special.wrightomega(argument)) - saturation


def pmos_geometry(device):
    """Well area and perimeter, and the area of each source and drain strip, in um.

    The well holds ng fingers of w/ng by l with a 0.34 um contact strip between fingers and at
    each end, 1.0 um of well around that active area on each side, and a 1.0 um ntap strip.
    """
    values = {}
    for key, default in PMOS_DEFAULTS.items():
        if key not in device.params:
            values[key] = default
        elif device.params[key] is None:
            raise MeasurementError(f"{device.path}: cannot evaluate its parameter {key}")
        else:
            values[key] = device.params[key]
    fingers = max(1, int(round(values["ng"])))
    finger_width = values["w"] * 1e6 / fingers
    active_length = fingers * values["l"] * 1e6 + (fingers + 1) * STRIP
    well_width = finger_width + 2 * WELL_MARGIN + NTAP_STRIP
    well_length = active_length + 2 * WELL_MARGIN
    strip_area = finger_width * STRIP
    return {
        "area": values["m"] * well_width * well_length,
        "perimeter": values["m"] * 2 * (well_width + well_length),
        "source": values["m"] * strip_area * (fingers // 2 + 1),
        "drain": values["m"] * strip_area * ((fingers + 1) // 2),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alfrec.stress",
        description="Highest rail, largest voltage across any kit device, and substrate estimates.",
    )
    parser.add_argument("data", help="wrdata file with v(rail) and every device node")
    parser.add_argument("--netlist", help="deck to read (default: run.sp of the run)")
    parser.add_argument("--estimates-only", action="store_true",
                        help="print only the substrate estimates")
    parser.add_argument("--until", type=float, help="instant in s that the run must reach")
    parser.add_argument("--window", type=float, default=TAIL,
                        help=f"settled end in s for the averaged estimates (default {TAIL * 1e6:g} us)")
    args = parser.parse_args(argv)
    if args.window <= 0:
        raise MeasurementError("the averaging window must be positive")

    # read the kit figures
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        raise MeasurementError("PDK_ROOT is not set, so the kit's junction figures cannot be read")
    kit = kit_figures(kit_root)
    temperature = waveform.environment_number("SIGNOFF_TEMP", 27.0)

    # read the deck and list its kit devices
    run_folder = os.environ.get("SIGNOFF_DIR", "")
    if args.netlist:
        deck = waveform.locate(args.netlist)
    elif run_folder:
        deck = os.path.join(run_folder, "run.sp")
    else:
        raise MeasurementError("SIGNOFF_DIR is not set and no --netlist is given")
    if not os.path.isfile(deck):
        raise MeasurementError(f"netlist {deck} not found")
    netlist = Netlist(kit_root)
    read_netlist(deck, netlist, run_folder)
    devices = flatten(netlist)
    progress(f"read {len(netlist.files)} netlist files, {len(devices)} kit devices")
    for device in devices:
        pins = ", ".join(f"{name} {node}" for name, node in zip(device.terminals, device.nodes))
        progress(f"  {device.path} {device.kind} ({pins})")
    wells = [device for device in devices if device.kind == WELL_DEVICE]
    for device in wells:
        if len(device.nodes) != len(MOS_TERMINALS):
            raise MeasurementError(f"{device.path}: {WELL_DEVICE} with {len(device.nodes)} nodes")
    if not devices:
        raise MeasurementError(f"{deck}: no kit device found")
    if args.estimates_only and not wells:
        raise MeasurementError(f"{deck}: no {WELL_DEVICE} found for the substrate estimates")

    # read the waveforms of every node
    wave = waveform.read(args.data)
    if args.until is not None:
        wave.require_until(args.until, "the run")
    if args.estimates_only:
        needed = {device.node(name) for device in wells for name in ("d", "s", "b")} | {"rail"}
    else:
        needed = {node for device in devices for node in device.nodes} | {"rail"}
    missing = sorted(node for node in needed if node != "0" and f"v({node})" not in wave)
    if missing:
        raise MeasurementError(f"{wave.path}: no column for node {', '.join(missing)}")
    progress(f"read {len(wave.time)} rows to {wave.time[-1] * 1e6:.4f} us from {wave.path}")
    zero = np.zeros_like(wave.time)

    def voltage(node):
        return zero if node == "0" else wave[f"v({node})"]

    # check that the rail ends settled
    # A rail still moving at the end could pass its highest value after the run, so neither the
    # highest rail nor the largest device voltage is given from such a run.
    settled = True
    if not args.estimates_only:
        mean, slope, moving = waveform.moving_end(wave.time, wave["v(rail)"], TAIL, BAND, HORIZON)
        progress(f"last {TAIL * 1e6:g} us: mean rail {mean:.5f} V, slope {slope * 1e-3:.4f} mV/us")
        settled = not moving
        if not settled:
            note(f"no vrail_max and no vdev_max, the rail still moves at {slope * 1e-3:.3f} mV/us "
                 f"at the end, which would take it out of its 1% band within "
                 f"{HORIZON * 1e6:g} us")

    # find the worst terminal pair
    if not args.estimates_only and settled:
        figure("vrail_max", float(np.max(wave["v(rail)"])))
        worst = (-1.0, None, None, None, 0)
        seen = {}
        for device in devices:
            for first, second in itertools.combinations(range(len(device.nodes)), 2):
                pair = tuple(sorted((device.nodes[first], device.nodes[second])))
                if pair[0] == pair[1]:
                    continue
                if pair not in seen:
                    difference = np.abs(voltage(pair[0]) - voltage(pair[1]))
                    index = int(np.argmax(difference))
                    seen[pair] = (float(difference[index]), index)
                value, index = seen[pair]
                if value > worst[0]:
                    names = device.terminals[first], device.terminals[second]
                    worst = (value, device, *names, index)
        value, device, first, second, index = worst
        if device is None:
            raise MeasurementError("no kit device has two terminals on different nodes")
        figure("vdev_max", value)
        note(f"vdev_max is across {first} and {second} of {device.path} ({device.kind}) "
             f"at {wave.time[index] * 1e6:.4f} us")

    # estimate the substrate currents
    if not wells:
        note(f"no substrate estimates, the netlist holds no {WELL_DEVICE}")
        return 0
    thermal = BOLTZMANN_OVER_Q * (temperature + KELVIN)
    well_is = diode_saturation(kit["well_is"], temperature, kit)
    well_jsw = diode_saturation(kit["well_jsw"], temperature, kit)
    pnp_is = bipolar_saturation(kit["pnp_is"], temperature, kit["pnp_tnom"], kit["pnp_xti"],
                                kit["pnp_eg"])

    well_low = (math.inf, None, 0)
    well_current = (-math.inf, None, 0)
    pnp_high = (-math.inf, None, 0)
    pnp_current = (-math.inf, None, 0)
    well_sum = np.zeros_like(wave.time)
    well_power = np.zeros_like(wave.time)
    pnp_sum = np.zeros_like(wave.time)
    pnp_power = np.zeros_like(wave.time)
    with np.errstate(over="ignore"):
        for device in wells:
            geometry = pmos_geometry(device)
            bulk = voltage(device.node("b"))
            emitters = [voltage(device.node(name)) for name in ("s", "d")]
            source, drain = (emitter - bulk for emitter in emitters)

            # check the n-well against the substrate
            index = int(np.argmin(bulk))
            if bulk[index] < well_low[0]:
                well_low = (float(bulk[index]), device, index)
            # the kit's ddnwpsub also gives its edge diode an area equal to its perimeter,
            # which would add is per um of perimeter; this estimate leaves that term out
            # The kit scales rs by area for the bottom diode and by perimeter for the edge one.
            scale = kit["well_n"] * thermal
            well = (
                series_diode(well_is * geometry["area"], kit["well_rs"] / geometry["area"],
                             scale, -bulk)
                + series_diode(well_jsw * geometry["perimeter"],
                               kit["well_rsw"] / geometry["perimeter"], scale, -bulk))
            if well[index] > well_current[0]:
                well_current = (float(well[index]), device, index)
            well_sum += well
            well_power += well * -bulk

            # check p+ diffusions against the well
            forward = np.maximum(source, drain)
            index = int(np.argmax(forward))
            if forward[index] > pnp_high[0]:
                pnp_high = (float(forward[index]), device, index)
            # the emitter resistance carries the base current too, so it counts (1 + 1/bf) times
            scale = kit["pnp_nf"] * thermal
            collector = np.zeros_like(source)
            for strip, forward, emitter in zip((geometry["source"], geometry["drain"]),
                                               (source, drain), emitters):
                resistance = kit["pnp_re"] / strip * (1 + 1 / kit["pnp_bf"])
                strip_current = series_diode(pnp_is * strip, resistance, scale, forward)
                collector = collector + strip_current
                pnp_power += strip_current * emitter
            index = int(np.argmax(collector))
            if collector[index] > pnp_current[0]:
                pnp_current = (float(collector[index]), device, index)
            pnp_sum += collector

    note("the sub_well and sub_pnp figures are estimates from the node voltages, because the "
         "kit's models hold neither the n-well to substrate junction nor the vertical PNP")
    note(f"well junction from dsub_mod and dsubedge0_mod, PNP from pnpMPA_mod, at "
         f"{temperature:g} C, with the kit's series resistances (rs, re) but without its ik, "
         f"ikf and base resistance, so high bias reads high")
    if kit["pnp_factor"]:
        note(f"the PNP saturation current leaves out the corner factor {kit['pnp_factor']} "
             f"(1.0 at typical)")
    def where(worst):
        return f"{worst[1].path} at {wave.time[worst[2]] * 1e6:.4f} us"

    figure("sub_well_v_min", well_low[0])
    note(f"lowest well in {where(well_low)}")
    figure("sub_well_ua_est", well_current[0] * 1e6)
    note(f"largest well current in {where(well_current)}")
    figure("sub_pnp_v_max", pnp_high[0])
    note(f"largest PNP forward voltage in {where(pnp_high)}")
    figure("sub_pnp_ua_est", pnp_current[0] * 1e6)
    note(f"largest PNP current in {where(pnp_current)}")

    # average the estimates over the settled end
    # The averages stand for a settled state, so none is given from a window whose two halves
    # differ by more than the efficiency allows.
    stop = float(wave.time[-1])
    start = stop - args.window
    if start < wave.time[0]:
        raise MeasurementError(f"the run is shorter than a window of {args.window * 1e6:g} us")
    middle = start + args.window / 2
    first, second = waveform.halves(wave.time, wave["v(rail)"], start, stop)
    mean = (first + second) / 2
    progress(f"averages from {start * 1e6:.4f} to {stop * 1e6:.4f} us: rail halves {first:.5f} V "
             f"and {second:.5f} V")
    if abs(second - first) > SETTLED * abs(mean):
        note(f"no sub_well_ua_avg, sub_pnp_ua_avg or sub_power_uw_avg, the halves of the last "
             f"{args.window * 1e6:g} us differ by more than {SETTLED * 100:g}% of the mean rail")
        return 0

    def average(values, first=start, last=stop):
        return waveform.window_mean(wave.time, values, first, last)

    progress(f"well current halves {average(well_sum, start, middle) * 1e6:.5g} and "
             f"{average(well_sum, middle, stop) * 1e6:.5g} uA, PNP current halves "
             f"{average(pnp_sum, start, middle) * 1e6:.5g} and "
             f"{average(pnp_sum, middle, stop) * 1e6:.5g} uA")
    figure("sub_well_ua_avg", average(well_sum) * 1e6)
    figure("sub_pnp_ua_avg", average(pnp_sum) * 1e6)
    well_uw, pnp_uw = average(well_power) * 1e6, average(pnp_power) * 1e6
    figure("sub_power_uw_avg", well_uw + pnp_uw)
    note(f"the sub_*_avg figures are estimates, averaged over the last {args.window * 1e6:g} us "
         f"and summed over all {len(wells)} wells")
    note(f"sub_power_uw_avg is the mean of each well current times its substrate to well voltage "
         f"({well_uw:.4g} uW) plus each PNP collector current times its emitter to substrate "
         f"voltage ({pnp_uw:.4g} uW), with the substrate at ground")

    # compare with the power that the source can give
    if os.environ.get("SIGNOFF_PIN_DBM", "").strip():
        limit = efficiency.available_power(waveform.environment_number("SIGNOFF_PIN_DBM")) * 1e6
        if well_uw + pnp_uw > limit:
            note(f"sub_power_uw_avg exceeds the {limit:.4g} uW available from the source, so at "
                 f"this bias the estimates, the PNP's above all, read far too high")
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(main))
