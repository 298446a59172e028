"""Device stress and substrate estimate tests"""

import math
import os

import numpy as np
from scipy import optimize
import pytest

from alfrec import stress
from alfrec.waveform import MeasurementError

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "stress")
TIME = np.arange(60) * 1e-7
NODES = ("rail", "rfin", "xfe.xmult.a1", "big")

# well and emitter geometry of the deck's two diodes, worked by hand from the rule in the module
# xd1: w 4u, l 0.5u, ng 2 gives fingers of 2 um and 2*0.5 + 3*0.34 = 2.02 um of active length
XD1_GEOMETRY = (5.0 * 4.02, 2 * (5.0 + 4.02))
XD1_SOURCE = 2 * 2.0 * 0.34
# xd2: w 10u, l 1u, ng 1, m 2 gives 1 + 2*0.34 = 1.68 um of active length, twice
XD2_GEOMETRY = (2 * 13.0 * 3.68, 2 * 2 * (13.0 + 3.68))
XD2_SOURCE = 2 * 10.0 * 0.34
THERMAL_27C = 8.617333262e-5 * 300.15


@pytest.fixture
def deck(monkeypatch):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit for the junction figures"
    monkeypatch.setenv("SIGNOFF_DIR", DECK)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def waveforms(wrdata, events, drop=()):
    """Node voltages that are zero but at the given samples."""
    columns = {node: np.zeros_like(TIME) for node in NODES}
    columns["big"] += 10.0
    for sample, values in events.items():
        for node, value in values.items():
            columns[node][sample] = value
    return wrdata(TIME, {f"v({node})": columns[node] for node in NODES if node not in drop})


def test_netlist_flattens_through_two_levels():
    netlist = stress.Netlist(None)
    stress.read_netlist(os.path.join(DECK, "run.sp"), netlist, DECK)
    devices = {device.path: device for device in stress.flatten(netlist)}
    assert sorted(devices) == ["xfe.xcap", "xfe.xmult.mn1", "xfe.xmult.xd1",
                               "xfe.xmult.xd2", "xfe.xmult.xr1"]
    assert devices["xfe.xmult.xd1"].nodes == ["xfe.xmult.a1", "xfe.xmult.a1", "rfin",
                                             "xfe.xmult.a1"]
    assert devices["xfe.xmult.xd1"].params["w"] == pytest.approx(4e-6)
    assert devices["xfe.xmult.xd2"].params == pytest.approx(
        {"w": 10e-6, "l": 1e-6, "ng": 1, "m": 2})
    assert devices["xfe.xmult.mn1"].nodes == ["rail", "rfin", "0", "0"]
    assert devices["xfe.xmult.xr1"].terminals == ("end1", "end2", "body")
    assert devices["xfe.xcap"].nodes == ["rail", "0"]


@pytest.mark.parametrize("events, device, instant", [
    # xd2 across rail and a1 at 3.8 V, xd1 across rfin and a1 at 3.5 V
    ({5: {"rail": 3.0, "xfe.xmult.a1": -0.8},
      12: {"rfin": 3.3, "xfe.xmult.a1": -0.2, "rail": 2.0}}, "xfe.xmult.xd2", 0.5),
    # the same with the two swapped
    ({5: {"rail": 3.0, "xfe.xmult.a1": -0.5},
      12: {"rfin": 3.3, "xfe.xmult.a1": -0.5, "rail": 2.0}}, "xfe.xmult.xd1", 1.2),
])
def test_worst_terminal_pair_in_both_orders(deck, wrdata, measure, events, device, instant):
    figures, output = measure(stress, [waveforms(wrdata, events)])
    assert figures["vrail_max"] == pytest.approx(3.0)
    assert figures["vdev_max"] == pytest.approx(3.8)
    assert f"across d and s of {device} (sg13_hv_pmos) at {instant:.4f} us" in output


def ending(wrdata, slope, samples=len(TIME)):
    """A rail that peaks at 3.2 V at 1 us and ends on a straight line to 3.0 V, slope in V/s."""
    time = TIME[:samples]
    columns = {node: np.zeros_like(time) for node in NODES}
    columns["big"] += 10.0
    columns["rail"] = 3.0 + slope * (time - time[-1])
    columns["rail"][10] = 3.2
    return wrdata(time, {f"v({node})": values for node, values in columns.items()})


def test_settled_end_gives_the_figures(deck, wrdata, measure):
    # 0.7 mV/us moves the rail by 21 mV in 30 us, inside the 30 mV band
    figures, output = measure(stress, [ending(wrdata, 0.7e3)])
    assert "slope 0.7000 mV/us" in output
    assert figures["vrail_max"] == pytest.approx(3.2)
    assert figures["vdev_max"] == pytest.approx(3.2)


