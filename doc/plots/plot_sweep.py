"""Rail and efficiency against input power"""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss", "ff")
COLORS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


def read_rows(path):
    try:
        with open(path, newline="", encoding="ascii") as stream:
            return list(csv.DictReader(stream))
    except OSError as error:
        sys.exit(f"plot_sweep: {error}")


def number(text):
    return None if text in ("", "None") else float(text)


def transistor_points(rows, name):
    """(corner, input, value) of a sign-off row, the input taken from its pin_dbm setting."""
    points = []
    for row in rows:
        if row["row"] != name or "sample" in row["where"]:
            continue
        corner, *settings = row["where"].split()
        pin = [float(setting.split("=")[1]) for setting in settings if setting.startswith("pin_dbm=")]
        if pin:
            points.append((corner, pin[0], float(row["value"])))
    return points


def frontend_m20dbm(values_path):
    """(corner, -20, rail) of the front end at -20 dBm, from the modellow bench's command logs
    beside the values."""
    points = []
    for corner in CORNERS:
        path = os.path.join(os.path.dirname(values_path), "modellow", corner, "command.log")
        try:
            with open(path, encoding="ascii") as stream:
                found = [line.split("=")[1] for line in stream if line.startswith("vrail_fe_m20dbm =")]
        except OSError as error:
            sys.exit(f"plot_sweep: {error}")
        if len(found) != 1:
            sys.exit(f"plot_sweep: {path} has no single vrail_fe_m20dbm")
        points.append((corner, -20.0, float(found[0])))
    return points


def model_lines(axes, sweep, key):
    """One line a corner from the model's sweep, leaving out inputs outside the fit."""
    for corner in CORNERS:
        line = [(float(row["pin_dbm"]), number(row[key])) for row in sweep if row["corner"] == corner]
        line = [(pin, value) for pin, value in line if value is not None]
        axes.plot([pin for pin, _ in line], [value for _, value in line], color=COLORS[corner],
                  label=f"model, {corner}")


def finish(figure, axes, ylabel, title, path):
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="sweep.csv of `make sweep`")
    parser.add_argument("values", help="values.csv of a whole sign-off run")
    parser.add_argument("rail_png", help="rail plot to write")
    parser.add_argument("pce_png", help="efficiency plot to write")
    args = parser.parse_args()
    sweep = read_rows(args.sweep)
    values = read_rows(args.values)
    if not sweep or not values:
        sys.exit("plot_sweep: an input has no rows")

    # draw the rail into 1 Mohm
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    model_lines(axes, sweep, "rail_v")
    for name, marker in (("rail_m10dbm", "o"), ("rail_m14dbm", "o"), ("clamp_p10dbm", "^")):
        for corner, pin, value in transistor_points(values, name):
            axes.plot(pin, value, marker, color=COLORS[corner], markerfacecolor="none")
    for corner, pin, value in frontend_m20dbm(args.values):
        axes.plot(pin, value, "o", color=COLORS[corner], markerfacecolor="none")
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label="extracted core, settled")
    axes.plot([], [], "^", color="grey", markerfacecolor="none", label="extracted core, highest")
    axes.axhline(1.8, color="grey", linewidth=0.8, linestyle="--")
    finish(figure, axes, "rail into 1 Mohm (V)", "Rail against input power, 1 Mohm || 10 pF",
           args.rail_png)

    # draw the efficiency into 50 kohm
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    model_lines(axes, sweep, "pce_pct")
    for name in ("pce_m10dbm", "pce_m8dbm"):
        for corner, pin, value in transistor_points(values, name):
            axes.plot(pin, value, "o", color=COLORS[corner], markerfacecolor="none")
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label="extracted core")
    axes.plot([-10], [15], "k_", markersize=14, label="specification, -10 and -8 dBm")
    axes.plot([-8], [25], "k_", markersize=14)
    finish(figure, axes, "efficiency into 50 kohm (%)",
           "Efficiency against input power, 50 kohm || 10 pF", args.pce_png)

if __name__ == "__main__":
    main()
