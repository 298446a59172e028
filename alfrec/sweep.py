"""Model sweep over the input range"""

import argparse
import csv
import os
import sys

import numpy as np

from alfrec import waveform
from alfrec.model import Fit
from alfrec.waveform import MeasurementError, progress

CORNERS = ("tt", "ss", "ff")
INPUTS = np.arange(-20.0, 10.01, 1.0)
RAIL_LOAD = 1e6
EFFICIENCY_LOAD = 50e3


def available_watts(pin_dbm):
    return 1e-3 * 10 ** (pin_dbm / 10)


def sweep(fit):
    """Rail into 1 Mohm and efficiency into 50 kohm at each input, None outside the fit."""
    rows = []
    for pin_dbm in INPUTS:
        row = {"corner": fit.corner, "pin_dbm": float(pin_dbm)}
        for key, rload in (("rail_v", RAIL_LOAD), ("rail_50k_v", EFFICIENCY_LOAD)):
            try:
                row[key] = fit.solve(float(pin_dbm), rload)[1]
            except MeasurementError as error:
                progress(f"{fit.corner} {pin_dbm:g} dBm into {rload:g} ohm: {error}")
                row[key] = None
        rail = row["rail_50k_v"]
        row["pce_pct"] = None if rail is None else 100 * rail ** 2 / EFFICIENCY_LOAD / available_watts(pin_dbm)
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alfrec.sweep",
        description="Sweep the fitted model from -20 to +10 dBm at each corner.")
    parser.add_argument("fits", nargs="+", help="fit.json of each corner's modelsweep run")
    parser.add_argument("--out", required=True, help="CSV to write")
    args = parser.parse_args(argv)

    # sweep each corner's fit
    rows = []
    for path in args.fits:
        fit = Fit.load(path)
        progress(f"sweeping the {fit.corner} fit from {path}")
        rows.extend(sweep(fit))

    # write the table
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w", newline="", encoding="ascii") as stream:
        writer = csv.DictWriter(stream, ["corner", "pin_dbm", "rail_v", "rail_50k_v", "pce_pct"])
        writer.writeheader()
        writer.writerows(rows)
    print("| input (dBm) | " + " | ".join(f"rail {c} (V) | pce {c} (%)" for c in CORNERS) + " |")
    print("|---" * (1 + 2 * len(CORNERS)) + "|")
    for pin_dbm in INPUTS:
        cells = []
        for corner in CORNERS:
            match = [row for row in rows if row["corner"] == corner and row["pin_dbm"] == pin_dbm]
            for key, digits in (("rail_v", 3), ("pce_pct", 2)):
                value = match[0][key] if match else None
                cells.append("outside the fit" if value is None else f"{value:.{digits}f}")
        print(f"| {pin_dbm:g} | " + " | ".join(cells) + " |")
    progress(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(main))
