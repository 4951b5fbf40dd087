import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.edge import RETIMING_RISES, channel  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from model.plant import PERIOD, Plant, PlantError, divider_channel, scaled_fit  # noqa: E402

TEMP = 27.0
VOLTS = [0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3]
# each range 1.23 times the one below, codes 0 and 255 at 360 and 470 MHz at vmid in range 2
RANGE_STEP = 1.23
ENDS = (360e6, 470e6)
GAIN = 0.08


def ring_table(rng, scale=1.0):
    factor = RANGE_STEP ** (rng - 2) * scale
    rows = [[f * factor * (1 + GAIN * (v - 0.85)) for v in VOLTS] for f in ENDS]
    return dict(temps=[TEMP], volts=list(VOLTS), slow=[rows[0]], fast=[rows[1]], codes=[0, 255], share=[1.0, 0.0],
                lag=2e-9)


def pump_table(current):
    return dict(volts=[0.4, 1.3], up=[current, current], down=[current, current], idle=[0.0, 0.0], charge=0.0)


def ranged_values(unit=2e-6):
    """Each channel in the range whose bank holds it farthest inside at vmid (ring 1 in ranges 2 and 3, ring 2 in
    range 2), a fit for each range in use, and the ends of all four ranges."""
    plan = {str(ring): {} for ring in (1, 2)}
    for k in range(75, 85):
        for ring, target in ((1, channel(k)[2]), (2, channel(k)[3])):
            margins = [min(target / (ENDS[0] * RANGE_STEP ** (r - 2)), ENDS[1] * RANGE_STEP ** (r - 2) / target)
                       for r in range(4)]
            plan[str(ring)][str(k)] = max(range(4), key=lambda r: (margins[r], -r))
    ends = [[f * RANGE_STEP ** (r - 2) for f in ENDS] for r in range(4)]
    return dict(corner="tt", vdd=1.8, temp=TEMP,
                rings={f"{ring}:{rng}": ring_table(rng) for ring in (1, 2) for rng in set(plan[str(ring)].values())},
                pumps={"1": pump_table(10 * unit), "2:2": pump_table(2 * unit), "2:3": pump_table(3 * unit),
                       "2:4": pump_table(4 * unit)},
                filters={"1": dict(r=172e3, ca=6.45e-12, cb=0.15e-12, node=0.05e-12),
                         "2": dict(r=35e3, ca=57.7e-12, cb=0.81e-12, node=0.05e-12)},
                timing=dict(overlap=0.2e-9, mixer_delay=0.15e-9, mixer_offset=10e-12, mixer_tau=45e-12,
                            div1_delay=0.3e-9, div2_delay=0.3e-9, ref_delay=1e-9),
                ranges=plan, range_ends={"27": {"1": ends, "2": ends}})


def ranged_parameters(**changes):
    return Parameters(**ranged_values(**changes))


def controls(**changes):
    """The logic's outputs in RANGE1 at channel 80: bias and rings on, both loops preset, dividers running."""
    values = dict(en_bias=1, en_ring=1, fast=0, en_cp1=1, en_cp2=1, preset1=1, preset2=1, rst_div=0, clr1=1, clr2=1,
                  n1=12, n2=0, range1=2, range2=2, band1=0, band2=0, locked=0)
    values.update(changes)
    return values


def run(plant, cycles, **changes):
    """Toggle and monitor outputs of each cycle."""
    values = controls(**changes)
    result = []
    for _ in range(cycles):
        toggles = plant.falling(values)
        result.append(toggles + plant.rising())
    return result


def edges(samples, i):
    return sum(1 for a, b in zip(samples, samples[1:]) if a[i] != b[i])


def test_open_loop_counts_by_hand():
    p = ranged_parameters()
    plant = Plant(p)
    # ring 1 at code 0 of range 2 and vmid runs at 360 MHz, so divn1 (N1 = 28) gives 12.857 MHz. Ring 2 at code 255
    # of range 1 runs at 470 / 1.23 = 382.11 MHz, a beat of 22.11 MHz, so divn2 (N2 = 2) gives 11.057 MHz
    samples = run(plant, 385, band1=0, range1=2, band2=255, range2=1)
    f1, f2 = 360e6, 470e6 / RANGE_STEP
    assert plant.frequencies() == pytest.approx((f1, f2), rel=1e-12)
    toggles = [sum(1 for a, b in zip([(0, 0)] + samples, samples) if a[i] != b[i]) for i in (0, 1)]
    # both dividers start from their reset at t = 0, and the last sample is taken 384.5 periods later
    assert toggles[0] == math.floor((384.5 * PERIOD - p.timing.div1_delay) * f1 / 28) == 154
    delay = (RETIMING_RISES + 1) / f2 + p.timing.mixer_delay + p.timing.div2_delay
    assert toggles[1] == math.floor((384.5 * PERIOD - delay) * (f2 - f1) / 2) == 132
    # vctrl at vmid in open loop
    assert all(sample[2:] == (0, 0, 0, 0) for sample in samples)


def test_mixer_beats_with_the_nearest_multiple():
    plant = Plant(ranged_parameters())
    # ring 1 at code 255 of range 3 runs at 578.1 MHz and ring 2 at code 0 of range 1 at 292.68 MHz, about half of
    # it, so the mixer beats at |578.1 - 2 x 292.68| = 7.26 MHz and divn2 toggles at 3.63 MHz
    samples = run(plant, 385, band1=255, range1=3, band2=0, range2=1)
    f1, f2 = 470e6 * RANGE_STEP, 360e6 / RANGE_STEP
    assert plant.frequencies() == pytest.approx((f1, f2), rel=1e-12)
    toggles = sum(1 for a, b in zip([(0, 0)] + samples, samples) if a[1] != b[1])
    assert toggles == math.floor(384.5 * PERIOD * abs(f1 - 2 * f2) / 2) == 43


