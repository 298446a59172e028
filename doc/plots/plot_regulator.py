"""vout against the rail through the regulator's enable window"""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from alfrec import waveform


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="regramp.dat of a regramp run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Rail ramped at 1 V/ms up to 2.6 V and down, no load, tt")
    args = parser.parse_args()

    # split the sweep at the rail's turn
    wave = waveform.read(args.data, ["v(rail)", "v(vout)", "v(pg)"])
    rail = wave["v(rail)"]
    turn = int(np.argmax(rail))
    print(f"read {len(rail)} points, rail turns at {rail[turn]:.3f} V")

    # draw vout and pg against the rail, rising and falling
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(rail[:turn], wave["v(vout)"][:turn], label="vout, rail rising")
    axes.plot(rail[turn:], wave["v(vout)"][turn:], label="vout, rail falling", linestyle="--")
    axes.plot(rail[:turn], wave["v(pg)"][:turn], color="grey", linewidth=0.8, label="pg, rising")
    axes.axhspan(1.122, 1.278, color="green", alpha=0.1)
    axes.set_xlim(1.0, 2.6)
    axes.set_ylim(-0.05, 2.7)
    axes.set_xlabel("rail (V)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(args.title, fontsize=10)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
