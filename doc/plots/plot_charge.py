"""Rail and power-good of a charge run"""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from alfrec import waveform


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="charge.dat of a charge run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Charge from 0 V, -10 dBm, 1 Mohm || 10 pF, tt")
    args = parser.parse_args()

    # average over ten RF cycles, as the measurement does
    wave = waveform.read(args.data, ["v(rail)", "v(pg)"])
    span = 10 / 915e6
    time, rail = waveform.moving_average(wave.time, wave["v(rail)"], span)
    _, pg = waveform.moving_average(wave.time, wave["v(pg)"], span)

    # draw both traces
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time * 1e6, rail, label="rail")
    axes.plot(time * 1e6, pg, label="pg")
    axes.axhline(1.8, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(args.title, fontsize=10)
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
