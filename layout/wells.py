# N-well junctions of a drawn cell

import argparse
import math
import os
import re
import sys

import klayout.db as db

DIODES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models",
                      "diodes.lib")

# GDS layers of the tap's path up to the labelled metal
NWELL = [(31, 0), (31, 2)]
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METALS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
          ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0))]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
LABEL_DATATYPES = (2, 25)


def model_block(text, name):
    match = re.search(r"^\.model\s+" + name + r"\b(.*?)(?=^\.model|^\.ends)", text, re.M | re.S | re.I)
    if not match:
        sys.exit(f"wells: model {name} not found in {DIODES}")
    return match.group(1)


def parameter(block, name, xds=0.0):
    match = re.search(r"^\+\s*" + name + r"\s*=\s*('[^']*'|\S+)", block, re.M | re.I)
    if not match:
        sys.exit(f"wells: parameter {name} not found")
    expression = match.group(1).strip("'").replace("**", "^").replace("^", "**")
    return float(eval(expression, {"__builtins__": {}}, {"xds": xds, "sqrt": math.sqrt, "ln": math.log}))


def junction_figures():
    """Area (F/um2), perimeter (F/um) and corner (F a well) figures of the n-well junction at 0 V.

    They come from the kit's ddnwpsub model. Its 0 V value is the largest that the junction takes
    while reverse biased, so the fixed capacitor errs towards more load on the pump nodes.
    """
    with open(DIODES) as handle:
        text = handle.read()
    area_model = model_block(text, "doutcaparea_mod")
    corner_model = model_block(text, "doutcapcorner_mod")
    corner = re.search(r"^doutcapcorner\s.*\bpj\s*=\s*mf\*([0-9.eE+-]+)", text, re.M)
    if not corner:
        sys.exit("wells: corner length of ddnwpsub not found")
    return (parameter(area_model, "cj"), parameter(area_model, "cjsw"),
            parameter(corner_model, "cjsw") * float(corner.group(1)))


