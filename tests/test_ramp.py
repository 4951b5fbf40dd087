import copy
import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "tests"))
import edge_events  # noqa: E402
import test_plant  # noqa: E402
from model import ramp  # noqa: E402
from model.edge import Loop, Ring, channel  # noqa: E402
from model.parameters import CodeTable, ModelError, Parameters, PumpFit, RingFit, load, straight  # noqa: E402
from model.plant import Plant  # noqa: E402

TEMPS = [-40.0, 27.0, 125.0]
VOLTS = [0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3]
VMID = 0.85
RANGE_STEP = 1.23
ENDS = (360e6, 470e6)
GAIN = 0.08
# the rings slow by this share a degree, so that a ramp of 165 C leaves the tracking window (2.4 % each side at
# GAIN) at two thirds of the way and needs band steps of 0.1 % from there
DRIFT = -2.2e-4


# code tables

def table(**changes):
    values = dict(volts=0.85, codes=[10, 11, 12, 20], temps=[-40.0, 125.0],
                  frequencies=[[400e6, 401e6, 402.5e6, 410e6], [420e6, 421e6, 421.5e6, 431e6]])
    values.update(changes)
    return CodeTable(**values)


def test_code_table_reads_back_each_code_straight_in_temperature():
    codes = table()
    assert 11 in codes and 13 not in codes
    assert codes.at(11, -40.0) == pytest.approx(401e6)
    assert codes.at(12, 125.0) == pytest.approx(421.5e6)
    assert codes.at(20, 42.5) == pytest.approx(420.5e6)
    with pytest.raises(ModelError):
        codes.at(13, 27.0)
    with pytest.raises(ModelError):
        codes.at(11, 130.0)


def test_code_table_steps_join_consecutive_codes_only():
    steps = table().steps(0)
    assert [code for _, code in steps] == [11, 12]
    assert [pct for pct, _ in steps] == pytest.approx([0.25, 1.5e6 / 401e6 * 100])


@pytest.mark.parametrize("changes", [
    dict(codes=[10, 12, 11, 20]), dict(codes=[10, 11, 12.5, 20]), dict(codes=[10, 11, 12, 256]),
    dict(codes=[-1, 11, 12, 20]), dict(temps=[125.0, -40.0]), dict(temps=[-40.0]),
    dict(frequencies=[[400e6, 401e6, 402.5e6], [420e6, 421e6, 421.5e6]]),
    dict(frequencies=[[400e6, 401e6, 402.5e6, 410e6]]), dict(frequencies=[[400e6, 0.0, 402.5e6, 410e6]] * 2),
    dict(frequencies=[[400e6, float("nan"), 402.5e6, 410e6]] * 2), dict(frequencies="garbled"),
    dict(volts="vmid")])
def test_a_garbled_code_table_fails(changes):
    with pytest.raises(ModelError):
        table(**changes)


def straight_fit(**changes):
    """Straight in control voltage, 300 to 500 MHz at vmid from code 0 to 255, 10 % faster at 125 C than at -40 C."""
    rows = [[f * (1 + 0.1 * (v - VMID)) for v in VOLTS] for f in (300e6, 500e6)]
    values = dict(temps=[-40.0, 125.0], volts=VOLTS, slow=[rows[0], [f * 1.1 for f in rows[0]]],
                  fast=[rows[1], [f * 1.1 for f in rows[1]]], codes=[0, 255], share=[1.0, 0.0])
    values.update(changes)
    return RingFit(**values)


def test_a_table_code_runs_at_its_measured_frequency_scaled_in_control_voltage():
    fit = straight_fit(table=table())
    plain = straight_fit()
    assert fit.frequency(11, VMID, -40.0) == pytest.approx(401e6)
    assert fit.frequency(11, VMID, 42.5) == pytest.approx(411e6)
    assert fit.frequency(11, 1.15, -40.0) == pytest.approx(401e6 * 1.03)
    assert fit.gain(11, VMID, -40.0) == pytest.approx(401e6 * 0.1)
    # a code the table does not hold keeps the smooth fit
    assert fit.frequency(13, 1.0, 27.0) == plain.frequency(13, 1.0, 27.0)
    assert fit.code_scale(11, -40.0) == pytest.approx(401e6 / plain.frequency(11, VMID, -40.0))
    assert fit.code_scale(13, -40.0) == 1.0


