"""Charge measurement tests"""

import re

import numpy as np
import pytest

from alfrec import charge
from alfrec.waveform import MeasurementError

FREQ = 50e6
SPAN = 10 / FREQ
TAU = 2e-6


def sampled(duration, freq=FREQ, per_cycle=20):
    return np.arange(int(round(duration * freq * per_cycle)) + 1) / (freq * per_cycle)


def ripple(time, amplitude, freq=FREQ):
    return amplitude * np.sin(2 * np.pi * freq * time)


def exponential_case(final, start, duration, rf_on=0.0):
    """Averaged rail, settled rail and settling time of an exponential approach."""
    time = sampled(duration)
    since = np.maximum(time - rf_on, 0)
    rail = final + (start - final) * np.exp(-since / TAU)
    rail[time < rf_on] = start

    # average the exponential over ten trailing cycles, in closed form
    gain = TAU / SPAN * (np.exp(SPAN / TAU) - 1)
    tail_start, tail_stop = duration - 2e-6 - rf_on, duration - rf_on
    tail = TAU * (np.exp(-tail_start / TAU) - np.exp(-tail_stop / TAU)) / 2e-6
    vrail = final + (start - final) * gain * tail
    edge = vrail * (1.01 if start > final else 0.99)
    settle = -TAU * np.log((edge - final) / ((start - final) * gain))
    return time, rail, vrail, settle


def test_settles_from_below(wrdata, measure):
    time, rail, vrail, settle = exponential_case(2.0, 0.0, 30e-6)
    path = wrdata(time, {"v(rail)": rail + ripple(time, 0.2), "v(pg)": 0 * time})
    figures, _ = measure(charge, [path, "--freq", FREQ])
    assert figures["vrail"] == pytest.approx(vrail, abs=1e-5)
    assert figures["t_settle_us"] == pytest.approx(settle * 1e6, abs=0.005)
    assert figures["t_settle_us"] == pytest.approx(9.31, abs=0.02)


def test_settles_from_above(wrdata, measure):
    time, rail, vrail, settle = exponential_case(2.0, 3.0, 30e-6)
    path = wrdata(time, {"v(rail)": rail + ripple(time, 0.2), "v(pg)": 0 * time})
    figures, _ = measure(charge, [path, "--freq", FREQ])
    assert figures["vrail"] == pytest.approx(vrail, abs=1e-5)
    assert figures["t_settle_us"] == pytest.approx(settle * 1e6, abs=0.005)


def test_settling_counts_the_last_entry_after_overshoot(wrdata, measure):
    # rise to 2.1 V at 5 us and fall back to 2.0 V at 10 us. The averaged rail lags by half
    # its span, so it leaves the band's upper edge (2.02 V) at 4.91 us and re-enters at 9.1 us.
    time = sampled(20e-6)
    rail = np.interp(time, [0, 5e-6, 10e-6, 20e-6], [0, 2.1, 2.0, 2.0])
    path = wrdata(time, {"v(rail)": rail + ripple(time, 0.1), "v(pg)": 0 * time})
    figures, _ = measure(charge, [path, "--freq", FREQ])
    assert figures["vrail"] == pytest.approx(2.0, abs=1e-6)
    assert figures["t_settle_us"] == pytest.approx(9.1, abs=0.002)


def test_never_leaving_the_band_settles_at_once(wrdata, measure):
    # default 915 MHz, so the first averaged sample is ten cycles in
    time = sampled(4e-6, 915e6, 16)
    rail = 1.9 + ripple(time, 0.3, 915e6)
    pg = np.where(time >= 1e-6, rail, 0.0)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg})
    figures, _ = measure(charge, [path])
    assert figures["vrail"] == pytest.approx(1.9, abs=1e-6)
    assert figures["t_settle_us"] == pytest.approx(10 / 915e6 * 1e6, abs=1e-5)
    assert figures["t_pg_us"] == pytest.approx(1.0 + 5 / 915e6 * 1e6, abs=0.0005)


def test_rail_still_moving_has_no_settling_time(wrdata, measure):
    time = sampled(10e-6)
    rail = 0.2e6 * time
    path = wrdata(time, {"v(rail)": rail, "v(pg)": 0 * time})
    figures, output = measure(charge, [path, "--freq", FREQ])
    assert "vrail" not in figures
    assert "t_settle_us" not in figures
    assert "still moves at 200.000 mV/us" in output


def test_times_count_from_rf_on(wrdata, measure):
    time, rail, vrail, settle = exponential_case(2.0, 0.0, 31e-6, rf_on=1e-6)
    pg = np.where(time >= 9e-6, rail, 0.0)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg})
    figures, _ = measure(charge, [path, "--freq", FREQ, "--rf-on", 1e-6])
    assert figures["vrail"] == pytest.approx(vrail, abs=1e-5)
    assert figures["t_settle_us"] == pytest.approx(settle * 1e6, abs=0.005)
    assert figures["t_pg_us"] == pytest.approx(8.1, abs=0.002)