@pytest.mark.parametrize("slope", [1.5e3, -1.5e3])
def test_creeping_end_gives_no_figure(deck, wrdata, measure, slope):
    # 1.5 mV/us either way moves the rail by 45 mV in 30 us, outside the 30 mV band
    figures, output = measure(stress, [ending(wrdata, slope)])
    assert f"slope {slope * 1e-3:.4f} mV/us" in output
    assert "vrail_max" not in figures and "vdev_max" not in figures
    assert "no vrail_max and no vdev_max" in output
    assert "sub_well_v_min" in figures


def test_run_shorter_than_the_end_window_fails(deck, wrdata):
    with pytest.raises(MeasurementError, match="shorter than a window of 2 us"):
        stress.main([ending(wrdata, 0.0, samples=15)])


def test_estimates_ignore_the_end(deck, wrdata, measure):
    figures, _ = measure(stress, [ending(wrdata, 1.5e3), "--estimates-only"])
    assert "sub_well_v_min" in figures and "vrail_max" not in figures


def test_parasitic_and_bench_parts_are_not_devices(deck, wrdata, measure):
    # big sits 10 V from ground on a bench resistor, and xfe.xmult.wire has no column
    figures, output = measure(stress, [waveforms(wrdata, {3: {"rfin": 1.0}})])
    assert figures["vdev_max"] == pytest.approx(1.0)
    assert "cparasitic" not in output


def test_missing_node_fails(deck, wrdata):
    path = waveforms(wrdata, {}, drop=("xfe.xmult.a1",))
    with pytest.raises(MeasurementError, match="no column for node xfe.xmult.a1"):
        stress.main([path])


def test_estimates_only_needs_only_the_wells(deck, wrdata, measure):
    figures, _ = measure(stress, [waveforms(wrdata, {}, drop=("big",)), "--estimates-only"])
    assert set(figures) == {"sub_well_v_min", "sub_well_ua_est", "sub_pnp_v_max", "sub_pnp_ua_est",
                            "sub_well_ua_avg", "sub_pnp_ua_avg", "sub_power_uw_avg"}


def test_estimates_only_needs_the_rail(deck, wrdata):
    path = waveforms(wrdata, {}, drop=("rail", "big"))
    with pytest.raises(MeasurementError, match="no column for node rail"):
        stress.main([path, "--estimates-only"])


def series_current(saturation, resistance, forward, scale):
    def balance(current):
        return saturation * math.expm1((forward - current * resistance) / scale) - current
    return optimize.brentq(balance, 0.0, forward / resistance)


def well_current(area, perimeter, forward):
    # kit dsub_mod rs 5e5 over area, dsubedge0_mod rs 10e3 over perimeter
    scale = 1.01 * THERMAL_27C
    return 1e6 * (series_current(4.052e-18 * area, 5e5 / area, forward, scale)
                  + series_current(17.26e-18 * perimeter, 10e3 / perimeter, forward, scale))


@pytest.mark.parametrize("a1, rail, lowest, current", [
    (-0.6, -0.5, -0.6, well_current(*XD1_GEOMETRY, 0.6)),
    (-0.5, -0.6, -0.6, well_current(*XD2_GEOMETRY, 0.6)),
    # lowest well on xd1, largest current from the larger well of xd2
    (-0.52, -0.5, -0.52, well_current(*XD2_GEOMETRY, 0.5)),
    # a hard forward bias, where the series resistance holds the current to microamps
    (-1.0, -0.5, -1.0, well_current(*XD1_GEOMETRY, 1.0)),
])
def test_well_estimates_in_both_orders(deck, wrdata, measure, a1, rail, lowest, current):
    events = {4: {"xfe.xmult.a1": a1}, 9: {"rail": rail}}
    figures, _ = measure(stress, [waveforms(wrdata, events)])
    assert figures["sub_well_v_min"] == pytest.approx(lowest)
    assert figures["sub_well_ua_est"] == pytest.approx(current, rel=1e-4)


def pnp_current(area, forward):
    return 1.660e-19 * area * math.expm1(forward / (1.015 * THERMAL_27C)) * 1e6


@pytest.mark.parametrize("rfin, a1, device, current", [
    (0.7, 0.65, "xfe.xmult.xd1", pnp_current(XD1_SOURCE, 0.7)),
    (0.65, 0.7, "xfe.xmult.xd2", pnp_current(XD2_SOURCE, 0.7)),
])
def test_pnp_estimates_in_both_orders(deck, wrdata, measure, rfin, a1, device, current):
    # xd1's source is rfin above its well a1, xd2's source is a1 above its well at the rail
    events = {3: {"rfin": rfin}, 8: {"xfe.xmult.a1": a1}}
    figures, output = measure(stress, [waveforms(wrdata, events)])
    assert figures["sub_pnp_v_max"] == pytest.approx(0.7)
    assert figures["sub_pnp_ua_est"] == pytest.approx(current, rel=1e-4)
    assert f"largest PNP current in {device}" in output


