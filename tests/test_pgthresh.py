"""Power-good threshold measurement tests"""

import numpy as np
import pytest

from alfrec import pgthresh
from alfrec.waveform import MeasurementError

# rail ramped from 0 V to 2.5 V and back at 1 V/ms, 1 mV a sample
TIME = np.arange(5001) * 1e-6
RAIL = np.interp(TIME, [0, 2.5e-3, 5e-3], [0, 2.5, 0])
UP = TIME <= 2.5e-3


def comparator(rise, fall):
    """pg of a hysteretic comparator, a rail-to-ground level."""
    state, pg = False, []
    for level in RAIL:
        if not state and level >= rise:
            state = True
        elif state and level < fall:
            state = False
        pg.append(level if state else 0.0)
    return np.array(pg)


def run(wrdata, measure, pg, time=TIME, rail=RAIL):
    return measure(pgthresh, [wrdata(time, {"v(rail)": rail, "v(pg)": pg})])


def test_rising_threshold_and_hysteresis(wrdata, measure):
    figures, _ = run(wrdata, measure, comparator(1.5, 1.35))
    assert figures["vrise"] == pytest.approx(1.5, abs=0.001)
    assert figures["hyst_mv"] == pytest.approx(150, abs=2)


def test_falling_threshold_above_rising_gives_negative_hysteresis(wrdata, measure):
    pg = np.where((UP & (RAIL >= 1.4)) | (~UP & (RAIL >= 1.6)), RAIL, 0.0)
    figures, _ = run(wrdata, measure, pg)
    assert figures["vrise"] == pytest.approx(1.4, abs=0.001)
    assert figures["hyst_mv"] == pytest.approx(-200, abs=2)


def test_pg_falling_before_it_rises(wrdata, measure):
    # pg starts high on a low rail, as the output's junctions hold it, then falls at 0.5 V
    pg = comparator(1.5, 1.35)
    early = UP & (RAIL < 0.5)
    pg[early] = 0.6 * RAIL[early]
    figures, _ = run(wrdata, measure, pg)
    assert figures["vrise"] == pytest.approx(1.5, abs=0.001)
    assert figures["hyst_mv"] == pytest.approx(150, abs=2)


def test_release_before_the_peak_is_not_the_falling_threshold(wrdata, measure):
    pg = comparator(1.5, 1.35)
    pg[UP & (RAIL >= 2.0) & (RAIL < 2.2)] = 0.0
    figures, _ = run(wrdata, measure, pg)
    assert figures["vrise"] == pytest.approx(1.5, abs=0.001)
    assert figures["hyst_mv"] == pytest.approx(150, abs=2)


def test_first_release_after_the_peak_counts(wrdata, measure):
    # a second pulse on the way down, from 1.2 V to 1.1 V, is released later and lower
    pg = comparator(1.5, 1.35)
    pulse = ~UP & (RAIL >= 1.1) & (RAIL < 1.2)
    pg[pulse] = RAIL[pulse]
    figures, _ = run(wrdata, measure, pg)
    assert figures["hyst_mv"] == pytest.approx(150, abs=2)


def test_first_assertion_on_the_way_up_counts(wrdata, measure):
    pg = comparator(1.5, 1.35)
    pg[UP & (RAIL >= 1.1) & (RAIL < 1.2)] = RAIL[UP & (RAIL >= 1.1) & (RAIL < 1.2)]
    figures, _ = run(wrdata, measure, pg)
    assert figures["vrise"] == pytest.approx(1.1, abs=0.001)


def test_pg_at_six_tenths_of_the_rail(wrdata, measure):
    figures, output = run(wrdata, measure, 0.6 * RAIL)
    assert figures["vrise"] == pytest.approx(0.9, abs=1e-9)
    assert "hyst_mv" not in figures
    assert "has not released" in output


def test_release_below_the_lowest_rail_gives_no_hysteresis(wrdata, measure):
    figures, output = run(wrdata, measure, comparator(1.5, 0.5))
    assert figures["vrise"] == pytest.approx(1.5, abs=0.001)
    assert "hyst_mv" not in figures
    assert "has not released" in output


def test_no_assertion(wrdata, measure):
    figures, output = run(wrdata, measure, 0 * RAIL)
    assert figures == {}
    assert "never asserts" in output


def test_ramp_cut_short_fails(wrdata):
    keep = TIME <= 3.5e-3
    path = wrdata(TIME[keep], {"v(rail)": RAIL[keep], "v(pg)": comparator(1.5, 1.35)[keep]})
    with pytest.raises(MeasurementError, match="cut short"):
        pgthresh.main([path])


def test_run_shorter_than_required_fails(wrdata):
    path = wrdata(TIME, {"v(rail)": RAIL, "v(pg)": comparator(1.5, 1.35)})
    with pytest.raises(MeasurementError, match="cut short"):
        pgthresh.main([path, "--until", "6e-3"])


def test_command_line_and_failures(wrdata, command, tmp_path):
    wrdata(TIME, {"v(rail)": RAIL, "v(pg)": comparator(1.6, 1.45)}, name="pgthresh.dat")
    status, figures, _, _ = command("pgthresh", ["pgthresh.dat"])
    assert status == 0
    assert figures["vrise"] == pytest.approx(1.6, abs=0.001)
    assert figures["hyst_mv"] == pytest.approx(150, abs=2)

    text = (tmp_path / "pgthresh.dat").read_text()
    (tmp_path / "cut.dat").write_text(text[: len(text) // 3])
    (tmp_path / "garbled.dat").write_text(text.replace(" 1.0000000e-06 ", " 1.0000000e-06 x "))
    (tmp_path / "empty.dat").write_text("")
    for name in ("cut.dat", "garbled.dat", "empty.dat"):
        print(f"checking that {name} fails")
        status, figures, _, error = command("pgthresh", [name])
        assert status != 0 and "error" in error and not figures