def test_stopped_rings_give_no_toggles():
    plant = Plant(ranged_parameters())
    run(plant, 50)
    still = run(plant, 200, en_ring=0)
    assert len({sample[:2] for sample in still}) == 1
    held = run(plant, 200, rst_div=1)
    assert all(sample[:2] == (0, 0) for sample in held)
    assert run(Plant(ranged_parameters()), 100, en_bias=0, en_ring=1) == [(0, 0, 0, 0, 0, 0)] * 100


def test_scaled_range_meets_its_stored_ends():
    p = ranged_parameters()
    plant = Plant(p)
    ends = p.range_ends["27"]["1"]
    for rng in (0, 1):
        fit = plant.ring_fit(1, rng)
        assert fit.frequency(0, 0.85, TEMP) == pytest.approx(ends[rng][0], rel=1e-9)
        assert fit.frequency(255, 0.85, TEMP) == pytest.approx(ends[rng][1], rel=1e-9)
    # a fitted range is used as it is
    assert plant.ring_fit(1, 3) is p.rings["1:3"]
    assert sorted(p.rings) == ["1:2", "1:3", "2:2"]
    # a range scaled from a fit with other ends keeps its gain in proportion
    fit = scaled_fit(p.rings["1:2"], (300e6, 500e6), 0.85, TEMP)
    assert fit.frequency(0, 1.0, TEMP) == pytest.approx(300e6 * (1 + GAIN * 0.15), rel=1e-9)
    assert fit.frequency(255, 1.0, TEMP) == pytest.approx(500e6 * (1 + GAIN * 0.15), rel=1e-9)


def test_missing_range_fails():
    values = ranged_values()
    values["range_ends"] = None
    plant = Plant(Parameters(**values))
    with pytest.raises(PlantError, match="range 0"):
        plant.ring_fit(1, 0)


def test_closed_loop_1_locks_ring_1():
    p = ranged_parameters()
    plant = Plant(p)
    k = 80
    n1, n2, f1, f2 = channel(k)
    ring = p.ring(1, k)
    code = ring.nearest_code(f1, 0.85, TEMP)
    rng = int(p.ranges["1"][str(k)])
    run(plant, 40, band1=code, range1=rng)
    samples = run(plant, 640, band1=code, range1=rng, preset1=0, clr1=0)
    assert plant.loop is not None and plant.loop.open == [False, True]
    # the last 384 cycles hold 192 divn1 edges, within one
    assert edges(samples[-385:], 0) == pytest.approx(192, abs=1)
    assert plant.control_voltage(2) == 0.85


def test_divider_channel():
    for k in range(75, 85):
        n1, n2, _, _ = channel(k)
        assert divider_channel(n1 - 16, n2 - 2) == k
    assert RETIMING_RISES == 2


def test_both_loops_lock_on_channel():
    p = ranged_parameters()
    plant = Plant(p)
    k = 80
    n1, n2, f1, f2 = channel(k)
    ports = {}
    for ring, target in ((1, f1), (2, f2)):
        ports[f"range{ring}"] = int(p.ranges[str(ring)][str(k)])
        ports[f"band{ring}"] = p.ring(ring, k).nearest_code(target, 0.85, TEMP)
    run(plant, 40, **ports)
    run(plant, 300, preset1=0, clr1=0, **ports)
    samples = run(plant, 1200, preset1=0, clr1=0, preset2=0, clr2=0, **ports)
    assert plant.loop.open == [False, False]
    # the last 96 cycles hold W / 2 divn1 edges and W / 3 divn2 edges, within one
    assert edges(samples[-97:], 0) == pytest.approx(48, abs=1) and edges(samples[-97:], 1) == pytest.approx(32, abs=1)
    low, high = plant.window
    assert low < plant.control_voltage(1) < high and low < plant.control_voltage(2) < high


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_corner_tables_give_every_range(corner):
    from model.parameters import load
    p = load(ROOT / "tests" / "cases" / f"tables_{corner}.json")
    assert p.corner == corner
    plant = Plant(p)
    ends = p.range_ends[f"{p.temp:g}"]
    # a fitted range meets the range plan's ends within its fit, about 0.1 %, and a scaled one exactly
    for ring in (1, 2):
        for rng in range(4):
            fit = plant.ring_fit(ring, rng)
            tolerance = 2e-3 if f"{ring}:{rng}" in p.rings else 1e-9
            assert fit.frequency(0, plant.vmid, p.temp) == pytest.approx(ends[str(ring)][rng][0], rel=tolerance)
            assert fit.frequency(255, plant.vmid, p.temp) == pytest.approx(ends[str(ring)][rng][1], rel=tolerance)


def test_levels_at_the_rising_edges_take_the_edges_between_the_falling_ones():
    p = ranged_parameters()
    plant = Plant(p)
    values = controls(band1=0, range1=2, band2=255, range2=1)
    merged = [0]
    for _ in range(385):
        merged.append(plant.falling(values)[1])
        plant.rising()
        merged.append(plant.levels()[1])
    f1, f2 = 360e6, 470e6 / RANGE_STEP
    delay = (RETIMING_RISES + 1) / f2 + p.timing.mixer_delay + p.timing.div2_delay
    # divn2 toggles at 11.057 MHz, under one toggle a half period, so the merged samples miss none up to 385 periods
    assert sum(1 for a, b in zip(merged, merged[1:]) if a != b) == math.floor((385 * PERIOD - delay) * (f2 - f1) / 2)
    # and the falling samples alone see the same
    falling = [0] + merged[1::2]
    assert sum(1 for a, b in zip(falling, falling[1:]) if a != b) == 132
