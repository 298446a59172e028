"""Power-good release tests"""

import numpy as np
import pytest

from alfrec import release
from alfrec.waveform import MeasurementError

FREQ = 50e6
TAU = 10e-6
RF_OFF = 3e-6
RF_ON = 13e-6


def sampled(duration, per_cycle=20):
    return np.arange(int(round(duration * FREQ * per_cycle)) + 1) / (FREQ * per_cycle)


def decaying_rail(time, start=2.2):
    """Rail held at start until the RF goes away, then discharged through 1 Mohm || 10 pF."""
    return np.where(time < RF_OFF, start, start * np.exp(-(time - RF_OFF) / TAU))


def release_instant(level, start=2.2):
    return RF_OFF + TAU * np.log(start / level)


def pg_of(time, rail, high):
    return np.where(high, rail, 0.0)


def test_decay_gives_the_rail_at_release(wrdata, measure):
    time = sampled(15e-6)
    rail = decaying_rail(time)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, rail > 1.3)})
    figures, _ = measure(release, [path, "--rf-off", RF_OFF, "--freq", FREQ])
    assert figures["vrelease"] == pytest.approx(1.3, abs=0.001)
    assert set(figures) == {"vrelease"}


def regulated(time, rail, off_level=1.7, tau=2e-6):
    """vout and the regulator's enable: on above off_level, then vout emptied with tau."""
    off = release_instant(off_level)
    enable = np.where(rail > off_level, rail, 0.0)
    vout = np.where(rail > off_level, 1.2, 1.2 * np.exp(-(time - off) / tau))
    return {"v(vout)": vout, "v(xfe.xreg.xcore.en)": enable}


def test_decay_gives_vout_at_release_and_after_the_turn_off(wrdata, measure):
    time = sampled(25e-6)
    rail = decaying_rail(time)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, rail > 1.3),
                         **regulated(time, rail)})
    figures, _ = measure(release, [path, "--rf-off", RF_OFF, "--freq", FREQ, "--vout"])
    gap = release_instant(1.3) - release_instant(1.7)
    assert figures["vout_release"] == pytest.approx(1.2 * np.exp(-gap / 2e-6), abs=1e-3)
    assert figures["vout_off"] == pytest.approx(1.2 * np.exp(-5), abs=2e-3)


def test_short_run_after_the_turn_off_fails(wrdata, measure):
    time = sampled(15e-6)
    rail = decaying_rail(time)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, rail > 1.3),
                         **regulated(time, rail)})
    with pytest.raises(MeasurementError):
        measure(release, [path, "--rf-off", RF_OFF, "--freq", FREQ, "--vout"])


def test_vout_missing_fails(wrdata, measure):
    time = sampled(15e-6)
    rail = decaying_rail(time)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, rail > 1.3)})
    with pytest.raises(MeasurementError):
        measure(release, [path, "--rf-off", RF_OFF, "--freq", FREQ, "--vout"])


def test_late_release_reads_low(wrdata, measure):
    # pg holds 3 us past the rail's 1.3 V, which is where it crosses 1.0 V
    time = sampled(15e-6)
    rail = decaying_rail(time)
    high = time < release_instant(1.3) + 3e-6
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, high)})
    figures, _ = measure(release, [path, "--rf-off", RF_OFF, "--freq", FREQ])
    assert figures["vrelease"] == pytest.approx(1.3 * np.exp(-0.3), abs=0.001)


def test_no_release_gives_no_figure(wrdata, measure):
    time = sampled(15e-6)
    rail = decaying_rail(time)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": rail})
    figures, output = measure(release, [path, "--rf-off", RF_OFF, "--freq", FREQ])
    assert not figures
    assert "never releases" in output


def test_pg_low_at_rf_off_gives_no_figure(wrdata, measure):
    # pg asserts, drops before the RF goes away, and never comes back
    time = sampled(15e-6)
    rail = decaying_rail(time)
    high = (time > 0.5e-6) & (time < 2e-6)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, high)})
    figures, output = measure(release, [path, "--rf-off", RF_OFF, "--freq", FREQ])
    assert not figures
    assert "not asserted at 3.0000 us" in output


# dropout


def dropout_rail(time, start=2.2, slope=0.2e6):
    """Rail decaying from RF off to RF on, then recharged at slope up to start."""
    rail = decaying_rail(time, start)
    bottom = start * np.exp(-(RF_ON - RF_OFF) / TAU)
    back = time >= RF_ON
    rail[back] = np.minimum(bottom + slope * (time[back] - RF_ON), start)
    return rail


