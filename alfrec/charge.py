"""Rail charge-up from zero"""

import argparse
import sys

import numpy as np

from alfrec import waveform
from alfrec.waveform import figure, note, progress

CYCLES = 10
TAIL = 2e-6
BAND = 0.01
PG_RAIL_MIN = 0.9
PG_RAIL_TRUE = 1.25
HORIZON = 30e-6
DIP_WINDOW = 1e-6


def settling(time, rail, final):
    """Instant after which the rail stays within the band about its final value."""
    outside = np.abs(rail - final) > BAND * abs(final)
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    index = int(np.flatnonzero(outside)[-1])
    edge = final + np.sign(rail[index] - final) * BAND * abs(final)
    return waveform.crossing(time[index], time[index + 1], rail[index], rail[index + 1], edge)


def dip(time, rail, start, window=DIP_WINDOW):
    """Largest fall of the rail below its running peak between start and start + window."""
    keep = (time >= start) & (time <= start + window)
    if not keep.any():
        raise waveform.MeasurementError(f"no samples between {start * 1e6:.4f} us and the window's end")
    inside = rail[keep]
    return float(np.max(np.maximum.accumulate(inside) - inside))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alfrec.charge",
        description="Settled rail, settling time and power-good time of a charge run.",
    )
    parser.add_argument("data", help="wrdata file with v(rail) and v(pg)")
    parser.add_argument("--freq", type=float, default=915e6, help="RF frequency in Hz")
    parser.add_argument("--rf-on", type=float, default=0.0, help="instant the RF turns on, in s")
    args = parser.parse_args(argv)

    # read and check the run length
    wave = waveform.read(args.data, ["v(rail)", "v(pg)"])
    span = CYCLES / args.freq
    start = max(float(wave.time[0]), args.rf_on)
    wave.require_until(start + span + TAIL, "averaging over ten RF cycles and the last 2 us")
    progress(f"read {len(wave.time)} rows to {wave.time[-1] * 1e6:.4f} us from {wave.path}")

    # average both signals over ten RF cycles
    time, rail = waveform.moving_average(wave.time, wave["v(rail)"], span)
    _, pg = waveform.moving_average(wave.time, wave["v(pg)"], span)
    keep = time >= args.rf_on
    time, rail, pg = time[keep], rail[keep], pg[keep]

    # measure the settled rail
    # A rail still moving at the end could leave its 1% band within another settling budget, so
    # neither the rail nor the settling time is given from such a run.
    vrail, slope, drifting = waveform.moving_end(time, rail, TAIL, BAND, HORIZON)
    progress(f"last {TAIL * 1e6:g} us: mean {vrail:.5f} V, slope {slope * 1e-3:.4f} mV/us")
    if drifting:
        note(
            f"no vrail and no t_settle_us, the rail still moves at {slope * 1e-3:.3f} mV/us at the "
            f"end, which would take it out of its 1% band within {HORIZON * 1e6:g} us"
        )
    else:
        figure("vrail", vrail)

    # find the settling time
    if not drifting:
        settled = settling(time, rail, vrail)
        if settled is None:
            note("no t_settle_us, the averaged rail ends outside its 1% band")
        else:
            figure("t_settle_us", (settled - args.rf_on) * 1e6)

    # find qualified pg assertions
    events, asserted = waveform.assertions(time, rail, pg, PG_RAIL_MIN)
    for instant, level in events:
        progress(f"pg asserted at {(instant - args.rf_on) * 1e6:.4f} us, rail {level:.4f} V")
    false_starts = [(instant, level) for instant, level in events if level < PG_RAIL_TRUE]
    if not asserted:
        note("no t_pg_us, pg is not asserted at the end of the run")
    elif false_starts:
        instant, level = false_starts[0]
        note(
            f"no t_pg_us, pg asserted at {(instant - args.rf_on) * 1e6:.4f} us with the rail "
            f"at {level:.4f} V, below {PG_RAIL_TRUE} V, which is a false power-good"
        )
    else:
        figure("t_pg_us", (events[-1][0] - args.rf_on) * 1e6)

        # measure the rail's dip as pg asserts
        if time[-1] < events[-1][0] + DIP_WINDOW:
            note(f"no pg_dip_mv, the run ends within {DIP_WINDOW * 1e6:g} us of t_pg")
        else:
            figure("pg_dip_mv", 1000 * dip(time, rail, events[-1][0]))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(main))
