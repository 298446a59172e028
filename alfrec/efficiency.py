"""Power conversion efficiency"""

import argparse
import math
import sys

from alfrec import waveform
from alfrec.waveform import MeasurementError, figure, note, progress

SETTLED = 0.005


def available_power(pin_dbm):
    """Power that the 50 ohm source can deliver, Vs^2/(8*50) for an open-circuit amplitude Vs."""
    return 1e-3 * 10 ** (pin_dbm / 10)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alfrec.efficiency",
        description="Load power over the available source power, on the last whole RF cycles.",
    )
    parser.add_argument("data", help="wrdata file with v(rail)")
    parser.add_argument("--load", type=float, default=50e3, help="load resistance in ohm")
    parser.add_argument("--freq", type=float, default=915e6, help="RF frequency in Hz")
    parser.add_argument("--window", type=float, default=1e-6, help="window length in s")
    parser.add_argument("--pin-dbm", type=float, help="available input power in dBm")
    args = parser.parse_args(argv)

    # take the input power
    if args.pin_dbm is not None:
        pin_dbm = args.pin_dbm
    else:
        pin_dbm = waveform.environment_number("SIGNOFF_PIN_DBM")
    if args.load <= 0 or args.freq <= 0 or args.window <= 0:
        raise MeasurementError("load, frequency and window must be positive")

    # fit whole cycles in the window
    cycles = math.floor(args.window * args.freq * (1 + 1e-12))
    if cycles < 1:
        raise MeasurementError(f"a window of {args.window:g} s holds no whole RF cycle")
    span = cycles / args.freq

    # read and place the window at the end of the run
    wave = waveform.read(args.data, ["v(rail)"])
    stop = float(wave.time[-1])
    start = stop - span
    wave.require_until(float(wave.time[0]) + span, f"a window of {cycles} RF cycles")
    progress(
        f"read {len(wave.time)} rows from {wave.path}, window {start * 1e6:.4f} to "
        f"{stop * 1e6:.4f} us ({cycles} cycles)"
    )

    # average rail and load power
    rail = wave["v(rail)"]
    vrail_mean = waveform.window_mean(wave.time, rail, start, stop)
    power = waveform.window_mean(wave.time, rail * rail, start, stop) / args.load
    figure("vrail_mean", vrail_mean)

    # check that the window settled
    first, second = waveform.halves(wave.time, rail, start, stop)
    drift = abs(second - first) / abs(vrail_mean) if vrail_mean else math.inf
    progress(f"window halves {first:.5f} V and {second:.5f} V, load power {power * 1e6:.4f} uW")
    if drift > SETTLED:
        note(
            f"no pce_pct, the window is not settled, its halves differ by {drift * 100:.3f}% "
            f"of the mean rail (at most {SETTLED * 100:g}%)"
        )
        return 0

    figure("pce_pct", 100 * power / available_power(pin_dbm))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(main))