# power-good cases


def rail_and_time(duration=20e-6):
    time = sampled(duration)
    return time, 2.0 * (1 - np.exp(-time / TAU))


def test_pg_rising_once(wrdata, measure):
    time, rail = rail_and_time()
    pg = np.where(time >= 8e-6, rail, 0.0) + ripple(time, 0.05)
    path = wrdata(time, {"v(rail)": rail + ripple(time, 0.2), "v(pg)": pg})
    figures, _ = measure(charge, [path, "--freq", FREQ])
    assert figures["t_pg_us"] == pytest.approx(8.1, abs=0.002)


def test_pg_falling_before_rising(wrdata, measure):
    # pg starts high on a rail below 0.9 V, falls, and asserts for good at 8 us
    time, rail = rail_and_time()
    pg = np.where((time < 0.5e-6) | (time >= 8e-6), rail, 0.0)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg})
    figures, _ = measure(charge, [path, "--freq", FREQ])
    assert figures["t_pg_us"] == pytest.approx(8.1, abs=0.002)


def test_pg_rising_then_falling_gives_no_time(wrdata, measure):
    time, rail = rail_and_time()
    pg = np.where((time >= 8e-6) & (time < 15e-6), rail, 0.0)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg})
    figures, output = measure(charge, [path, "--freq", FREQ])
    assert "t_pg_us" not in figures
    assert "not asserted at the end" in output


def test_pg_at_six_tenths_of_the_rail_gives_no_time(wrdata, measure):
    time, rail = rail_and_time()
    path = wrdata(time, {"v(rail)": rail, "v(pg)": 0.6 * rail})
    figures, output = measure(charge, [path, "--freq", FREQ])
    assert "t_pg_us" not in figures
    assert "rail at 0.9000 V" in output
    assert set(figures) == {"vrail", "t_settle_us"}


def test_false_early_pg_gives_no_time(wrdata, measure):
    # pg asserts at a 1.1 V rail, drops at 1.2 V, and asserts again at 12 us
    time = sampled(20e-6)
    rail = np.interp(time, [0, 10e-6, 20e-6], [0, 2.0, 2.0])
    pg = np.where(((rail >= 1.1) & (rail < 1.2)) | (time >= 12e-6), rail, 0.0)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg})
    figures, output = measure(charge, [path, "--freq", FREQ])
    assert "t_pg_us" not in figures
    early = re.search(r"no t_pg_us, pg asserted at (\S+) us with the rail at (\S+) V", output)
    assert float(early.group(1)) == pytest.approx(5.6, abs=0.002)
    assert float(early.group(2)) == pytest.approx(1.1, abs=0.001)
    late = re.findall(r"^pg asserted at (\S+) us", output, re.MULTILINE)
    assert [float(instant) for instant in late] == pytest.approx([5.6, 12.1], abs=0.002)


def test_pg_only_ever_at_a_high_rail(wrdata, measure):
    # the same waveform without the early pulse gives a time
    time = sampled(20e-6)
    rail = np.interp(time, [0, 10e-6, 20e-6], [0, 2.0, 2.0])
    pg = np.where(time >= 12e-6, rail, 0.0)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg})
    figures, _ = measure(charge, [path, "--freq", FREQ])
    assert figures["t_pg_us"] == pytest.approx(12.1, abs=0.002)


# bad input


def test_run_shorter_than_tail_and_average_fails(wrdata):
    time, rail = rail_and_time(2.1e-6)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": rail})
    with pytest.raises(MeasurementError, match="cut short"):
        charge.main([path, "--freq", str(FREQ)])


def test_missing_pg_column_fails(wrdata):
    time, rail = rail_and_time()
    path = wrdata(time, {"v(rail)": rail})
    with pytest.raises(MeasurementError, match="no column v\\(pg\\)"):
        charge.main([path, "--freq", str(FREQ)])