def test_the_edge_model_ring_takes_the_table_and_the_ring_scale():
    fit = straight_fit(table=table(), scale=1.02)
    for v in (0.5, VMID, 1.2):
        assert Ring(fit, 12, 100.0)(v) == pytest.approx(fit.frequency(12, v, 100.0), rel=1e-12)
    assert Ring(fit, 12, -40.0)(VMID) == pytest.approx(402.5e6 * 1.02)


def test_a_table_past_the_fits_temperatures_fails():
    with pytest.raises(ModelError):
        straight_fit(temps=[-40.0, 100.0], table=table())
    with pytest.raises(ModelError):
        straight_fit(table=dict(volts=0.85, codes=[1], temps=[-40.0, 125.0], frequencies=[[1e8], [-1e8]]))


def test_departure_of_a_table_from_its_fit():
    plain = straight_fit()
    measured = [[plain.frequency(code, VMID, temp) * (1.004 if (code, temp) == (12, 125.0) else 1.0)
                 for code in (11, 12)] for temp in (-40.0, 125.0)]
    fit = straight_fit(table=dict(volts=VMID, codes=[11, 12], temps=[-40.0, 125.0], frequencies=measured))
    assert ramp.table_departure_pct(fit) == pytest.approx(0.4)
    with pytest.raises(ModelError):
        ramp.table_departure_pct(plain)


@pytest.mark.parametrize("first", [True, False])
def test_largest_step_in_either_order(first):
    rows = [[100e6, 100.3e6, 100.5e6, 100.7e6], [100e6, 100.2e6, 100.4e6, 100.9e6]]
    if not first:
        rows = rows[::-1]
    found = ramp.largest_step(CodeTable(volts=VMID, codes=[40, 41, 42, 43], temps=[-40.0, 125.0], frequencies=rows))
    pct, code, temp = found
    assert pct == pytest.approx(0.5 / 100.4 * 100)
    assert code == 43 and temp == (125.0 if first else -40.0)


def test_largest_step_needs_two_consecutive_codes():
    with pytest.raises(ModelError):
        ramp.largest_step(CodeTable(volts=VMID, codes=[40, 42], temps=[-40.0, 125.0], frequencies=[[1e8, 2e8]] * 2))


# parameters over temperature with coarse ranges

def ring_values(rng, drift=DRIFT):
    factor = RANGE_STEP ** (rng - 2)
    rows = [[[f * factor * (1 + GAIN * (v - VMID)) * (1 + drift * (temp - 27)) for v in VOLTS] for temp in TEMPS]
            for f in ENDS]
    return dict(temps=TEMPS, volts=VOLTS, slow=rows[0], fast=rows[1], codes=[0, 255], share=[1.0, 0.0],
                lag=[2e-9] * 3)


def plan():
    """Each channel in the range whose bank holds it farthest inside at vmid, as the search picks it, on the plant
    tests' banks."""
    return test_plant.ranged_values()["ranges"]