def test_dropout_gives_release_and_assertion(wrdata, measure):
    time = sampled(22e-6)
    rail = dropout_rail(time)
    high = (time < RF_ON) & (rail > 1.3) | (time > RF_ON) & (rail > 1.5)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, high)})
    figures, _ = measure(release, [path, "--rf-off", RF_OFF, "--rf-on", RF_ON, "--freq", FREQ])
    assert figures["vrelease"] == pytest.approx(1.3, abs=0.001)

    # the ten-cycle average delays rail and pg alike, by half its span
    assert figures["vreassert"] == pytest.approx(1.5, abs=0.002)
    assert figures["pg_dip_mv"] == pytest.approx(0, abs=1e-6)


def test_pg_high_within_the_dropout_reads_its_rail(wrdata, measure):
    # pg releases at 1.3 V, then comes back at 1.0 V while the RF is still away
    time = sampled(22e-6)
    rail = dropout_rail(time)
    high = (time < RF_ON) & ((rail > 1.3) | (rail < 1.0)) | (time > RF_ON) & (rail > 1.5)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, high)})
    figures, output = measure(release, [path, "--rf-off", RF_OFF, "--rf-on", RF_ON,
                                        "--freq", FREQ])
    assert figures["vrelease"] == pytest.approx(1.3, abs=0.001)
    assert figures["vreassert"] == pytest.approx(1.0, abs=0.003)


def test_release_only_after_the_restore_gives_no_figure(wrdata, measure):
    time = sampled(22e-6)
    rail = dropout_rail(time)
    high = (time < RF_ON + 0.5e-6) | (rail > 1.5)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, high)})
    figures, output = measure(release, [path, "--rf-off", RF_OFF, "--rf-on", RF_ON,
                                        "--freq", FREQ])
    assert not figures
    assert "released only after the RF came back" in output


def test_no_assertion_after_the_restore_gives_no_figure(wrdata, measure):
    time = sampled(22e-6)
    rail = dropout_rail(time)
    high = (time < RF_ON) & (rail > 1.3)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, high)})
    figures, output = measure(release, [path, "--rf-off", RF_OFF, "--rf-on", RF_ON,
                                        "--freq", FREQ])
    assert set(figures) == {"vrelease"}
    assert "not asserted again" in output


@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_dropout_dip_takes_the_deeper_fall(wrdata, measure, first, second):
    # the rail is back at 2.2 V by 13.7 us, pg asserts at 2.1 V, and the dips come after it
    time = sampled(22e-6)
    rail = dropout_rail(time, slope=2e6)
    high = (time < RF_ON) & (rail > 1.3) | (time > RF_ON) & (rail > 2.1)
    for start, depth in ((13.9e-6, first), (14.3e-6, second)):
        rail = rail - depth * np.interp(time, start + np.array([0, 0.05, 0.3, 0.35]) * 1e-6,
                                        [0, 1, 1, 0])
    path = wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, high)})
    figures, _ = measure(release, [path, "--rf-off", RF_OFF, "--rf-on", RF_ON, "--freq", FREQ])

    # pg is averaged over 0.2 us of a 2 V/us ramp, so the assertion reads about 20 mV low
    assert figures["vreassert"] == pytest.approx(2.08, abs=0.005)
    assert figures["pg_dip_mv"] == pytest.approx(80, abs=0.01)


# bad input


def test_restore_before_removal_fails(wrdata):
    time = sampled(22e-6)
    rail = dropout_rail(time)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": rail})
    with pytest.raises(MeasurementError, match="come back after"):
        release.main([path, "--rf-off", str(RF_ON), "--rf-on", str(RF_OFF)])


def test_run_ending_before_the_restore_fails(wrdata):
    time = sampled(12e-6)
    rail = decaying_rail(time)
    path = wrdata(time, {"v(rail)": rail, "v(pg)": rail})
    with pytest.raises(MeasurementError, match="cut short"):
        release.main([path, "--rf-off", str(RF_OFF), "--rf-on", str(RF_ON)])


def test_command_line_and_failures(wrdata, command, tmp_path):
    time = sampled(15e-6)
    rail = decaying_rail(time)
    wrdata(time, {"v(rail)": rail, "v(pg)": pg_of(time, rail, rail > 1.3)}, name="decay.dat")
    status, figures, _, _ = command("release", ["decay.dat", "--rf-off", RF_OFF])
    assert status == 0
    assert figures["vrelease"] == pytest.approx(1.3, abs=0.001)

    # cut in the middle of a row, garbled, empty, absent, no pg column
    text = (tmp_path / "decay.dat").read_text()
    (tmp_path / "cut.dat").write_text(text[: len(text) // 2])
    (tmp_path / "garbled.dat").write_text(text.replace("e-06", "e-0?", 1))
    (tmp_path / "empty.dat").write_text("")
    wrdata(time, {"v(rail)": rail}, name="nopg.dat")
    for name in ("cut.dat", "garbled.dat", "empty.dat", "absent.dat", "nopg.dat"):
        print(f"checking that {name} fails")
        status, figures, _, error = command("release", [name, "--rf-off", RF_OFF])
        assert status != 0
        assert len(error.strip().splitlines()) == 1 and "error" in error
        assert not figures
