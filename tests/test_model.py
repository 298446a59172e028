"""Rail model tests"""

import math

import numpy as np
import pytest

from alfrec import model
from alfrec.waveform import MeasurementError

from conftest import write_wrdata


def flat_fit(v0, r0, conductance=50e-6, capacitance=300e-15, cmim=74e-15, other=0.0):
    """A fit whose every amplitude has the same V0, R0 and admittance."""
    amplitudes = [0.2, 0.6, 1.0]
    rail = np.linspace(0, model.SWEEP_STOP, 37)
    return model.Fit(
        corner="tt", amplitudes=amplitudes, v0=[v0] * 3, r0=[r0] * 3,
        conductance=[conductance] * 3, conductance_slope=[0.0] * 3,
        susceptance=[model.OMEGA * capacitance] * 3, susceptance_slope=[0.0] * 3,
        cmim_farad=cmim, sweep_rail=list(rail), clamp_current=[other] * 37,
        quiescent_current=[0.0] * 37, vt_sigma=1e-3)


def test_fit_recovers_v0_and_r0():
    print("two points on Vout = 4 (0.7 V - 12 kohm Iout)")
    v0, r0 = 0.7, 12e3
    points = [(model.STAGES * (v0 - r0 * current), current) for current in (2e-6, 15e-6)]
    fitted = model.thevenin(points)
    assert fitted == pytest.approx((v0, r0), rel=1e-12)


def test_fit_refuses_equal_currents():
    print("two points with the same current")
    with pytest.raises(MeasurementError, match="ill-conditioned"):
        model.thevenin([(2.0, 5e-6), (2.1, 5.01e-6)])


def test_fit_refuses_negative_resistance():
    print("rail rising with current")
    with pytest.raises(MeasurementError, match="ill-conditioned"):
        model.thevenin([(1.0, 2e-6), (2.0, 10e-6)])


def test_lmatch_amplitude_by_hand():
    print("-10 dBm through the match into a shunt of 0.5 pF and 100 uS")
    # Worked by hand: Vs = sqrt(8 * 50 * 1e-4) = 0.2 V, wL = 310.4522 ohm, wL/40 = 7.7613 ohm,
    # Y = 1e-4 + j 2.874557e-3 S, 1 + (57.7613 + j 310.4522) Y = 0.113364 + j 0.197083, |.| = 0.227361
    vsource = model.source_amplitude(-10)
    assert vsource == pytest.approx(0.2, rel=1e-12)
    shunt = 100e-6 + 1j * model.OMEGA * 0.5e-12
    assert model.rfin_amplitude(vsource, shunt) == pytest.approx(0.2 / 0.227361, rel=1e-5)


def test_rail_matches_closed_form():
    print("settled rail with no clamp against V0/(R0/RL + 1/n)")
    for v0, r0, rload in [(0.7, 12e3, 1e6), (0.4, 50e3, 50e3), (1.0, 5e3, 200e3)]:
        expected = v0 / (r0 / rload + 1 / model.STAGES)
        assert model.settled_rail(v0, r0, rload) == pytest.approx(expected, rel=1e-6)
        assert model.closed_form_rail(v0, r0, rload) == pytest.approx(expected, rel=1e-12)


def test_solve_without_other_loads():
    print("whole solve with a flat fit: rail and amplitude consistent")
    fit = flat_fit(0.7, 12e3)
    amplitude, rail, current = fit.solve(-10, 1e6)
    assert rail == pytest.approx(model.closed_form_rail(0.7, 12e3, 1e6), rel=1e-6)
    shunt = 1j * model.OMEGA * (model.PAD_FARAD + 74e-15) + fit.admittance(amplitude, current)
    assert amplitude == pytest.approx(model.rfin_amplitude(model.source_amplitude(-10), shunt), rel=1e-5)


def test_other_loads_lower_the_rail():
    print("a constant 1 uA drawn beside the load")
    fit = flat_fit(0.7, 12e3, other=1e-6)
    rail = fit.solve(-10, 1e6)[1]
    expected = (0.7 - 12e3 * 1e-6) / (12e3 / 1e6 + 1 / model.STAGES)
    assert rail == pytest.approx(expected, rel=1e-6)


def test_outside_the_fitted_range_raises():
    print("an input that puts rfin beyond the fitted amplitudes")
    with pytest.raises(MeasurementError, match="outside"):
        flat_fit(0.7, 12e3).solve(10, 1e6)