def ranged_values(drift=DRIFT):
    def pump(current):
        return dict(volts=[0.4, 1.3], temps=TEMPS, up=[[current] * 2] * 3, down=[[current] * 2] * 3,
                    idle=[[0.0] * 2] * 3, charge=[0.0] * 3)

    def flt(r, ca, cb):
        return dict(temps=TEMPS, r=[r] * 3, ca=[ca] * 3, cb=[cb] * 3, node=[0.05e-12] * 3)

    ranges = plan()
    ends = {f"{temp:g}": {ring: [[f * RANGE_STEP ** (r - 2) * (1 + drift * (temp - 27)) for f in ENDS]
                                 for r in range(4)] for ring in ("1", "2")} for temp in TEMPS}
    return dict(corner="tt", vdd=1.8, temp=27.0,
                rings={f"{ring}:{rng}": ring_values(rng, drift) for ring in (1, 2)
                       for rng in set(ranges[str(ring)].values())},
                pumps={"1": pump(20e-6), "2:2": pump(4e-6), "2:3": pump(6e-6), "2:4": pump(8e-6)},
                filters={"1": flt(172e3, 6.45e-12, 0.15e-12), "2": flt(35e3, 57.7e-12, 0.81e-12)},
                timing=dict(overlap=0.2e-9, mixer_delay=0.15e-9, mixer_offset=10e-12, mixer_tau=45e-12,
                            div1_delay=0.3e-9, div2_delay=0.3e-9, ref_delay=1e-9),
                ranges=ranges, temp_ranges={"-40": copy.deepcopy(ranges), "125": copy.deepcopy(ranges)},
                range_ends=ends)


def planned(p):
    """The ramp's channels in the ranges of the plan at -40 C, which the search sets on these banks."""
    return {k: {ring: p.planned_range(ring, k, -40.0) for ring in (1, 2)} for k in ramp.CHANNELS}


def with_tables(p, omit=()):
    """The parameters with each crossed code's table taken from the fit itself, less the codes in omit."""
    for (ring, rng), runs in ramp.crossed_codes(p, VMID, TEMPS, planned(p)).items():
        fit = p.rings[f"{ring}:{rng}"]
        codes = [code for first, last in runs for code in range(first, last + 1) if (ring, code) not in omit]
        p.rings[f"{ring}:{rng}"] = replace(fit, table=CodeTable(
            volts=VMID, codes=codes, temps=TEMPS, frequencies=[[fit.frequency(code, VMID, temp) for code in codes]
                                                               for temp in TEMPS]))
    return p


def test_crossed_codes_run_from_the_lock_codes_at_both_ends_with_the_margin():
    p = Parameters(**ranged_values())
    crossed = ramp.crossed_codes(p, VMID, TEMPS, planned(p), margin=2)
    assert sorted(crossed) == [(1, 2), (1, 3), (2, 2)]
    for k, ring in ((75, 1), (84, 1), (75, 2), (84, 2)):
        target = channel(k)[1 + ring]
        rng = p.planned_range(ring, k, -40.0)
        fit = p.rings[f"{ring}:{rng}"]
        codes = [fit.nearest_code(target, VMID, temp) for temp in TEMPS]
        # the rings slow as they warm, so the hot end needs the higher code
        assert codes[0] < codes[1] < codes[2]
        assert (codes[0] - 2, codes[2] + 2) in crossed[(ring, rng)]
    # ring 2's two channels share range 2 in separate runs
    assert len(crossed[(2, 2)]) == 2


def test_crossed_runs_of_one_range_merge_where_they_meet():
    p = Parameters(**ranged_values())
    wide = ramp.crossed_codes(p, VMID, TEMPS, planned(p), margin=40)
    assert wide[(2, 2)] == [(min(wide[(2, 2)][0]), max(wide[(2, 2)][0]))]


def test_planned_range_takes_the_plan_of_the_temperature():
    values = ranged_values()
    values["temp_ranges"]["-40"]["1"]["75"] = 3
    p = Parameters(**values)
    assert p.planned_range(1, 75, -40.0) == 3
    assert p.planned_range(1, 75, 27.0) == 2
    assert p.planned_range(1, 75) == 2
    assert p.ring(1, 75, -40.0) is p.rings["1:3"]


def test_code_tables_survive_the_parameter_file(tmp_path):
    p = with_tables(Parameters(**ranged_values()))
    path = tmp_path / "parameters.json"
    path.write_text(p.to_json())
    again = load(path)
    fit, read = p.rings["2:2"], again.rings["2:2"]
    assert read.table.codes == fit.table.codes
    code = fit.table.codes[3]
    assert read.frequency(code, 1.0, 60.0) == fit.frequency(code, 1.0, 60.0)


# temperature profile and losses