def held(wrdata, levels, samples):
    """Node voltages held at the given levels over a range of samples, zero elsewhere."""
    events = {sample: levels for sample in samples}
    return waveforms(wrdata, events)


# The window is the last 2 us, samples 39 to 59. Levels held up to sample 48 cover 9.5 of its 20
# steps under the trapezoid rule, and levels from sample 49 on cover 10.5.
EARLY = range(0, 49)
LATE = range(49, len(TIME))


def test_well_average_over_the_window(deck, wrdata, measure):
    # xd1's well at -0.6 V, so rfin, its source at 0 V, drives its PNP at 0.6 V but across no
    # voltage to the substrate
    figures, output = measure(stress, [held(wrdata, {"xfe.xmult.a1": -0.6}, EARLY)])
    well = well_current(*XD1_GEOMETRY, 0.6)
    assert figures["sub_well_ua_est"] == pytest.approx(well, rel=1e-4)
    assert figures["sub_well_ua_avg"] == pytest.approx(0.475 * well, rel=1e-4)
    assert figures["sub_pnp_ua_avg"] == pytest.approx(
        0.475 * pnp_current(XD1_SOURCE, 0.6), rel=1e-4)
    assert figures["sub_power_uw_avg"] == pytest.approx(0.475 * well * 0.6, rel=1e-4)
    assert "averaged over the last 2 us and summed over all 2 wells" in output


def test_pnp_average_over_the_window(deck, wrdata, measure):
    # xd1's source 0.7 V above its well at 0 V, its collector current across 0.7 V to substrate
    figures, _ = measure(stress, [held(wrdata, {"rfin": 0.7}, LATE)])
    collector = pnp_current(XD1_SOURCE, 0.7)
    assert figures["sub_pnp_ua_avg"] == pytest.approx(0.525 * collector, rel=1e-4)
    assert figures["sub_well_ua_avg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sub_power_uw_avg"] == pytest.approx(0.525 * collector * 0.7, rel=1e-4)


def test_averages_sum_every_well(deck, wrdata, measure):
    # both wells forward biased through the whole run, xd1 at 0.55 V and xd2 at 0.5 V
    figures, output = measure(stress, [held(wrdata, {"xfe.xmult.a1": -0.55, "rail": -0.5},
                                            range(len(TIME)))])
    first, second = well_current(*XD1_GEOMETRY, 0.55), well_current(*XD2_GEOMETRY, 0.5)
    assert figures["sub_well_ua_avg"] == pytest.approx(first + second, rel=1e-4)

    # xd1's PNP from rfin at 0 V, xd2's from a1 and from its drain at the rail, both reverse
    assert figures["sub_pnp_ua_avg"] == pytest.approx(pnp_current(XD1_SOURCE, 0.55), rel=1e-4)
    well_uw = first * 0.55 + second * 0.5
    assert figures["sub_power_uw_avg"] == pytest.approx(well_uw, rel=1e-4)
    assert f"({well_uw:.4g} uW)" in output


@pytest.mark.parametrize("pin_dbm, flagged", [("-10", False), ("-40", True)])
def test_power_beyond_the_source_is_flagged(deck, wrdata, measure, monkeypatch, pin_dbm,
                                            flagged):
    # about 0.26 uW into the substrate, against 100 uW at -10 dBm and 0.1 uW at -40 dBm
    monkeypatch.setenv("SIGNOFF_PIN_DBM", pin_dbm)
    figures, output = measure(stress, [held(wrdata, {"xfe.xmult.a1": -0.6}, EARLY)])
    assert 0.1 < figures["sub_power_uw_avg"] < 100
    assert ("exceeds the" in output) == flagged


def test_shorter_window_takes_the_last_samples(deck, wrdata, measure):
    # 1 us reaches back to sample 49, so only the late level counts
    figures, output = measure(stress, [held(wrdata, {"xfe.xmult.a1": -0.6}, LATE),
                                       "--estimates-only", "--window", "1e-6"])
    assert figures["sub_well_ua_avg"] == pytest.approx(well_current(*XD1_GEOMETRY, 0.6),
                                                       rel=1e-4)
    assert "averages from 4.9000 to 5.9000 us" in output