def block_run(path, amplitude=0.7, rail=1.5, conductance=300e-6, capacitance=350e-15, drift=0.0):
    """A block run's output with a known rail and input admittance."""
    stop = model.FIRST_STOP
    time = np.arange(stop - 400 / model.FREQUENCY, stop + 1e-15, 1 / model.FREQUENCY / 40)
    phase = model.OMEGA * time
    voltage = amplitude * np.sin(phase)
    current = conductance * voltage + model.OMEGA * capacitance * amplitude * np.cos(phase)
    rails = rail + drift * (time - time[0]) / (time[-1] - time[0])
    write_wrdata(path, time, {"v(rail)": rails, "i(vrf)": -current, "v(rfin)": voltage})
    return str(path)


def test_block_point_reads_admittance(tmp_path):
    print("block run with 300 uS and 350 fF at the input")
    point = model.block_point(block_run(tmp_path / "run.dat"), 1.0, 50e3)
    assert point["rail"] == pytest.approx(1.5, rel=1e-9)
    assert point["current"] == pytest.approx(0.5 / 50e3, rel=1e-9)
    assert point["conductance"] == pytest.approx(300e-6, rel=1e-3)
    assert point["susceptance"] / model.OMEGA == pytest.approx(350e-15, rel=1e-3)


def test_block_point_flags_a_moving_rail(tmp_path):
    print("block run whose rail still climbs")
    assert model.block_point(block_run(tmp_path / "run.dat"), 1.0, 50e3)["settled"]
    assert not model.block_point(block_run(tmp_path / "run.dat", drift=0.05), 1.0, 50e3)["settled"]


def test_aitken_finds_a_geometric_limit():
    print("three means approaching 2.0 V by halves, and a flat or growing series")
    assert model.aitken(1.0, 1.5, 1.75) == pytest.approx(2.0, rel=1e-12)
    assert model.aitken(1.0, 1.0, 1.0) == 1.0
    assert model.aitken(1.0, 1.1, 1.3) == 1.3