def test_command_line_and_failures(wrdata, command, tmp_path):
    time, rail = rail_and_time()
    pg = np.where(time >= 8e-6, rail, 0.0)
    wrdata(time, {"v(rail)": rail, "v(pg)": pg}, name="charge.dat")
    status, figures, _, _ = command("charge", ["charge.dat", "--freq", FREQ])
    assert status == 0
    assert figures["t_pg_us"] == pytest.approx(8.1, abs=0.002)

    # cut in the middle of a row, garbled, empty
    text = (tmp_path / "charge.dat").read_text()
    (tmp_path / "cut.dat").write_text(text[: len(text) // 2])
    (tmp_path / "garbled.dat").write_text(text.replace("e-06", "e-0?", 1))
    (tmp_path / "empty.dat").write_text("")
    for name in ("cut.dat", "garbled.dat", "empty.dat", "absent.dat"):
        print(f"checking that {name} fails")
        status, figures, _, error = command("charge", [name, "--freq", FREQ])
        assert status != 0
        assert len(error.strip().splitlines()) == 1 and "error" in error
        assert not figures


def test_rail_creeping_at_the_end_gives_no_figure(wrdata, measure):
    # the clamp's gate tail seen at -5 dBm: 2.645 V and still falling 1.3 mV/us at the end
    time = sampled(45e-6)
    rail = np.interp(time, [0, 2e-6, 45e-6], [0, 2.70, 2.645])
    path = wrdata(time, {"v(rail)": rail + ripple(time, 0.1), "v(pg)": 0 * time})
    figures, output = measure(charge, [path, "--freq", FREQ])
    assert "vrail" not in figures
    assert "t_settle_us" not in figures
    assert "still moves at -1.279" in output


def test_rail_creeping_upwards_gives_no_figure(wrdata, measure):
    # 1.8 V rising at 1 mV/us, which leaves a 1% band within 18 us
    time = sampled(30e-6)
    rail = np.interp(time, [0, 1e-6, 30e-6], [0, 1.771, 1.80])
    path = wrdata(time, {"v(rail)": rail + ripple(time, 0.1), "v(pg)": 0 * time})
    figures, output = measure(charge, [path, "--freq", FREQ])
    assert "vrail" not in figures
    assert "still moves at 1.000" in output


def test_slow_drift_within_the_horizon_keeps_the_figure(wrdata, measure):
    # 2.0 V rising at 0.3 mV/us moves 9 mV in 30 us, inside its 20 mV band
    time = sampled(30e-6)
    rail = np.interp(time, [0, 1e-6, 30e-6], [0, 1.9913, 2.0])
    path = wrdata(time, {"v(rail)": rail + ripple(time, 0.1), "v(pg)": 0 * time})
    figures, _ = measure(charge, [path, "--freq", FREQ])
    assert figures["vrail"] == pytest.approx(1.9997, abs=2e-4)


# rail dip as pg asserts


def dipped_rail(time, dips):
    """Rail at 1.8 V with trapezoidal dips of (start, depth), 0.1 us edges and a 0.3 us bottom.

    The bottom outlasts the ten-cycle average (0.2 us at 50 MHz), so the averaged rail reaches the
    whole depth.
    """
    rail = 1.8 + 0 * time
    for start, depth in dips:
        rail -= depth * np.interp(time, start + np.array([0, 0.1, 0.4, 0.5]) * 1e-6, [0, 1, 1, 0])
    return rail


@pytest.mark.parametrize("dips, deepest", [([(8.15e-6, 0.10), (8.65e-6, 0.04)], 100),
                                           ([(8.15e-6, 0.04), (8.65e-6, 0.10)], 100)])
def test_pg_dip_takes_the_deeper_fall(wrdata, measure, dips, deepest):
    time = sampled(12e-6)
    rail = dipped_rail(time, dips)
    pg = np.where(time >= 8e-6, rail, 0.0)
    path = wrdata(time, {"v(rail)": rail + ripple(time, 0.2), "v(pg)": pg})
    figures, _ = measure(charge, [path, "--freq", FREQ])
    assert figures["t_pg_us"] == pytest.approx(8.1, abs=0.002)
    assert figures["pg_dip_mv"] == pytest.approx(deepest, abs=0.01)


def test_pg_dip_outside_the_window_is_left_out(wrdata, measure):
    time = sampled(12e-6)
    rail = dipped_rail(time, [(8.15e-6, 0.04), (9.4e-6, 0.3)])
    pg = np.where(time >= 8e-6, rail, 0.0)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg})
    figures, _ = measure(charge, [path, "--freq", FREQ])
    assert figures["pg_dip_mv"] == pytest.approx(40, abs=0.01)


def test_pg_dip_on_a_rising_rail_is_zero(wrdata, measure):
    time = sampled(12e-6)
    rail = 1.5 + 0.1e6 * time
    pg = np.where(time >= 8e-6, rail, 0.0)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg})
    figures, _ = measure(charge, [path, "--freq", FREQ])
    assert figures["pg_dip_mv"] == pytest.approx(0, abs=1e-6)


def test_pg_dip_needs_the_whole_window(wrdata, measure):
    time = sampled(8.7e-6)
    rail = dipped_rail(time, [(8.15e-6, 0.1)])
    pg = np.where(time >= 8e-6, rail, 0.0)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg})
    figures, output = measure(charge, [path, "--freq", FREQ])
    assert "pg_dip_mv" not in figures
    assert "no pg_dip_mv" in output
