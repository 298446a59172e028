"""Charge from zero with progress"""

import argparse
import contextlib
import io
import os
import re
import subprocess
import sys
import time as clock
import tomllib

import numpy as np

from alfrec import charge, waveform
from alfrec.waveform import MeasurementError, progress

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "charge.sp")
CONFIG = os.path.join(ROOT, "signoff", "alfrec.toml")
EXTRACTED = ["multiplier", "clamp_drive", "clamp_shunt"]
SCHEMATIC = ["lmatch", "reference", "divider", "comparator"]
CORNER = "tt"
LIBRARIES = [
    ("lib", "cornerMOSlv.lib", "mos_tt"),
    ("lib", "cornerMOShv.lib", "mos_tt"),
    ("lib", "cornerRES.lib", "res_typ"),
    ("lib", "cornerCAP.lib", "cap_typ"),
    ("lib", "cornerHBT.lib", "hbt_typ"),
    ("lib", "cornerDIO.lib", "dio_tt"),
    ("include", "sg13g2_bondpad.lib", ""),
]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
PIN_DBM = -10
FREQUENCY = 915e6
REPORT_STEP = 1e-6
POLL = 1.0
FIGURES = ["vrail", "t_settle_us", "t_pg_us"]


class RawStream:
    """Rows of a binary ngspice raw file while ngspice is still writing it."""

    def __init__(self, path):
        self.path = path
        self.names = None
        self.start = 0
        self.consumed = 0

    def _header(self, head):
        marker = head.find(b"Binary:\n")
        if marker < 0:
            if b"\nValues:" in head:
                raise MeasurementError(f"{self.path}: an ASCII raw file, not a binary one")
            return False
        text = head[:marker].decode("ascii", errors="replace")
        if not re.search(r"^Flags:\s*real", text, re.MULTILINE):
            raise MeasurementError(f"{self.path}: not a real-valued raw file")
        count = re.search(r"^No\. Variables:\s*(\d+)", text, re.MULTILINE)
        if not count:
            raise MeasurementError(f"{self.path}: no variable count in the header")
        listing = text.partition("Variables:\n")[2].splitlines()
        names = [line.split()[1].lower() for line in listing if line.strip()]
        if len(names) != int(count.group(1)) or not names or names[0] != "time":
            raise MeasurementError(f"{self.path}: unreadable variable list {names}")
        self.names = names
        self.start = marker + len(b"Binary:\n")
        return True

    def read(self):
        """New whole rows since the last call, time in the first column."""
        empty = np.empty((0, len(self.names) if self.names else 1))
        if not os.path.isfile(self.path):
            return empty
        with open(self.path, "rb") as stream:
            if self.names is None and not self._header(stream.read(1 << 16)):
                return empty
            stream.seek(self.start + self.consumed)
            data = stream.read()

        # keep a row that is only partly written for the next call
        width = 8 * len(self.names)
        whole = len(data) // width * width
        self.consumed += whole
        return np.frombuffer(data[:whole], dtype=np.float64).reshape(-1, len(self.names))


def settled(time, rail, pg):
    """Whether a ten-cycle-averaged run can end: pg asserted past its dip window, rail settled."""
    if time[-1] - time[0] < charge.TAIL:
        return False
    events, asserted = waveform.assertions(time, rail, pg, charge.PG_RAIL_MIN)
    if not asserted or time[-1] < events[-1][0] + charge.DIP_WINDOW:
        return False
    final, _, drifting = waveform.moving_end(time, rail, charge.TAIL, charge.BAND, charge.HORIZON)
    return not drifting and charge.settling(time, rail, final) is not None


def linearize(rows, step):
    """Rows resampled onto the uniform grid of ngspice's linearize."""
    grid = np.arange(int(np.floor(rows[-1, 0] / step * (1 + 1e-12))) + 1) * step
    columns = [np.interp(grid, rows[:, 0], rows[:, index]) for index in range(1, rows.shape[1])]
    return np.column_stack([grid] + columns)


