"""Power-good thresholds and hysteresis"""

import argparse
import sys

import numpy as np

from alfrec import waveform
from alfrec.waveform import MeasurementError, figure, note, progress

PG_RAIL_MIN = 0.9


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alfrec.pgthresh",
        description="Rising threshold and hysteresis of power-good on a rail ramped up and down.",
    )
    parser.add_argument("data", help="wrdata file with v(rail) and v(pg)")
    parser.add_argument("--until", type=float, help="instant in s that the run must reach")
    args = parser.parse_args(argv)

    # read and check that the ramp came back down
    wave = waveform.read(args.data, ["v(rail)", "v(pg)"])
    if args.until is not None:
        wave.require_until(args.until, "the ramp")
    time, rail, pg = wave.time, wave["v(rail)"], wave["v(pg)"]
    peak = int(np.argmax(rail))
    if rail[-1] >= PG_RAIL_MIN:
        raise MeasurementError(
            f"{wave.path}: cut short, the run ends with the rail at {rail[-1]:.4f} V, "
            f"before the ramp is back below {PG_RAIL_MIN} V"
        )
    progress(
        f"read {len(time)} rows from {wave.path}, rail peak {rail[peak]:.4f} V "
        f"at {time[peak] * 1e6:.3f} us"
    )

    # find the rising threshold
    events, _ = waveform.assertions(time, rail, pg, PG_RAIL_MIN)
    rising = [(instant, level) for instant, level in events if instant <= time[peak]]
    if not rising:
        note("no vrise and no hyst_mv, pg never asserts on the way up")
        return 0
    rise_instant, vrise = rising[0]
    progress(f"pg asserted at {rise_instant * 1e6:.3f} us")
    figure("vrise", vrise)

    # find the falling threshold
    falling = [(instant, level) for instant, level in waveform.releases(time, rail, pg)
               if instant >= time[peak]]
    if falling:
        fall_instant, vfall = falling[0]
        progress(f"pg released at {fall_instant * 1e6:.3f} us, rail {vfall:.4f} V")
    if not falling or vfall < PG_RAIL_MIN:
        note(f"no hyst_mv, pg has not released by the time the rail falls to {PG_RAIL_MIN} V")
        return 0
    figure("hyst_mv", 1000 * (vrise - vfall))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(main))