def wells_of(gds):
    """Each merged n-well of the top cell with its area (um2), perimeter (um) and net."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return l2n.make_polygon_layer(layout.layer(*spec), name)

    # Only the n+ tap links a well to metal, so source and drain stay apart
    nwell = layer(NWELL[0], "nwell") + layer(NWELL[1], "nwell_pin")
    l2n.register(nwell, "well")
    tap = (layer(ACTIV, "activ") & nwell) - layer(PSD, "psd")
    l2n.register(tap, "tap")
    cont = layer(CONT, "cont")
    metals = [layer(spec, name) for name, spec in METALS]
    vias = [layer(spec, f"via{index}") for index, spec in enumerate(VIAS)]
    for region in [nwell, tap, cont] + metals + vias:
        l2n.connect(region)
    l2n.connect(nwell, tap)
    l2n.connect(tap, cont)
    l2n.connect(cont, metals[0])
    for index, via in enumerate(vias):
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])

    # Texts on the pin and label datatypes name the nets
    for index, (name, spec) in enumerate(METALS):
        for datatype in LABEL_DATATYPES:
            texts = l2n.make_text_layer(layout.layer(spec[0], datatype), f"{name}_text{datatype}")
            l2n.connect(metals[index], texts)
    l2n.extract_netlist()

    wells = []
    for polygon in nwell.merged().each():
        inside = polygon.bbox().center()
        probe = db.Point(inside.x, inside.y)
        if not polygon.inside(probe):
            probe = polygon.each_point_hull().__next__()
        net = l2n.probe_net(nwell, probe)
        name = net.name if net is not None else ""
        wells.append({"area": polygon.area() / 1e6, "perimeter": polygon.perimeter() / 1e3,
                      "net": name, "box": polygon.bbox().to_dtype(layout.dbu)})
    return wells


MOS_MODELS = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}


def merge_fingers(lines):
    """Merge Magic's finger-by-finger transistors into one device a drawn transistor.

    Fingers that share gate, body, length and the pair of diffusion nets are one device in
    parallel, as the schematic has them. One device with ng fingers simulates about three times
    faster than six in the RF benches.
    """
    groups = {}
    order = []
    kept = []
    for line in lines:
        fields = line.split()
        if not (fields and fields[0].startswith("X") and len(fields) > 5 and fields[5] in MOS_MODELS):
            kept.append(line)
            continue
        drain, gate, source, body, model = fields[1:6]
        values = dict(item.split("=", 1) for item in fields[6:])
        key = (model, gate, body, frozenset((drain, source)), values["l"])
        if key not in groups:
            groups[key] = {"name": fields[0], "drain": drain, "source": source, "fingers": []}
            order.append(key)
        group = groups[key]
        if drain != group["drain"]:
            values["as"], values["ad"] = values["ad"], values["as"]
            values["ps"], values["pd"] = values["pd"], values["ps"]
        group["fingers"].append(values)

    merged = []
    for key in order:
        group = groups[key]
        model, gate, body, _, length = key
        total = {name: sum(float(spice_value(finger[name])) for finger in group["fingers"])
                 for name in ("w", "as", "ad", "ps", "pd")}
        fingers = sum(int(float(finger.get("ng", "1"))) for finger in group["fingers"])
        others = "".join(f" {name}={value}" for name, value in group["fingers"][0].items()
                         if name not in ("w", "l", "ng", "as", "ad", "ps", "pd"))
        merged.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
            f"w={total['w']:.6g} l={length} ng={fingers} as={total['as']:.6g} ad={total['ad']:.6g} "
            f"ps={total['ps']:.6g} pd={total['pd']:.6g}{others}")
        print(f"  device {group['name']}: {model} d={group['drain']} g={gate} s={group['source']} "
              f"from {len(group['fingers'])} fingers")
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    return kept[:ends[0]] + merged + kept[ends[0]:]


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def append(extracted, output, wells, substrate, figures):
    """Add one capacitor a well to Magic's netlist, whose rules leave the well junction out."""
    with open(extracted) as handle:
        lines = merge_fingers(handle.read().splitlines())
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        sys.exit(f"wells: {extracted} must hold exactly one subcircuit")
    if any(line.startswith("Cnwell") for line in lines):
        sys.exit(f"wells: {extracted} already holds well junctions")
    ports = lines[[i for i, line in enumerate(lines) if line.lower().startswith(".subckt")][0]].split()[2:]
    if substrate not in ports:
        sys.exit(f"wells: substrate net {substrate} is not a port of the cell")
    body_nets = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X") and ("sg13_hv_pmos" in fields or "sg13_lv_pmos" in fields):
            body_nets.add(fields[4])

    area_cap, perimeter_cap, corner_cap = figures
    added = []
    for index, well in enumerate(sorted(wells, key=lambda w: (w["box"].left, w["box"].bottom))):
        if not well["net"]:
            sys.exit(f"wells: the well at {well['box']} reaches no labelled net")
        if well["net"] not in body_nets:
            sys.exit(f"wells: net {well['net']} of the well at {well['box']} is no PMOS body in {extracted}")
        value = area_cap * well["area"] + perimeter_cap * well["perimeter"] + corner_cap
        added.append(f"Cnwell{index} {well['net']} {substrate} {value:.6g}")
        print(f"  well {index}: {well['net']:>6} {well['area']:8.2f} um2 {well['perimeter']:7.2f} um "
              f"{value * 1e15:6.2f} fF")
    missing = body_nets - {well["net"] for well in wells}
    if missing:
        sys.exit(f"wells: PMOS bodies on {', '.join(sorted(missing))} have no drawn well")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Add the n-well junctions to an extracted netlist")
    parser.add_argument("gds")
    parser.add_argument("extracted", help="Magic's netlist of the cell")
    parser.add_argument("output")
    parser.add_argument("--substrate", default="vss")
    args = parser.parse_args()

    figures = junction_figures()
    print(f"wells: {args.gds}, junction {figures[0] * 1e18:.2f} aF/um2, {figures[1] * 1e18:.2f} aF/um, "
          f"{figures[2] * 1e15:.2f} fF a well")
    wells = wells_of(args.gds)
    if not wells:
        print("wells: no n-well, netlist copied unchanged")
    append(args.extracted, args.output, wells, args.substrate, figures)
    print(f"wrote {args.output} with {len(wells)} well junctions")


if __name__ == "__main__":
    main()
