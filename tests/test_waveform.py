"""Waveform reader tests"""

import re
import shutil
import subprocess

import numpy as np
import pytest

from alfrec import waveform
from alfrec.waveform import MeasurementError

TIME = np.linspace(0, 1e-6, 21)
GOOD = " time           v(rail)        v(xfe.xmult.a1) \n" + "".join(
    f" {t:.7e}  {2 * t * 1e6:.7e} {-t * 1e6: .7e} \n" for t in TIME
)


def write(tmp_path, text, name="case.dat"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_reads_columns_by_name(tmp_path):
    wave = waveform.read(write(tmp_path, GOOD), ["v(rail)", "V(XFE.XMULT.A1)"])
    assert wave.time == pytest.approx(TIME)
    assert wave["v(rail)"][-1] == pytest.approx(2.0)
    assert wave["v(xfe.xmult.a1)"][10] == pytest.approx(-0.5)


def test_reads_ngspice_output(tmp_path):
    # write a short transient with ngspice itself, with a hierarchical node
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "wrdata layout\n"
        "V1 in 0 pulse(0 1 0 1n 1n 1 2)\n"
        "X1 in out stage\n"
        ".subckt stage a b\nR1 a mid 1k\nR2 mid b 1k\nC1 b 0 1p\n.ends\n"
        ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
        "tran 0.1n 20n\nwrdata rc.dat v(in) v(x1.mid) v(out)\n.endc\n.end\n"
    )
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True,
                   timeout=60)
    wave = waveform.read(str(tmp_path / "rc.dat"), ["v(in)", "v(x1.mid)", "v(out)"])
    assert wave.time[-1] == pytest.approx(20e-9)
    assert wave["v(out)"][-1] == pytest.approx(1 - np.exp(-19 / 2), abs=0.01)
    assert wave["v(x1.mid)"][-1] == pytest.approx((1 + wave["v(out)"][-1]) / 2, abs=1e-3)


def test_finds_file_in_run_folder(tmp_path, monkeypatch):
    write(tmp_path, GOOD, "charge.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir("/")
    assert waveform.read("charge.dat").path == str(tmp_path / "charge.dat")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time           v(rail) \n", "header only"),
    (GOOD.split("\n", 1)[1], "no header"),
    (GOOD.replace("v(rail)", "v(vdd)"), "no column v(rail)"),
    (GOOD.replace(" 5.0000000e-08  1.0000000e-01", " 5.0000000e-08 "), "unreadable row"),
    (GOOD.replace(" 5.0000000e-08  1.0000000e-01", " 5.0000000e-08  1.00x0e-01"), "unreadable row"),
    (GOOD.replace(" 5.0000000e-08  1.0000000e-01", " 5.0000000e-08  nan"), "not finite"),
    (GOOD.replace(" 5.0000000e-08 ", " 1.5000000e-07 "), "does not increase"),
    (GOOD.replace(" 5.0000000e-08 ", " 0.0000000e+00 "), "does not increase"),
    (GOOD[:-20], "cut short"),
    (GOOD.replace(" 5.0000000e-08 ", "\n 5.0000000e-08 "), "blank"),
    (GOOD[:GOOD.index(" 2.5000000e-07")], "fewer than"),
    (GOOD.replace("v(rail)", "# v(rail)"), "fields but the header"),
])
def test_refuses_bad_files(tmp_path, text, message):
    print(f"checking a file that must fail with '{message}'")
    path = write(tmp_path, text)
    with pytest.raises(MeasurementError, match=re.escape(message)):
        waveform.read(path, ["v(rail)"])


def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        waveform.read(str(tmp_path / "absent.dat"))


def test_run_length_check(tmp_path):
    wave = waveform.read(write(tmp_path, GOOD))
    wave.require_until(1e-6, "the test")
    with pytest.raises(MeasurementError, match="cut short"):
        wave.require_until(1.1e-6, "the test")


def test_moving_average_removes_whole_cycles():
    time = np.linspace(0, 2e-6, 4001)
    values = 1.0 + 0.5 * np.sin(2 * np.pi * 10e6 * time) + 0.1 * time / 2e-6
    instants, mean = waveform.moving_average(time, values, 10 / 10e6)
    assert instants[0] == pytest.approx(1e-6)
    expected = 1.0 + 0.1 * (instants - 0.5e-6) / 2e-6
    assert mean == pytest.approx(expected, abs=1e-9)


def test_window_mean_is_exact_between_samples():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, 0.0])
    assert waveform.window_mean(time, values, 0.5, 2.0) == pytest.approx(1.5)
    assert waveform.window_mean(time, values, 0.0, 3.0) == pytest.approx(1.0)


@pytest.mark.parametrize("text, value", [
    ("10u", 1e-5), ("1m", 1e-3), ("2.5meg", 2.5e6), ("1e-6", 1e-6), ("-10", -10.0),
    ("3.3", 3.3), ("10us", 1e-5), ("4k", 4e3), (".5n", 0.5e-9),
])
def test_spice_numbers(text, value):
    assert waveform.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_text():
    with pytest.raises(ValueError):
        waveform.spice_number("fast")


def test_bare_node_names_read_as_voltages(tmp_path):
    path = tmp_path / "allv.dat"
    rows = "".join(f" {index * 1e-9:.7e}  {index * 0.1:.7e}  {index * 0.2:.7e}\n" for index in range(12))
    path.write_text(" time           rail           xfe.xmult.a1\n" + rows)
    wave = waveform.read(str(path), ["v(rail)", "v(xfe.xmult.a1)"])
    assert wave["v(xfe.xmult.a1)"][11] == pytest.approx(2.2)
    assert wave["v(rail)"][11] == pytest.approx(1.1)