@pytest.mark.parametrize("t, temp", [(-1e-6, -40.0), (0.0, -40.0), (2.5e-3, 1.25), (5e-3, 42.5), (10e-3, 125.0),
                                     (12.5e-3, 83.75), (19e-3, -23.5), (20e-3, -40.0), (25e-3, -40.0)])
def test_temperature_profile(t, temp):
    assert ramp.temperature(t) == pytest.approx(temp)


def test_temperature_profile_of_a_short_ramp():
    assert ramp.temperature(30e-6, ramp=40e-6) == pytest.approx(-40 + 165 * 0.75)
    assert ramp.temperature(50e-6, ramp=40e-6) == pytest.approx(-40 + 165 * 0.75)


def test_losses_count_each_fall_of_either_lock_bit():
    bits = [(1, 1), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0), (0, 0), (1, 1), (1, 1)]
    assert ramp.losses(bits) == 3
    assert ramp.losses([(0, 0), (1, 1), (1, 1)]) == 0
    assert ramp.losses([(1, 1), (0, 0)]) == 2


# the plant at a temperature

def test_the_plant_follows_its_temperature():
    p = Parameters(**ranged_values())
    plant = Plant(p)
    plant.set_temperature(-40.0)
    assert plant.ring(1, 2, 100)(VMID) == pytest.approx(p.rings["1:2"].frequency(100, VMID, -40.0))
    plant.set_temperature(125.0)
    assert plant.ring(1, 2, 100)(VMID) == pytest.approx(p.rings["1:2"].frequency(100, VMID, 125.0))


def test_a_loop_at_a_new_temperature_keeps_its_node_voltages():
    values = ranged_values()
    values["filters"]["1"]["r"] = [150e3, 172e3, 200e3]
    values["pumps"]["1"]["up"] = [[10e-6] * 2, [20e-6] * 2, [30e-6] * 2]
    p = Parameters(**values)
    loop = Loop(p, 75, (150, 100), ramp_start(), temp=-40.0)
    loop.run(0.5e-6)
    before = [(flt.v, flt.za, flt.sensed) for flt in loop.filters]
    loop.set_temperature(76.0)
    assert [(flt.v, flt.za, flt.sensed) for flt in loop.filters] == before
    assert loop.filters[0].r == pytest.approx(186e3)
    assert loop.pumps[0].currents(VMID)[0] == pytest.approx(25e-6)
    assert loop.rings[1](VMID) == pytest.approx(p.ring(2, 75).frequency(100, VMID, 76.0))


def ramp_start():
    from model.loops import random_start
    return random_start(75, VMID, 1)


# pumps in plain floats

def test_straight_interpolation_matches_numpy_everywhere():
    xs, ys = [0.2, 0.4, 0.85, 1.3, 1.5], [1.0, 3.0, -2.0, 5.5, 5.0]
    for x in np.concatenate((np.linspace(0.0, 1.7, 171), xs)):
        assert straight(float(x), xs, ys) == float(np.interp(x, xs, ys))
    pump = PumpFit(volts=xs, up=[1e-6] * 5, down=[2e-6] * 5, idle=ys)
    assert pump.idle_current(0.9) == pump.currents(0.9)[2] == float(np.interp(0.9, xs, ys))


# the edge model against its events as recorded before it was made faster

@pytest.mark.parametrize("index", range(len(edge_events.CASES)))
def test_edge_events_as_recorded(index):
    recorded = json.loads(edge_events.OUTPUT.read_text())[index]
    case = edge_events.CASES[index]
    assert recorded["name"] == case[0]
    now = json.loads(json.dumps(edge_events.run(case)))
    assert [name for _, name in now["events"]] == [name for _, name in recorded["events"]]
    assert np.max(np.abs(np.array([t for t, _ in now["events"]]) - [t for t, _ in recorded["events"]])) < 1e-15
    # a sample and the end state sum thousands of closed-form steps, and libm's last bits differ between machines of
    # the same kind by up to 2e-12 of them (seen on the fourth sample of two cases), with every event time equal
    assert np.array(now["samples"]) == pytest.approx(np.array(recorded["samples"]), rel=1e-11, abs=1e-15)
    assert now["end"] == pytest.approx(recorded["end"], rel=1e-11)