def test_block_point_refuses_missing_and_garbled_output(tmp_path):
    print("no file, a cut file and a garbled row")
    with pytest.raises(MeasurementError, match="no such file"):
        model.block_point(str(tmp_path / "none.dat"), 0.0, 50e3)
    path = block_run(tmp_path / "run.dat")
    text = open(path).read()
    with open(tmp_path / "cut.dat", "w") as stream:
        stream.write(text[: len(text) // 2])
    with pytest.raises(MeasurementError):
        model.block_point(str(tmp_path / "cut.dat"), 0.0, 50e3)
    lines = text.splitlines(keepends=True)
    lines[100] = lines[100].replace("e", "x", 1)
    with open(tmp_path / "garbled.dat", "w") as stream:
        stream.write("".join(lines))
    with pytest.raises(MeasurementError, match="unreadable"):
        model.block_point(str(tmp_path / "garbled.dat"), 0.0, 50e3)


def test_printed_values_must_all_be_there():
    print("echoed values: one missing, one twice, one not a number")
    assert model.read_printed("cmim_ff = 74.6\n", ["cmim_ff"], "log") == {"cmim_ff": 74.6}
    with pytest.raises(MeasurementError, match="no cmim_ff"):
        model.read_printed("other = 1\n", ["cmim_ff"], "log")
    with pytest.raises(MeasurementError, match="twice"):
        model.read_printed("cmim_ff = 1\ncmim_ff = 2\n", ["cmim_ff"], "log")
    with pytest.raises(MeasurementError, match="not a number"):
        model.read_printed("cmim_ff = nonsense\n", ["cmim_ff"], "log")


def test_fit_file_round_trip(tmp_path):
    print("fit saved and loaded")
    fit = flat_fit(0.7, 12e3)
    fit.save(tmp_path / "fit.json")
    assert model.Fit.load(tmp_path / "fit.json") == fit
    (tmp_path / "bad.json").write_text("{\"corner\": ")
    with pytest.raises(MeasurementError, match="no fit"):
        model.Fit.load(tmp_path / "bad.json")


def test_command_fails_without_its_netlist(command, tmp_path):
    print("command run with a missing netlist")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    status, figures, _, error = command("model", [], {
        "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(tmp_path / "missing.spice")})
    assert status != 0
    assert figures == {}
    assert "no such file" in error


def test_command_fails_on_a_failed_simulation(command, tmp_path):
    print("command run on a header that ngspice cannot read")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /nonexistent/models.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    status, figures, _, error = command("model", [], {
        "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)})
    assert status != 0
    assert figures == {}
    assert "alfrec.model: error" in error


def test_sweep_marks_inputs_outside_the_fit():
    print("sweep of a flat fit: inside the amplitudes a rail, outside none")
    from alfrec import sweep
    rows = sweep.sweep(flat_fit(0.7, 12e3))
    assert len(rows) == len(sweep.INPUTS)
    inside = [row for row in rows if row["rail_v"] is not None]
    assert inside and all(row["rail_v"] == pytest.approx(model.closed_form_rail(0.7, 12e3, 1e6), rel=1e-6)
                          for row in inside)
    assert any(row["rail_v"] is None for row in rows)


def test_yield_needs_matched_threshold_samples(tmp_path):
    print("threshold samples: matched pairs read, a missing partner refused")
    from alfrec import pgyield
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\n"
                    "pg_rise_mc,ss sample 1,1.50,V,schematic\npg_hyst_mc,ss sample 1,150,mV,schematic\n"
                    "pg_rise_mc,ss sample 2,1.55,V,schematic\npg_hyst_mc,ss sample 2,160,mV,schematic\n"
                    "pg_rise_mc,tt sample 1,1.45,V,schematic\n")
    rise, hyst = pgyield.threshold_samples(str(good), "ss")
    assert list(rise) == [1.50, 1.55]
    assert list(hyst) == pytest.approx([0.150, 0.160])
    with pytest.raises(MeasurementError, match="no matched"):
        pgyield.threshold_samples(str(good), "tt")


def test_extrapolation_finds_the_fixed_point():
    print("snapshots of x -> M x + b, three modes of 0.9, 0.6 and 0.3 a window")
    rng = np.random.default_rng(7)
    basis = rng.normal(size=(3, 3))
    matrix = basis @ np.diag([0.9, 0.6, 0.3]) @ np.linalg.inv(basis)
    offset = np.array([0.2, -0.1, 0.05])
    fixed = np.linalg.solve(np.eye(3) - matrix, offset)
    states = [np.zeros(3)]
    for _ in range(5):
        states.append(matrix @ states[-1] + offset)
    assert np.allclose(model.extrapolated_state(states), fixed, atol=1e-9)
    assert not np.allclose(states[-1], fixed, atol=1e-2)


def test_extrapolation_needs_three_snapshots():
    print("two snapshots")
    with pytest.raises(MeasurementError, match="three snapshots"):
        model.extrapolated_state([[0.0, 1.0], [0.5, 1.5]])


def test_missing_presets_start_from_equal_steps(tmp_path):
    print("no presets file, and a presets file that is not JSON")
    assert model.load_presets("tt", str(tmp_path / "none.json")) == {}
    garbled = tmp_path / "presets.json"
    garbled.write_text("{\"corners\": {\"tt\": ", encoding="ascii")
    with pytest.raises(MeasurementError, match="not JSON"):
        model.load_presets("tt", str(garbled))


def test_r0_interpolates_on_a_log_scale():
    print("R0 of 1 Mohm and 10 kohm at 0.2 and 0.6 V: 100 kohm halfway")
    fit = flat_fit(0.7, 12e3)
    fit.r0 = [1e6, 10e3, 10e3]
    assert fit.at("r0", 0.4) == pytest.approx(100e3, rel=1e-9)


def logic_sweeps(iload, turn_on=2.05, turn_off=1.7, quiescent=0.1e-6):
    """A regulator that turns on at turn_on going up, off at turn_off coming down, and then
    passes iload at 1.2 V."""
    rail = np.linspace(0, model.SWEEP_STOP, 361)
    up_on, down_on = rail >= turn_on, rail >= turn_off
    entry = {"iload": iload, "rail_up": list(rail), "rail_down": list(rail[::-1])}
    entry["vout_up"] = list(np.where(up_on, 1.2, 0.0))
    entry["current_up"] = list(quiescent + np.where(up_on, iload, 0.0))
    entry["vout_down"] = list(np.where(down_on, 1.2, 0.0)[::-1])
    entry["current_down"] = list((quiescent + np.where(down_on, iload, 0.0))[::-1])
    return entry


def regulated_fit(v0, r0, **levels):
    fit = flat_fit(v0, r0)
    fit.regulated = [logic_sweeps(1e-6, **levels), logic_sweeps(5e-6, **levels)]
    return fit


def test_enable_levels_follow_the_sweeps():
    print("on at 2.05 V going up, off at 1.7 V coming down, and the other way round in size")
    fit = regulated_fit(0.7, 12e3)
    assert fit.enable_levels(5e-6) == pytest.approx((2.05, 1.7), abs=0.006)
    fit = regulated_fit(0.7, 12e3, turn_on=1.9, turn_off=1.8)
    assert fit.enable_levels(1e-6) == pytest.approx((1.9, 1.8), abs=0.006)


def test_regulated_rail_carries_the_load():
    print("flat fit, 0.7 V and 12 kohm: the unloaded rail passes 2.05 V, the 5 uA rail stays above 1.7 V")
    fit = regulated_fit(0.7, 12e3)
    rail, vout = fit.regulated_solve(-10, 1e6, 5e-6)
    expected = (0.7 - 12e3 * 5.1e-6) / (12e3 / 1e6 + 1 / model.STAGES)
    assert rail == pytest.approx(expected, abs=1e-4)
    assert vout == pytest.approx(1.2)


def test_regulated_rail_needs_the_on_level():
    print("unloaded rail 2.0 V, below a 2.05 V on level")
    v0 = 2.0 * (12e3 / 1e6 + 1 / model.STAGES) + 12e3 * 0.1e-6
    fit = regulated_fit(v0, 12e3)
    assert fit.solve(-10, 1e6)[1] < 2.05
    assert fit.regulated_solve(-10, 1e6, 1e-6) is None
    assert regulated_fit(v0, 12e3, turn_on=1.95).regulated_solve(-10, 1e6, 1e-6) is not None


def test_regulated_rail_below_the_off_level_is_not_regulated():
    print("0.8 V and 60 kohm: 5 uA pulls the rail to 1.59 V, below 1.7 V, 1 uA leaves it at 2.37 V")
    fit = regulated_fit(0.8, 60e3)
    assert fit.regulated_solve(-10, 1e6, 5e-6) is None
    assert fit.regulated_solve(-10, 1e6, 1e-6) is not None


def test_regulated_sensitivity_grows_with_the_load():
    print("V0 rising with the amplitude: 5 uA needs more input than 1 uA")
    fit = regulated_fit(0.7, 40e3)
    fit.amplitudes, fit.v0 = [0.01, 1.0, 3.0], [0.0, 0.5, 0.9]
    light, heavy = fit.regulated_sensitivity(1e-6), fit.regulated_sensitivity(5e-6)
    assert heavy > light
    for iload, pin in ((1e-6, light), (5e-6, heavy)):
        assert fit.regulated_solve(pin, 1e6, iload) is not None
        assert fit.regulated_solve(pin - 0.01, 1e6, iload) is None


def test_missing_logic_sweep_fails():
    fit = regulated_fit(0.7, 12e3)
    with pytest.raises(MeasurementError, match="no regulator sweep"):
        fit.regulated_solve(-10, 1e6, 2e-6)


def test_regulator_ramps_split_the_hysteresis(tmp_path):
    print("a ramp to 3.6 V and back: on at 2.05 V going up, off at 1.7 V coming down")
    time = np.linspace(0, 10.2e-3, 5101)
    ramp = np.interp(time, [0, 5e-3, 5.1e-3, 10.1e-3, 10.2e-3], [0, 3.6, 3.6, 0, 0])
    rising = time <= 5.05e-3
    on = np.where(rising, ramp >= 2.05, ramp >= 1.7)
    current = np.where(on, 100e-9, 5e-9) + 1e-9 * ramp
    vout = np.where(on, 1.2, 0.0)
    path = write_wrdata(tmp_path / "regulator.dat", time,
                        {"v(rrail)": ramp, "i(vregsense)": current, "v(rvout)": vout})
    rail = np.linspace(0, model.SWEEP_STOP, 361)
    (up_current, up_vout), (down_current, down_vout) = model.regulator_ramps(path, rail)
    at = {level: int(round(level / 0.01)) for level in (1.8, 2.0, 2.1)}
    assert up_vout[at[1.8]] == 0 and up_vout[at[2.0]] == 0 and up_vout[at[2.1]] == 1.2
    assert down_vout[at[1.8]] == 1.2 and down_vout[at[2.0]] == 1.2
    assert up_current[at[2.0]] == pytest.approx(7e-9, rel=0.01)
    assert down_current[at[2.0]] == pytest.approx(102e-9, rel=0.01)


def test_regulator_ramp_short_of_the_sweep_fails(tmp_path):
    time = np.linspace(0, 10.2e-3, 5101)
    ramp = np.interp(time, [0, 5e-3, 5.1e-3, 10.1e-3, 10.2e-3], [0, 3.0, 3.0, 0, 0])
    path = write_wrdata(tmp_path / "regulator.dat", time,
                        {"v(rrail)": ramp, "i(vregsense)": 0 * time, "v(rvout)": 0 * time})
    with pytest.raises(MeasurementError, match="the ramp covers"):
        model.regulator_ramps(path, np.linspace(0, model.SWEEP_STOP, 361))
