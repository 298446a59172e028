"""Reference start-up on a rail ramp"""

import argparse
import os
import sys

import numpy as np

from alfrec import waveform
from alfrec.waveform import figure, note, progress

BAND = 0.05
TAIL = 0.01
DEAD = 0.1


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alfrec.startup",
        description="Rail voltage above which the reference stays within 5% of its final value.",
    )
    parser.add_argument("data", help="wrdata file with v(rail) and v(vref)")
    parser.add_argument(
        "--until", type=float,
        help="instant in s that the run must reach (default: the row's tramp, if set)",
    )
    args = parser.parse_args(argv)

    # read and check that the ramp is complete
    wave = waveform.read(args.data, ["v(rail)", "v(vref)"])
    until = args.until
    if until is None and os.environ.get("SIGNOFF_TRAMP"):
        until = waveform.environment_number("SIGNOFF_TRAMP")
    if until is not None:
        wave.require_until(until, "the rail ramp")
    time, rail, vref = wave.time, wave["v(rail)"], wave["v(vref)"]
    progress(f"read {len(time)} rows to {time[-1] * 1e6:.4f} us from {wave.path}")

    # average the last 1% of the run
    tail_start = time[-1] - TAIL * (time[-1] - time[0])
    final = waveform.window_mean(time, vref, tail_start, time[-1])
    figure("vref_final", final)
    if final <= DEAD:
        note(f"no v_started, the reference is dead (final vref at most {DEAD} V)")
        return 0

    # find the last instant outside the band
    outside = np.abs(vref - final) > BAND * abs(final)
    if not outside.any():
        progress("vref is within its band from the first sample")
        figure("v_started", rail[0])
        return 0
    index = int(np.flatnonzero(outside)[-1])
    if index == len(time) - 1:
        note("vref is outside its band at the end of the run")
        figure("v_started", rail[-1])
        return 0
    edge = final + np.sign(vref[index] - final) * BAND * abs(final)
    instant = waveform.crossing(time[index], time[index + 1], vref[index], vref[index + 1], edge)
    progress(f"vref enters its band for good at {instant * 1e6:.4f} us")
    figure("v_started", waveform.interpolate(time, rail, instant))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(main))
