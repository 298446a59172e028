"""Power-good thresholds under mismatch"""

import argparse
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from alfrec.pgyield import threshold_rows
from alfrec.waveform import MeasurementError

RISE = "pg_rise_mc"


def samples(path):
    """Rising and falling thresholds in volts by corner."""
    try:
        rising, hysteresis = threshold_rows(path)
    except MeasurementError as error:
        sys.exit(str(error))

    # pair each rising threshold with its sample's hysteresis
    if not rising:
        sys.exit(f"{path}: no {RISE} rows")
    unpaired = sorted(set(rising) ^ set(hysteresis))
    if unpaired:
        corner, number = unpaired[0]
        sys.exit(f"{path}: {corner} sample {number} has a rise or a hysteresis but not both "
                 f"({len(unpaired)} unpaired in all)")
    corners = {}
    for (corner, number), rise in rising.items():
        entry = corners.setdefault(corner, ([], []))
        entry[0].append(rise)
        entry[1].append(rise - hysteresis[(corner, number)])
    return corners


def limits(path):
    with open(path, "rb") as stream:
        rows = tomllib.load(stream).get("spec", [])
    row = next((row for row in rows if row.get("name") == RISE), None)
    if row is None or "min" not in row or "max" not in row:
        sys.exit(f"{path}: no min and max for {RISE}")
    return row["min"], row["max"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--limits", default="signoff/alfrec.limits.toml",
                        help="limits file that holds the pg_rise_mc row")
    args = parser.parse_args()

    # read the samples and the limits of the rising threshold
    corners = samples(args.values)
    low, high = limits(args.limits)
    for corner, (rise, fall) in corners.items():
        print(f"{corner}: {len(rise)} samples, rise {min(rise):.3f} to {max(rise):.3f} V, "
              f"fall {min(fall):.3f} to {max(fall):.3f} V")

    # draw one panel a corner
    figure, panels = plt.subplots(len(corners), 1, figsize=(6, 1.2 + 2.0 * len(corners)), dpi=100,
                                  sharex=True, squeeze=False)
    for axes, (corner, (rise, fall)) in zip(panels[:, 0], corners.items()):
        bins = np.arange(min(low, min(fall)) - 0.05, max(high, max(rise)) + 0.06, 0.01)
        axes.hist(fall, bins=bins, alpha=0.7, label="falling (vrise - hyst)")
        axes.hist(rise, bins=bins, alpha=0.7, label="rising (vrise)")
        axes.axvline(low, color="grey", linewidth=0.8, linestyle="--", label="rising limits")
        axes.axvline(high, color="grey", linewidth=0.8, linestyle="--")
        axes.set_ylabel("samples")
        axes.set_title(f"Power-good thresholds, {corner}, {len(rise)} mismatch samples", fontsize=10)
        axes.legend(loc="upper right", fontsize=8)
        axes.grid(alpha=0.3)
    panels[-1, 0].set_xlabel("rail at the pg edge (V)")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