def bench_text(root=ROOT):
    """Circuit of the charge bench, its tran step and its tran tail, without its control block."""
    with open(BENCH, encoding="ascii") as stream:
        lines = stream.read().replace("$ROOT", root).splitlines()

    # take the tran from the control block
    try:
        begin = next(index for index, line in enumerate(lines) if line.lower().startswith(".control"))
        end = next(index for index, line in enumerate(lines) if line.lower().startswith(".endc"))
    except StopIteration:
        raise MeasurementError(f"{BENCH}: no .control block") from None
    trans = [re.match(r"\s*tran\s+(\S+)\s+\$&tstop\s*(.*)$", line) for line in lines[begin:end]]
    trans = [match for match in trans if match]
    if len(trans) != 1:
        raise MeasurementError(f"{BENCH}: no single `tran STEP $&tstop ...` line in the control block")
    step, tail = trans[0].group(1), trans[0].group(2)

    # keep the circuit, with tstop as a parameter that .tran can read
    body = [line for line in lines[1:begin] if line.strip().lower() != ".end"]
    body = [re.sub(r"^\.csparam\s+tstop\b", ".param tstop", line, flags=re.IGNORECASE) for line in body]
    if not any(line.startswith(".param tstop") for line in body):
        raise MeasurementError(f"{BENCH}: no .csparam tstop")
    return body, step, tail


def corner_settings(config=CONFIG):
    """Simulator options of the configuration and the typical corner's temperature and vdd."""
    with open(config, "rb") as stream:
        settings = tomllib.load(stream)
    options = settings.get("spice", {}).get("options", "")
    corners = settings.get("corner", [])
    if "include" in settings:
        with open(os.path.join(ROOT, settings["include"]), "rb") as stream:
            corners = corners + tomllib.load(stream).get("corner", [])
    typical = [corner for corner in corners if corner.get("name") == CORNER]
    if not typical:
        raise MeasurementError(f"{config}: no corner {CORNER}")
    return options, typical[0]["temp"], typical[0]["vdd"]


def write_run(folder, kit):
    """Write the deck, its cells and the ngspice start-up file into folder."""
    os.makedirs(folder, exist_ok=True)
    models = os.path.join(kit, "models")
    body, step, tail = bench_text()
    options, temp, vdd = corner_settings()

    # gather the cells as the sign-off does, the drawn ones as extracted
    parts = ["* Cells of the charge demonstration"]
    for name in EXTRACTED + SCHEMATIC:
        if name in EXTRACTED:
            path, view = os.path.join(ROOT, "build", "pex", f"{name}.spice"), "extracted"
        else:
            path, view = os.path.join(ROOT, "cells", f"{name}.spice"), "schematic"
        if not os.path.isfile(path):
            hint = ", run `make extract`" if name in EXTRACTED else ""
            raise MeasurementError(f"{path}: no such file{hint}")
        with open(path, encoding="ascii") as stream:
            parts.append(f"* {name}, {view}\n{stream.read().rstrip()}\n")
    with open(os.path.join(folder, "cells.spice"), "w", encoding="ascii") as stream:
        stream.write("\n".join(parts))

    # write the deck with the typical corner's header
    deck = [f"* Alfrec charge from zero, {CORNER} demonstration"]
    for card, library, section in LIBRARIES:
        deck.append(f".{card} {os.path.join(models, library)} {section}".rstrip())
    deck += [f".option {options}" if options else "", f".temp {temp}", f".param vdd={vdd}",
             f".param pin_dbm={PIN_DBM}", ".include cells.spice"]
    deck += body
    deck += [".save v(rail) v(pg)", f".tran {step} {{tstop}} {tail}".rstrip(), ".end", ""]
    with open(os.path.join(folder, "run.sp"), "w", encoding="ascii") as stream:
        stream.write("\n".join(deck))

    # load the kit's OSDI models by absolute path
    # The kit's own .spiceinit builds these paths from $PDK, which need not name this kit.
    startup = ["set num_threads=1"]
    for name in OSDI:
        path = os.path.join(kit, "osdi", name)
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such file")
        startup.append(f"osdi '{path}'")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as stream:
        stream.write("\n".join(startup) + "\n")
    return waveform.spice_number(step)


def announce(time, rail, pg, instants, events):
    """Print the averaged rail and pg at each instant and every new assertion, in time order."""
    lines = []
    for instant in instants:
        level = waveform.interpolate(time, rail, instant)
        gate = waveform.interpolate(time, pg, instant)
        lines.append((instant, f"{instant * 1e6:5.1f} us   rail {level:.4f} V   pg {gate:.4f} V"))
    for instant, level in events:
        lines.append((instant, f"pg asserted at {instant * 1e6:.4f} us with the rail at {level:.4f} V"))
    for _, text in sorted(lines):
        progress(text)


