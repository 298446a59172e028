"""Efficiency measurement tests"""

import numpy as np
import pytest

from alfrec import efficiency
from alfrec.waveform import MeasurementError

FREQ = 915e6


def sampled(duration, per_cycle=20):
    return np.arange(int(round(duration * FREQ * per_cycle)) + 1) / (FREQ * per_cycle)


def test_available_power():
    # 0.2 V open-circuit amplitude from 50 ohm is -10 dBm
    assert efficiency.available_power(-10) == pytest.approx(0.2 ** 2 / (8 * 50))
    assert efficiency.available_power(10) == pytest.approx(10e-3)


def test_known_efficiency_from_row(wrdata, measure, monkeypatch):
    # 0.87 V with 50 mV of ripple into 50 kohm at -10 dBm
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-10")
    time = sampled(2e-6)
    rail = 0.87 + 0.05 * np.sin(2 * np.pi * FREQ * time + 0.3)
    figures, _ = measure(efficiency, [wrdata(time, {"v(rail)": rail})])
    expected = 100 * (0.87 ** 2 + 0.05 ** 2 / 2) / 50e3 / 1e-4
    assert figures["pce_pct"] == pytest.approx(expected, rel=1e-4)
    assert figures["pce_pct"] == pytest.approx(15.16, abs=0.01)
    assert figures["vrail_mean"] == pytest.approx(0.87, abs=1e-6)


def test_option_overrides_row_and_sets_scale(wrdata, measure, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-10")
    time = sampled(2e-6)
    path = wrdata(time, {"v(rail)": 0 * time + 1.2})
    figures, _ = measure(efficiency, [path, "--pin-dbm", -8, "--load", 1e6])
    assert figures["pce_pct"] == pytest.approx(100 * 1.44 / 1e6 / (1e-3 * 10 ** -0.8), rel=1e-5)


def test_window_holds_only_whole_cycles(wrdata, measure):
    # a window of 2.5 cycles uses exactly the last 2, so the fundamental's cross term cancels
    time = sampled(30 / FREQ, 40)[:-7]
    rail = 1.0 + 0.3 * np.sin(2 * np.pi * FREQ * time)
    path = wrdata(time, {"v(rail)": rail})
    figures, output = measure(efficiency, [path, "--pin-dbm", 0, "--window", 2.5 / FREQ,
                                           "--load", 1e3])
    assert "(2 cycles)" in output
    expected = 100 * (1.0 + 0.3 ** 2 / 2) / 1e3 / 1e-3
    assert figures["pce_pct"] == pytest.approx(expected, rel=2e-3)
    assert figures["vrail_mean"] == pytest.approx(1.0, abs=1e-3)


def test_unsettled_window_gives_no_efficiency(wrdata, measure):
    # 2% rise across the window, so its halves differ by about 1%
    time = sampled(2e-6)
    rail = 1.0 + 0.02 * time / 1e-6
    figures, output = measure(efficiency, [wrdata(time, {"v(rail)": rail}), "--pin-dbm", -10])
    assert "pce_pct" not in figures
    assert "not settled" in output
    assert figures["vrail_mean"] == pytest.approx(1.03, abs=1e-4)


def test_nearly_settled_window_passes(wrdata, measure):
    time = sampled(2e-6)
    rail = 1.0 + 0.008 * time / 1e-6
    figures, _ = measure(efficiency, [wrdata(time, {"v(rail)": rail}), "--pin-dbm", -10])
    assert "pce_pct" in figures


def test_missing_input_power_fails(wrdata, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PIN_DBM", raising=False)
    time = sampled(2e-6)
    path = wrdata(time, {"v(rail)": 0 * time + 1.0})
    with pytest.raises(MeasurementError, match="SIGNOFF_PIN_DBM"):
        efficiency.main([path])


def test_run_shorter_than_window_fails(wrdata):
    time = sampled(0.8e-6)
    path = wrdata(time, {"v(rail)": 0 * time + 1.0})
    with pytest.raises(MeasurementError, match="cut short"):
        efficiency.main([path, "--pin-dbm", "-10"])


def test_command_line_and_failures(wrdata, command, tmp_path):
    time = sampled(2e-6)
    wrdata(time, {"v(rail)": 0 * time + 0.87}, name="pce.dat")
    status, figures, _, _ = command("efficiency", ["pce.dat"], {"SIGNOFF_PIN_DBM": "-10"})
    assert status == 0
    assert figures["pce_pct"] == pytest.approx(100 * 0.87 ** 2 / 50e3 / 1e-4, rel=1e-6)

    text = (tmp_path / "pce.dat").read_text()
    (tmp_path / "cut.dat").write_text(text[: len(text) - 9])
    (tmp_path / "garbled.dat").write_text(text.replace("v(rail)", "1.0"))
    (tmp_path / "empty.dat").write_text("")
    for name in ("cut.dat", "garbled.dat", "empty.dat"):
        print(f"checking that {name} fails")
        status, figures, _, error = command("efficiency", [name], {"SIGNOFF_PIN_DBM": "-10"})
        assert status != 0 and "error" in error and not figures
