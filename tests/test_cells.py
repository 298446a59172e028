"""The product cells hold no ideal element

The specification allows no ideal source, switch, delay or amplifier in or between the IP's
analog blocks. Every element of a product netlist (cells/*.spice) must therefore be an instance of
one of the kit's devices or of another product cell. A voltage or current source, a behavioural,
controlled or switch element, a transmission line or a bare R, L or C fails, as does an instance
of a subcircuit that neither the kit nor the product defines.
"""

import glob
import os
import re

import pytest

from alfrec.stress import logical_lines, split_params, tokens

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
CASES = os.path.join(ROOT, "tests", "cases", "cells")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def kit_subcircuits():
    """Names of the subcircuits of the kit's ngspice models."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set, so the kit's devices cannot be listed")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    names = set()
    for path in glob.glob(os.path.join(models, "*.lib")):
        with open(path, "r", encoding="latin-1") as stream:
            for line in stream:
                found = SUBCKT.match(line.strip())
                if found:
                    names.add(found.group(1).lower())
    if not names:
        raise RuntimeError(f"no subcircuit found in {models}")
    return names


def defined(paths):
    names = set()
    for path in paths:
        for text in logical_lines(path, title=False):
            found = SUBCKT.match(text)
            if found:
                names.add(found.group(1).lower())
    return names


def ideal_elements(path, known):
    """Each element of the netlist that is not an instance of a known subcircuit."""
    found = []
    for text in logical_lines(path, title=False):
        if text.startswith("."):
            continue
        words = tokens(text)
        name = words[0]
        if name[0].lower() != "x":
            found.append(f"{os.path.basename(path)}: {name} is not an instance of a kit device or "
                         f"product cell")
            continue
        positional, _ = split_params(words[1:])
        model = positional[-1].lower() if positional else ""
        if model not in known:
            found.append(f"{os.path.basename(path)}: {name} instances {model or 'nothing'}, which "
                         f"neither the kit nor the product defines")
    return found


@pytest.fixture(scope="module")
def known():
    return kit_subcircuits() | defined(CELLS)


def test_cells_found():
    names = {os.path.basename(path) for path in CELLS}
    assert {"frontend.spice", "regulator.spice", "clamp_drive.spice"} <= names


@pytest.mark.parametrize("path", CELLS, ids=[os.path.basename(path) for path in CELLS])
def test_cell_holds_no_ideal_element(path, known):
    assert ideal_elements(path, known) == []


def test_planted_cell_is_caught(known):
    path = os.path.join(CASES, "ideal_elements.spice")
    found = ideal_elements(path, known | defined([path]))
    assert [line.split()[1] for line in found] == ["Vprobe", "Iload", "Bamp", "Eamp", "Sswitch", "R1"]