@pytest.mark.parametrize("slope, settled", [
    # the halves of the last 2 us lie 1 us apart, 12 mV or 0.4% of 3.0 V, then 18 mV or 0.6%
    (12e3, True), (-12e3, True), (18e3, False), (-18e3, False),
])
def test_averages_need_settled_halves(deck, wrdata, measure, slope, settled):
    figures, output = measure(stress, [ending(wrdata, slope), "--estimates-only"])
    assert "sub_well_ua_est" in figures
    assert ("sub_well_ua_avg" in figures) == settled
    assert ("differ by more than 0.5% of the mean rail" in output) != settled


def test_window_longer_than_the_run_fails(deck, wrdata):
    with pytest.raises(MeasurementError, match="shorter than a window of 10 us"):
        stress.main([waveforms(wrdata, {}), "--estimates-only", "--window", "10e-6"])


def test_well_saturation_follows_ngspice():
    # ngspice 45 with dsub_mod, area 1000, at 0.25 V: 7.2892e-9 A at 70 C and 1.5957e-12 A
    # at 0 C, each with 0.25 pA through gmin, and isr and ik taken out of the model
    kit = stress.kit_figures(os.environ["PDK_ROOT"])
    for celsius, measured in ((70, 7.289219e-9), (0, 1.595657e-12)):
        thermal = 8.617333262e-5 * (celsius + 273.15)
        current = (stress.diode_saturation(4.052e-18 * 1000, celsius, kit)
                   * math.expm1(0.25 / (1.01 * thermal)))
        assert current + 0.25e-12 == pytest.approx(measured, rel=2e-4)


def test_hot_die_raises_the_estimate(deck, wrdata, measure, monkeypatch):
    path = waveforms(wrdata, {4: {"xfe.xmult.a1": -0.5}})
    cold, _ = measure(stress, [path])
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    hot, _ = measure(stress, [path])
    assert hot["sub_well_ua_est"] > 10 * cold["sub_well_ua_est"]


def test_kit_model_files_are_not_the_netlist(deck, tmp_path, wrdata, measure):
    # a header that pulls in the kit's MOS models, which define sg13_hv_pmos as a subcircuit
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    netlist = tmp_path / "run.sp"
    netlist.write_text(
        "deck with the kit's models\n"
        f".lib {models}/cornerMOShv.lib mos_tt\n"
        f".include {models}/sg13g2_moshv_mod.lib\n"
        ".include sg13g2_hbt_mod.lib\n"
        f".include {DECK}/cells.spice\n"
        "XFE rfin rail 0 front wd=2u\n.end\n"
    )
    path = waveforms(wrdata, {5: {"rail": 3.0, "xfe.xmult.a1": -0.8}})
    figures, output = measure(stress, [path, "--netlist", netlist])
    assert "5 kit devices" in output
    assert figures["vdev_max"] == pytest.approx(3.8)


def test_missing_include_fails(deck, tmp_path, wrdata):
    netlist = tmp_path / "run.sp"
    netlist.write_text("deck with a lost include\n.include nowhere.spice\n.end\n")
    with pytest.raises(MeasurementError, match="nowhere.spice not found"):
        stress.main([waveforms(wrdata, {}), "--netlist", str(netlist)])


def test_deck_without_kit_devices_fails(deck, tmp_path, wrdata):
    netlist = tmp_path / "run.sp"
    netlist.write_text("deck of plain parts\nR1 rail 0 1k\n.end\n")
    with pytest.raises(MeasurementError, match="no kit device"):
        stress.main([waveforms(wrdata, {}), "--netlist", str(netlist)])


def test_kit_without_models_fails(deck, tmp_path, wrdata, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasurementError, match="not found"):
        stress.main([waveforms(wrdata, {})])


def test_command_line_and_failures(wrdata, command, tmp_path):
    waveforms(wrdata, {5: {"rail": 3.0, "xfe.xmult.a1": -0.8}})
    environment = {"SIGNOFF_DIR": DECK, "SIGNOFF_TEMP": "27"}
    status, figures, _, _ = command("stress", [tmp_path / "run.dat"], environment)
    assert status == 0 and figures["vdev_max"] == pytest.approx(3.8)

    text = (tmp_path / "run.dat").read_text()
    (tmp_path / "cut.dat").write_text(text[: len(text) // 2])
    (tmp_path / "garbled.dat").write_text(text.replace("v(rail)", "v(rail"))
    (tmp_path / "empty.dat").write_text("")
    for name in ("cut.dat", "garbled.dat", "empty.dat"):
        print(f"checking that {name} fails")
        status, figures, _, error = command("stress", [tmp_path / name], environment)
        assert status != 0 and "error" in error and not figures
