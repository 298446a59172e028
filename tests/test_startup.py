"""Reference start-up measurement tests"""

import numpy as np
import pytest

from alfrec import startup
from alfrec.waveform import MeasurementError

# rail ramped from 0 V to 2 V in 10 us, then held to 20 us
TIME = np.arange(20001) * 1e-9
RAIL = np.interp(TIME, [0, 10e-6, 20e-6], [0, 2.0, 2.0])


def run(wrdata, measure, vref, argv=()):
    return measure(startup, [wrdata(TIME, {"v(rail)": RAIL, "v(vref)": vref})] + list(argv))


def test_reference_rising_into_its_band(wrdata, measure):
    # vref climbs from 0 at a 0.8 V rail to 0.85 V at 1.0 V, so it is within 5% from 0.99 V
    vref = 0.85 * np.clip((RAIL - 0.8) / 0.2, 0, 1)
    figures, _ = run(wrdata, measure, vref)
    assert figures["vref_final"] == pytest.approx(0.85, abs=1e-6)
    assert figures["v_started"] == pytest.approx(0.99, abs=1e-4)


def test_reference_falling_into_its_band(wrdata, measure):
    # vref overshoots to 1.0 V at a 1.0 V rail and comes down to 0.85 V at 1.2 V
    vref = np.interp(RAIL, [0, 0.8, 1.0, 1.2, 2.0], [0, 0, 1.0, 0.85, 0.85])
    figures, _ = run(wrdata, measure, vref)
    assert figures["v_started"] == pytest.approx(1.2 - 0.2 * 0.0425 / 0.15, abs=1e-4)


def test_reference_with_both_edges_takes_the_last(wrdata, measure):
    # inside early, out again at a 1.5 V rail, back within 5% at 1.6 V
    vref = np.interp(RAIL, [0, 0.5, 1.4, 1.5, 1.6, 2.0], [0.85, 0.85, 0.85, 0.7, 0.85, 0.85])
    figures, _ = run(wrdata, measure, vref)
    assert figures["v_started"] == pytest.approx(1.5 + 0.1 * (0.8075 - 0.7) / 0.15, abs=1e-4)


def test_final_value_is_the_last_percent(wrdata, measure):
    # vref reaches 0.80 V at a 1.0 V rail (5 us) and drifts to 0.85 V at 20 us, so the mean of
    # the last 0.2 us is 0.8497 V and the band's lower edge is crossed at 7.155 us
    vref = np.interp(TIME, [0, 4e-6, 5e-6, 20e-6], [0, 0, 0.80, 0.85])
    final = 0.80 + 0.05 * 14.9 / 15
    figures, _ = run(wrdata, measure, vref)
    assert figures["vref_final"] == pytest.approx(final, abs=1e-6)
    instant = 5e-6 + 15e-6 * (0.95 * final - 0.80) / 0.05
    assert figures["v_started"] == pytest.approx(2.0 * instant / 10e-6, abs=1e-4)


def test_reference_always_within_its_band(wrdata, measure):
    figures, output = run(wrdata, measure, 0 * RAIL + 0.85 + 0.01 * np.sin(TIME * 1e6))
    assert figures["v_started"] == pytest.approx(0.0, abs=1e-12)
    assert "from the first sample" in output


def test_dead_reference(wrdata, measure):
    figures, output = run(wrdata, measure, 0 * RAIL + 0.05)
    assert figures == {"vref_final": pytest.approx(0.05)}
    assert "dead" in output


def test_run_shorter_than_the_ramp_fails(wrdata, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRAMP", "1m")
    path = wrdata(TIME, {"v(rail)": RAIL, "v(vref)": 0 * RAIL + 0.85})
    with pytest.raises(MeasurementError, match="cut short"):
        startup.main([path])


def test_ramp_from_the_row_is_checked(wrdata, measure, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRAMP", "10u")
    figures, _ = run(wrdata, measure, 0.85 * np.clip((RAIL - 0.8) / 0.2, 0, 1))
    assert figures["v_started"] == pytest.approx(0.99, abs=1e-4)


def test_command_line_and_failures(wrdata, command, tmp_path):
    vref = 0.85 * np.clip((RAIL - 0.8) / 0.2, 0, 1)
    wrdata(TIME, {"v(rail)": RAIL, "v(vref)": vref}, name="refstart.dat")
    status, figures, _, _ = command("startup", ["refstart.dat"], {"SIGNOFF_TRAMP": "10u"})
    assert status == 0 and figures["v_started"] == pytest.approx(0.99, abs=1e-4)

    text = (tmp_path / "refstart.dat").read_text()
    (tmp_path / "cut.dat").write_text(text[: len(text) - 30])
    (tmp_path / "garbled.dat").write_text(text.replace("v(vref)", "v(vref) v(extra)"))
    (tmp_path / "empty.dat").write_text("")
    (tmp_path / "header.dat").write_text(text.split("\n", 1)[0] + "\n")
    for name in ("cut.dat", "garbled.dat", "empty.dat", "header.dat"):
        print(f"checking that {name} fails")
        status, figures, _, error = command("startup", [name])
        assert status != 0 and "error" in error and not figures