def test_edge_events_see_a_moved_event():
    recorded = json.loads(edge_events.OUTPUT.read_text())[0]
    case = list(edge_events.CASES[0])
    # a longer run adds events, and another seed moves them
    case[4] += 20e-9
    assert len(edge_events.run(tuple(case))["events"]) > len(recorded["events"])
    case = list(edge_events.CASES[0])
    case[3] += 1
    moved = edge_events.run(tuple(case))["events"]
    assert [t for t, _ in moved[:20]] != pytest.approx([t for t, _ in recorded["events"][:20]], abs=1e-15)


# ramps

RAMP = 80e-6


@pytest.fixture(scope="module")
def locked():
    """Channel 75 locked at -40 C from reset, with tables of every crossed code."""
    run = ramp.Ramp(with_tables(Parameters(**ranged_values())), 75)
    run.start()
    return run


def test_the_ramp_locks_from_reset_and_tracks_the_drift(locked):
    run = copy.deepcopy(locked)
    assert run.lock_time < 500e-6
    lost = run.run(RAMP)
    assert lost == 0
    assert run.steps[1][0] >= 2 and run.steps[2][0] >= 2
    assert run.steps[1][1] == run.steps[2][1] == 0
    assert 0 < run.step_errors[0] < 0.1 and 0 < run.step_errors[1] < 0.25
    assert run.plant.temp == -40.0


def test_a_slip_in_the_ramp_is_a_loss(locked):
    run = copy.deepcopy(locked)
    run.plant.disturb(2, 0.6, 100)
    assert run.run(RAMP, cycles=1600) >= 1
    assert run.control.lost


def test_a_tracker_that_never_moves_fails_the_ramp(locked):
    run = copy.deepcopy(locked)
    run.control.drift_en = False
    with pytest.raises(ModelError, match="did not move"):
        run.run(RAMP)


def test_a_ramp_that_reaches_past_its_table_fails(locked):
    run = copy.deepcopy(locked)
    fit = run.plant.ring_fit(2, 2)
    code = run.outputs["band2"]
    codes = [c for c in fit.table.codes if c != code + 1]
    run.plant.fits[(2, 2)] = replace(fit, table=CodeTable(volts=VMID, codes=codes, temps=TEMPS, frequencies=[
        [fit.table.at(c, temp) for c in codes] for temp in TEMPS]))
    with pytest.raises(ModelError, match="which no code table holds"):
        run.run(RAMP)


def test_a_search_that_cannot_lock_fails_the_ramp():
    values = ranged_values()
    for name, fit in values["rings"].items():
        if name.startswith("1:"):
            fit.update(slow=[[f * 0.5 for f in row] for row in fit["slow"]],
                       fast=[[f * 0.5 for f in row] for row in fit["fast"]])
    for rows in values["range_ends"].values():
        rows["1"] = [[f * 0.5 for f in span] for span in rows["1"]]
    with pytest.raises(ModelError, match="did not lock"):
        ramp.Ramp(with_tables(Parameters(**values)), 75).start()


def test_the_search_sets_the_planned_ranges_on_these_banks(locked):
    assert ramp.searched_ranges(locked.p, 84) == planned(locked.p)[84]
    assert {ring: locked.outputs[f"range{ring}"] for ring in (1, 2)} == planned(locked.p)[75]


def test_codes_of_a_range_without_its_own_fit_fail():
    p = Parameters(**ranged_values())
    with pytest.raises(ModelError, match="no fit of its own"):
        ramp.crossed_codes(p, VMID, TEMPS, {75: {1: 2, 2: 0}})


def test_tables_in_another_range_than_the_search_sets_fail():
    values = ranged_values()
    values["temp_ranges"]["-40"]["2"]["75"] = 3
    values["rings"]["2:3"] = ring_values(3)
    with pytest.raises(ModelError, match="range 2, which no code table holds"):
        ramp.Ramp(with_tables(Parameters(**values)), 75).start()
