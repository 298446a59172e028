"""ngspice waveform files"""

import io
import os
import re
import sys

import numpy as np


class MeasurementError(Exception):
    """A measurement that cannot be made from its input."""


class Waveform:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.time = data[:, 0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise MeasurementError(f"{self.path}: no column {key}")
        return self.data[:, self.names.index(key)]

    def require_until(self, end, why):
        if self.time[-1] < end - 1e-9 * abs(end):
            raise MeasurementError(
                f"{self.path}: cut short, the run ends at {self.time[-1] * 1e6:.4f} us "
                f"but {why} needs {end * 1e6:.4f} us"
            )


def locate(name):
    """Find a bench output by absolute path, in the run's folder, or as given."""
    if os.path.isabs(name):
        return name
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and os.path.exists(os.path.join(run_folder, name)):
        return os.path.join(run_folder, name)
    if os.path.exists(name):
        return name
    if run_folder:
        return os.path.join(run_folder, name)
    return name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(name, columns=(), min_rows=10, scale="time", falling=False):
    path = locate(name)
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as stream:
        text = stream.read()
    if not text.strip():
        raise MeasurementError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: cut short, the last row has no line end")

    # check the header of vector names
    header, _, body = text.partition("\n")
    names = [field.lower() for field in header.split()]
    if not names or any(_is_number(field) for field in names):
        raise MeasurementError(f"{path}: no header of vector names on the first line")
    if names[0] != scale:
        raise MeasurementError(f"{path}: the first column is {names[0]}, not {scale}")

    # name bare nodes as v(node), since `wrdata FILE allv` writes them without it
    names = [names[0]] + [field if "(" in field or "#" in field else f"v({field})"
                          for field in names[1:]]
    missing = [column for column in columns if column.lower() not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")

    if not body.strip():
        raise MeasurementError(f"{path}: header only, no rows")

    # refuse blank lines, which the parser below would skip
    blank = re.search(r"(^|\n)[ \t\r]*\n", body)
    if blank:
        line = body.count("\n", 0, blank.start() + len(blank.group(1))) + 2
        raise MeasurementError(f"{path}: line {line} is blank")

    # parse the rows, with no comment character so that nothing is skipped
    try:
        data = np.loadtxt(io.StringIO(body), ndmin=2, comments=None, dtype=float)
    except ValueError as error:
        raise MeasurementError(
            f"{path}: unreadable row, rows counted under the header ({error})") from None
    if data.shape[1] != len(names):
        raise MeasurementError(
            f"{path}: rows hold {data.shape[1]} fields but the header names {len(names)}"
        )
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasurementError(f"{path}: line {row + 2} holds a value that is not finite")
    if data.shape[0] < min_rows:
        raise MeasurementError(f"{path}: cut short, {data.shape[0]} rows, fewer than {min_rows}")

    # check the time axis, or the swept source of a DC sweep
    steps = np.diff(data[:, 0]) * (-1 if falling else 1)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0))
        raise MeasurementError(f"{path}: {scale} does not {'fall' if falling else 'increase'} at line {row + 3}")

    return Waveform(path, names, data)


def integral(time, values):
    """Running trapezoidal integral, zero at the first sample."""
    areas = np.diff(time) * (values[1:] + values[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(areas)))


def integral_at(time, values, running, instants):
    """Exact integral of the piecewise-linear signal up to each instant."""
    instants = np.asarray(instants, dtype=float)
    index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, len(time) - 2)
    offset = instants - time[index]
    slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    value = values[index] + slope * offset
    return running[index] + offset * (values[index] + value) / 2


def window_mean(time, values, start, stop):
    running = integral(time, values)
    ends = integral_at(time, values, running, [start, stop])
    return float((ends[1] - ends[0]) / (stop - start))


def halves(time, values, start, stop):
    """Means over the two halves of a window, for a settled-window test."""
    middle = start + (stop - start) / 2
    return window_mean(time, values, start, middle), window_mean(time, values, middle, stop)


def end_slope(time, values, span):
    """Mean over the last span, and the slope between the means of its two halves."""
    stop = float(time[-1])
    start = stop - span
    if start < time[0]:
        raise MeasurementError(f"the run is shorter than a window of {span * 1e6:g} us")
    middle = start + span / 2
    first = window_mean(time, values, start, middle)
    second = window_mean(time, values, middle, stop)
    return (first + second) / 2, (second - first) / (span / 2)


def moving_end(time, values, span, band=0.01, horizon=30e-6):
    """Mean and slope over the last span, and whether that slope leaves the band within horizon."""
    mean, slope = end_slope(time, values, span)
    return mean, slope, abs(slope) * horizon > band * abs(mean)


def moving_average(time, values, span):
    """Trailing mean over span, from the first instant that has a whole span behind it."""
    running = integral(time, values)
    keep = time >= time[0] + span * (1 - 1e-12)
    starts = np.maximum(time[keep] - span, time[0])
    before = integral_at(time, values, running, starts)
    return time[keep], (running[keep] - before) / span


def interpolate(time, values, instant):
    return float(np.interp(instant, time, values))


def crossing(t0, t1, y0, y1, level):
    """Instant at which a straight segment from (t0, y0) to (t1, y1) reaches level."""
    if y1 == y0:
        return t1
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def assertions(time, rail, pg, rail_min=0.9):
    """Qualified pg assertions as (instant, rail) pairs, and whether pg is asserted at the end.

    pg counts as asserted while it is above half the rail and the rail is at least rail_min, so
    pg that is already high when the rail reaches rail_min asserts there, at a rail of rail_min.
    """
    margin = pg - rail / 2
    high = margin > 0
    powered = rail >= rail_min
    asserted = high & powered

    events = []
    if asserted[0]:
        events.append((float(time[0]), float(rail[0])))

    # locate each rising edge on whichever condition came last
    for index in np.flatnonzero(~asserted[:-1] & asserted[1:]):
        t0, t1 = time[index], time[index + 1]
        instants = []
        if not high[index]:
            instants.append(crossing(t0, t1, margin[index], margin[index + 1], 0.0))
        if not powered[index]:
            instants.append(crossing(t0, t1, rail[index], rail[index + 1], rail_min))
        instant = max(instants)
        if not powered[index] and instant == instants[-1]:
            level = rail_min
        else:
            level = interpolate(time, rail, instant)
        events.append((float(instant), float(level)))

    return events, bool(asserted[-1])


def releases(time, rail, pg):
    """Instants at which pg falls below half the rail, with the rail there."""
    margin = pg - rail / 2
    events = []
    for index in np.flatnonzero((margin[:-1] > 0) & (margin[1:] <= 0)):
        instant = crossing(time[index], time[index + 1], margin[index], margin[index + 1], 0.0)
        events.append((float(instant), interpolate(time, rail, instant)))
    return events


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
           "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?([a-z]*)$")


def spice_number(text):
    """Value of a SPICE number such as 10u, 2.5meg or 1e-6."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIX[match.group(2)]
    return value


def environment_number(name, default=None):
    text = os.environ.get(name)
    if text is None or not text.strip():
        if default is None:
            raise MeasurementError(f"{name} is not set")
        return default
    try:
        return spice_number(text)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {text}") from None


def figure(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"note: {text}")


def progress(text):
    print(text, flush=True)


def run(main):
    """Run a measurement and turn its errors into one line and a non-zero exit."""
    program = "alfrec." + os.path.splitext(os.path.basename(sys.argv[0]))[0]
    try:
        return main()
    except MeasurementError as error:
        sys.stdout.flush()
        print(f"{program}: error: {str(error).replace(chr(10), ' ')}", file=sys.stderr)
        return 1
