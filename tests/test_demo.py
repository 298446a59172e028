"""Demonstration run tests"""

import numpy as np
import pytest

from alfrec import demo
from alfrec.waveform import MeasurementError, spice_number

TAU = 2e-6
FINAL = 2.5
THRESHOLD = 1.5


def charge_up(duration, assert_at=THRESHOLD):
    """Averaged rail of an exponential charge, with pg following the rail once it passes a level."""
    time = np.linspace(0, duration, int(duration / 1e-9) + 1)
    rail = FINAL * (1 - np.exp(-time / TAU))
    pg = np.where(rail >= assert_at, rail, 0.0)
    return time, rail, pg


def header(names):
    lines = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 0       ", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode("ascii")


def test_not_settled_while_the_rail_climbs():
    print("rail 12 us into a 2 us exponential still moves by more than 1 % in 30 us")
    assert not demo.settled(*charge_up(12e-6))


def test_settled_once_the_rail_is_flat():
    print("rail 20 us into a 2 us exponential is flat, pg asserted")
    assert demo.settled(*charge_up(20e-6))


def test_not_settled_without_pg():
    print("flat rail with pg never asserted")
    assert not demo.settled(*charge_up(20e-6, assert_at=FINAL + 1))


def test_not_settled_within_the_dip_window():
    print("pg asserts 0.5 us before the end, inside the 1 us dip window")
    time, rail, pg = charge_up(20e-6)
    pg = np.where(time >= 19.5e-6, rail, 0.0)
    assert not demo.settled(time, rail, pg)


def test_raw_stream_keeps_a_partial_row(tmp_path):
    print("raw file read while written, a row split across two reads")
    path = tmp_path / "charge.raw"
    rows = np.arange(15, dtype=np.float64).reshape(5, 3)
    payload = rows.tobytes()
    stream = demo.RawStream(str(path))

    assert stream.read().shape[0] == 0
    path.write_bytes(header(["time", "v(rail)", "v(pg)"]) + payload[:50])
    first = stream.read()
    with open(path, "ab") as output:
        output.write(payload[50:])
    second = stream.read()

    assert stream.names == ["time", "v(rail)", "v(pg)"]
    assert first.shape == (2, 3)
    np.testing.assert_array_equal(np.vstack([first, second]), rows)


def test_raw_stream_refuses_ascii(tmp_path):
    print("ASCII raw file refused")
    path = tmp_path / "charge.raw"
    path.write_text("Title: * test\nFlags: real\nNo. Variables: 1\nVariables:\n\t0\ttime\ttime\nValues:\n")
    with pytest.raises(MeasurementError, match="ASCII"):
        demo.RawStream(str(path)).read()


def test_linearize_grid():
    print("resample onto a 1 ns grid")
    rows = np.array([[0.0, 0.0], [2.5e-9, 2.5], [4e-9, 4.0]])
    grid = demo.linearize(rows, 1e-9)
    np.testing.assert_allclose(grid[:, 0], [0, 1e-9, 2e-9, 3e-9, 4e-9])
    np.testing.assert_allclose(grid[:, 1], [0, 1, 2, 3, 4])


def test_bench_tran():
    print("tran step and tail taken from benches/charge.sp")
    body, step, tail = demo.bench_text("/project")
    assert spice_number(step) > 0 and tail
    assert any(line.startswith(".param tstop") for line in body)
    assert not any(line.lower().startswith((".control", ".end", "tran")) for line in body)
    assert any("/project/cells/frontend.spice" in line for line in body)