def simulate(folder, step):
    """Run ngspice, print the averaged rail and pg every microsecond, and stop once settled."""
    raw = os.path.join(folder, "charge.raw")
    for stale in (raw, os.path.join(folder, "charge.dat")):
        if os.path.exists(stale):
            os.remove(stale)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = open(os.path.join(folder, "run.log"), "w", encoding="ascii")
    process = subprocess.Popen(["ngspice", "-b", "-r", "charge.raw", "run.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT, env=environment)
    stream = RawStream(raw)
    span = charge.CYCLES / FREQUENCY
    chunks = []
    reported = 0
    seen = 0
    done = False
    try:
        while True:
            finished = process.poll() is not None
            rows = stream.read()
            if len(rows):
                chunks.append(rows)
            last = chunks[-1][-1, 0] if chunks else 0.0

            # average what has arrived, report it and apply the stop rule
            if last >= (reported + 1) * REPORT_STEP or (finished and last > 2 * span):
                data = linearize(np.concatenate(chunks), step)
                time, rail = waveform.moving_average(data[:, 0], data[:, 1], span)
                _, pg = waveform.moving_average(data[:, 0], data[:, 2], span)
                count = int(time[-1] / REPORT_STEP * (1 + 1e-9))
                instants = [index * REPORT_STEP for index in range(reported + 1, count + 1)]
                reported = max(reported, count)
                events, _ = waveform.assertions(time, rail, pg, charge.PG_RAIL_MIN)
                announce(time, rail, pg, instants, events[seen:])
                seen = len(events)
                done = settled(time, rail, pg)
            if done or finished:
                break
            clock.sleep(POLL)
    finally:
        if process.poll() is None:
            process.terminate()
            process.wait()
        log.close()

    if not done and process.returncode != 0:
        raise MeasurementError(
            f"ngspice ended with status {process.returncode}, see {os.path.join(folder, 'run.log')}")
    if not chunks:
        raise MeasurementError(f"{raw}: no rows, see {os.path.join(folder, 'run.log')}")
    return linearize(np.concatenate(chunks), step), done


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alfrec.demo",
        description="Charge the front end from 0 V at typical, -10 dBm, 1 Mohm || 10 pF, "
                    "printing the rail and pg as it runs.",
    )
    parser.add_argument("folder", nargs="?", default=os.path.join(ROOT, "build", "demo"),
                        help="run folder (build/demo)")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.folder)

    # write the run
    if "PDK_ROOT" not in os.environ:
        raise MeasurementError("PDK_ROOT is not set")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    step = write_run(folder, kit)
    progress(f"Charge from 0 V at {CORNER}, {PIN_DBM} dBm, 1 Mohm || 10 pF (extracted multiplier and clamp)")
    progress("This is a demonstration run, not the sign-off, which `make test` runs.")
    progress(f"Run folder {folder}. Rail and pg are averaged over ten RF cycles.")

    # simulate until the rail settles
    began = clock.monotonic()
    data, done = simulate(folder, step)
    elapsed = clock.monotonic() - began
    if done:
        progress(f"pg is asserted and the rail is settled, ngspice stopped at {data[-1, 0] * 1e6:.1f} us")
    else:
        progress(f"the bench ended at {data[-1, 0] * 1e6:.1f} us without a settled rail and asserted pg")

    # measure as the charge bench does
    path = os.path.join(folder, "charge.dat")
    np.savetxt(path, data, fmt="%.7e", header="time v(rail) v(pg)", comments="")
    output = io.StringIO()
    try:
        with contextlib.redirect_stdout(output):
            status = charge.main([path])
    finally:
        sys.stdout.write(output.getvalue())
    progress(f"{data[-1, 0] * 1e6:.1f} us simulated in {elapsed / 60:.1f} min")

    # fail a run that leaves a figure out
    figures = re.findall(r"^(\w+) = ", output.getvalue(), re.MULTILINE)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} from this run")
    return status if done else 1


if __name__ == "__main__":
    sys.exit(waveform.run(main))
