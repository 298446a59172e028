"""Power-good yield at low input"""

import argparse
import csv
import re
import sys

import numpy as np

from alfrec import waveform
from alfrec.model import Fit
from alfrec.waveform import MeasurementError, progress

DRAWS = 10000
SEED = 20261224
INPUTS = np.arange(-16.0, -9.9, 0.25)
RAIL_LOAD = 1e6
THRESHOLD_ROWS = ("pg_rise_mc", "pg_hyst_mc")
SCALE = {"V": 1.0, "mV": 1e-3}


def threshold_rows(path):
    """pg_rise_mc and pg_hyst_mc of a sign-off's values.csv, in volts by corner and sample."""
    values = {name: {} for name in THRESHOLD_ROWS}
    try:
        with open(path, newline="", encoding="ascii") as stream:
            for line, row in enumerate(csv.DictReader(stream), start=2):
                if row.get("row") not in values:
                    continue
                where = re.fullmatch(r"(\S+) sample (\d+)", (row.get("where") or "").strip())
                if not where or row.get("unit") not in SCALE:
                    raise MeasurementError(f"{path}: line {line}: unreadable {row.get('row')} row")
                try:
                    value = float(row["value"]) * SCALE[row["unit"]]
                except ValueError:
                    raise MeasurementError(f"{path}: line {line}: {row['value']!r} is not a number") from None
                values[row["row"]][(where.group(1), int(where.group(2)))] = value
    except OSError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    return tuple(values[name] for name in THRESHOLD_ROWS)


def threshold_samples(path, corner):
    """Rising threshold and hysteresis of each pgthresh mismatch sample at a corner."""
    rising, hysteresis = threshold_rows(path)
    rise = {number: value for (where, number), value in rising.items() if where == corner}
    hyst = {number: value for (where, number), value in hysteresis.items() if where == corner}
    if not rise or set(rise) != set(hyst):
        raise MeasurementError(f"{path}: no matched pg_rise_mc and pg_hyst_mc samples at {corner}")
    keys = sorted(rise)
    return np.array([rise[key] for key in keys]), np.array([hyst[key] for key in keys])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alfrec.pgyield",
        description="Fraction of parts whose pg asserts and stays asserted at low input.")
    parser.add_argument("fit", help="fit.json of the corner's modelsweep run")
    parser.add_argument("values", help="values.csv of a sign-off run with the pgthresh samples")
    parser.add_argument("--dip", type=float, default=0.0, help="rail dip after pg asserts, in V")
    args = parser.parse_args(argv)

    # read the fit and the threshold samples
    fit = Fit.load(args.fit)
    rise, hyst = threshold_samples(args.values, fit.corner)
    fall = rise - hyst
    progress(f"{fit.corner}: {len(rise)} threshold samples, rising {rise.mean():.4f} V "
             f"(sigma {rise.std(ddof=1) * 1e3:.2f} mV), falling {fall.mean():.4f} V")

    # draw parts: a diode-drop shift of V0 and a threshold pair fitted to the samples
    generator = np.random.default_rng(SEED)
    shift = generator.normal(0.0, fit.v0_sigma(), DRAWS)
    pairs = generator.multivariate_normal([rise.mean(), fall.mean()], np.cov(rise, fall), DRAWS)
    progress(f"{DRAWS} draws, seed {SEED}, V0 sigma {fit.v0_sigma() * 1e3:.3f} mV")

    # count the parts whose pg asserts and stays asserted
    print("| input (dBm) | nominal rail (V) | rail spread (mV) | asserts (%) | stays asserted (%) |")
    print("|---|---|---|---|---|")
    for pin_dbm in INPUTS:
        nominal = fit.solve(pin_dbm, RAIL_LOAD)[1]

        # Solve 200 parts exactly and carry the rest on the fitted slope
        # The rail spread is a fraction of a millivolt, so the rail is linear in the shift over it.
        rails = np.array([fit.solve(pin_dbm, RAIL_LOAD, value)[1] for value in shift[:200]])
        slope = np.polyfit(shift[:200], rails, 1)[0]
        drawn = nominal + slope * shift
        asserts = drawn >= pairs[:, 0]
        stays = asserts & (drawn - args.dip >= pairs[:, 1])
        print(f"| {pin_dbm:.2f} | {nominal:.4f} | {np.std(drawn) * 1e3:.3f} | "
              f"{100 * asserts.mean():.2f} | {100 * stays.mean():.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(main))
