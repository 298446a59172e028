"""Power-good release when the RF goes away"""

import argparse
import sys

import numpy as np

from alfrec import charge, waveform
from alfrec.waveform import MeasurementError, figure, note, progress

CYCLES = 10
VOUT_OFF_DELAY = 10e-6
PG_RAIL_MIN = 0.9


def vout_after_off(time, rail, enable, vout, rf_off):
    """vout a fixed time after the regulator's enable falls through half the rail, once the RF is
    gone; a run that ends sooner gives no figure."""
    margin = enable - rail / 2
    after = time > rf_off
    falling = np.flatnonzero(after[1:] & (margin[:-1] >= 0) & (margin[1:] < 0))
    if not len(falling):
        note("no vout_off, the regulator does not turn off after the RF goes away")
        return
    index = falling[0]
    turn_off = float(waveform.crossing(time[index], time[index + 1], margin[index], margin[index + 1], 0.0))
    progress(f"regulator off at {turn_off * 1e6:.4f} us, rail {waveform.interpolate(time, rail, turn_off):.4f} V")
    instant = turn_off + VOUT_OFF_DELAY
    if instant > time[-1]:
        raise MeasurementError(f"the run ends at {time[-1] * 1e6:.4f} us, before the regulator's turn-off "
                               f"at {turn_off * 1e6:.4f} us plus {VOUT_OFF_DELAY * 1e6:g} us")
    figure("vout_off", waveform.interpolate(time, vout, instant))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alfrec.release",
        description="Rail at the power-good release after the RF goes away, and at the "
                    "assertion after it comes back.",
    )
    parser.add_argument("data", help="wrdata file with v(rail) and v(pg)")
    parser.add_argument("--rf-off", type=float, required=True,
                        help="instant the RF goes away, in s")
    parser.add_argument("--rf-on", type=float,
                        help="instant the RF comes back, in s (a dropout)")
    parser.add_argument("--freq", type=float, default=915e6, help="RF frequency in Hz")
    parser.add_argument("--vout", action="store_true",
                        help="also give the regulated output at the release, and 10 us after the "
                             "regulator turns off, from v(vout) and v(xfe.xreg.xcore.en)")
    args = parser.parse_args(argv)
    if args.rf_on is not None and args.rf_on <= args.rf_off:
        raise MeasurementError("the RF must come back after it goes away")

    # read and check that the run outlasts the dropout
    wave = waveform.read(args.data, ["v(rail)", "v(pg)"]
                         + (["v(vout)", "v(xfe.xreg.xcore.en)"] if args.vout else []))
    last_event = args.rf_off if args.rf_on is None else args.rf_on
    wave.require_until(last_event + charge.DIP_WINDOW, "the rail after the RF changes")
    time, rail, pg = wave.time, wave["v(rail)"], wave["v(pg)"]
    progress(f"read {len(time)} rows to {time[-1] * 1e6:.4f} us from {wave.path}")

    # check that pg is asserted when the RF goes away
    events, _ = waveform.assertions(time, rail, pg, PG_RAIL_MIN)
    before = [instant for instant, _ in events if instant <= args.rf_off]
    releases = waveform.releases(time, rail, pg)
    dropped = [instant for instant, _ in releases if before and before[-1] < instant <= args.rf_off]
    if not before or dropped:
        note(f"no vrelease, pg is not asserted at {args.rf_off * 1e6:.4f} us when the RF goes away")
        return 0
    rail_off = waveform.interpolate(time, rail, args.rf_off)
    progress(f"pg asserted at {before[-1] * 1e6:.4f} us, rail {rail_off:.4f} V at RF off")

    # find the release
    # The rail is read as it is, since with the RF gone it carries no ripple.
    later = [(instant, level) for instant, level in releases if instant > args.rf_off]
    if not later:
        note("no vrelease, pg never releases after the RF goes away")
        return 0
    release_instant, vrelease = later[0]
    progress(f"pg released at {release_instant * 1e6:.4f} us, rail {vrelease:.4f} V")
    if args.rf_on is not None and release_instant > args.rf_on:
        note(f"no vrelease, pg released only after the RF came back at {args.rf_on * 1e6:.4f} us")
        return 0
    figure("vrelease", vrelease)
    if args.vout:
        figure("vout_release", waveform.interpolate(time, wave["v(vout)"], release_instant))
        vout_after_off(time, rail, wave["v(xfe.xreg.xcore.en)"], wave["v(vout)"], args.rf_off)
    if args.rf_on is None:
        return 0

    # find the assertion after the release on the averaged rail
    span = CYCLES / args.freq
    averaged_time, averaged_rail = waveform.moving_average(time, rail, span)
    _, averaged_pg = waveform.moving_average(time, pg, span)
    events, asserted = waveform.assertions(averaged_time, averaged_rail, averaged_pg, PG_RAIL_MIN)
    again = [(instant, level) for instant, level in events if instant > release_instant]
    for instant, level in again:
        progress(f"pg asserted again at {instant * 1e6:.4f} us, rail {level:.4f} V")
    if not again:
        note("no vreassert, pg is not asserted again after the RF comes back")
        return 0
    if not asserted:
        note("no vreassert, pg is not asserted at the end of the run")
        return 0
    figure("vreassert", again[0][1])

    # measure the rail's dip as pg asserts for good
    instant = again[-1][0]
    if averaged_time[-1] < instant + charge.DIP_WINDOW:
        note(f"no pg_dip_mv, the run ends within {charge.DIP_WINDOW * 1e6:g} us of the assertion")
    else:
        figure("pg_dip_mv", 1000 * charge.dip(averaged_time, averaged_rail, instant))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(main))
