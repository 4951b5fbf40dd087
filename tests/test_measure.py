import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "rc_pulse.data"
NAN = float("nan")


@pytest.fixture(scope="module")
def rc():
    return measure.read_wrdata(CASE, ["v(in)", "v(out)", "i(vdd)"])


def write(tmp_path, text):
    path = tmp_path / "case.data"
    path.write_text(text)
    return path


# read_wrdata

def test_read_ngspice_case(rc):
    assert list(rc) == ["time", "v(in)", "v(out)", "i(vdd)"]
    assert rc["time"].size == 351
    assert rc["time"][0] == 0 and rc["time"][-1] == pytest.approx(50e-9, rel=1e-9)
    assert rc["i(vdd)"][0] == pytest.approx(-1.8 / 5.4e3, rel=1e-8)
    assert rc["v(in)"].max() == pytest.approx(1.8)


def test_read_returns_sweep_scale(tmp_path):
    path = write(tmp_path, " v-sweep         v(a)            i(v1)\n 0.0 0.0 0.0\n 1.0 1.0 -1.0e-03\n")
    data = measure.read_wrdata(path, ["i(v1)"])
    assert list(data) == ["v-sweep", "i(v1)"]
    assert data["i(v1)"][1] == -1e-3


def test_read_keeps_last_of_repeated_times(tmp_path):
    path = write(tmp_path, " time v(a)\n 0.0 0.0\n 1.0 1.0\n 1.0 2.0\n 1.0 3.0\n 2.0 4.0\n")
    data = measure.read_wrdata(path, ["v(a)"])
    assert list(data["time"]) == [0.0, 1.0, 2.0]
    assert list(data["v(a)"]) == [0.0, 3.0, 4.0]


GARBLES = {
    "time goes back": lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],
    "header absent": lambda lines: lines[1:],
    "non-numeric cell": lambda lines: lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:],
    "nan cell": lambda lines: lines[:5] + [" 1e-11 nan 0 0"] + lines[6:],
    "short row": lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:],
    "one row": lambda lines: lines[:2],
    "empty file": lambda lines: [],
}


@pytest.mark.parametrize("garble", GARBLES.values(), ids=GARBLES.keys())
def test_read_rejects_garbled_file(tmp_path, garble):
    lines = CASE.read_text().splitlines()
    path = write(tmp_path, "\n".join(garble(lines)) + "\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(out)"])


def test_read_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.data", ["v(out)"])
    with pytest.raises(MeasureError, match="v\\(vco\\)"):
        measure.read_wrdata(CASE, ["v(out)", "v(vco)"])


# crossings and frequency

def test_crossings_of_ngspice_pulse(rc):
    rises = measure.crossings(rc["time"], rc["v(in)"], 0.9, "rise")
    falls = measure.crossings(rc["time"], rc["v(in)"], 0.9, "fall")
    periods = np.arange(5) * 10e-9
    assert rises == pytest.approx(1.025e-9 + periods, abs=1e-15)
    assert falls == pytest.approx(6.025e-9 + periods, abs=1e-15)


def test_crossings_interpolate():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 2.0, 0.0, 2.0]
    assert measure.crossings(t, v, 0.5) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.5, edge="fall") == pytest.approx([1.75])


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 1, 2], [0, 1, 0, 1], "rise"),
    ([0, 2, 1, 3], [0, 1, 0, 1], "rise"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, NAN, 1], "rise"),
    ([0, 1, 2], [0, 1, 0], "both"),
], ids=["repeated time", "time goes back", "wrong lengths", "nan", "bad edge"])
def test_crossings_reject(t, v, edge):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, edge)


def test_mean_frequency(rc):
    assert measure.mean_frequency([0.0, 10e-9, 20e-9, 30e-9]) == pytest.approx(100e6)
    rises = measure.crossings(rc["time"], rc["v(out)"], 0.9)
    assert measure.mean_frequency(rises) == pytest.approx(100e6, rel=1e-3)


@pytest.mark.parametrize("edges", [[], [1e-9], [0, NAN], [2e-9, 1e-9]],
                         ids=["none", "one edge", "nan", "decreasing"])
def test_mean_frequency_rejects(edges):
    with pytest.raises(MeasureError):
        measure.mean_frequency(edges)


@pytest.fixture(scope="module")
def stepped_sine():
    t = np.arange(0, 200e-9, 1e-12)
    frequency = np.where(t < 100e-9, 100e6, 120e6)
    phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
    return t, np.sin(phase)


def test_window_frequencies_skip_settling(stepped_sine):
    t, v = stepped_sine
    # the second window starts before the step, so only its settle time keeps 100 MHz out
    frequencies = measure.window_frequencies(t, v, 0.0, [0.0, 85e-9], 100e-9, 20e-9)
    assert frequencies == pytest.approx([100e6, 120e6], rel=1e-4)


def test_window_frequencies_one_period(stepped_sine):
    t, v = stepped_sine
    assert measure.window_frequencies(t, v, 0.0, [5e-9], 17e-9, 0.0) == pytest.approx([100e6], rel=1e-4)


@pytest.mark.parametrize("starts, length, settle", [
    ([0.0], 15e-9, 0.0),
    ([0.0], 50e-9, 50e-9),
    ([150e-9], 100e-9, 0.0),
    ([], 50e-9, 0.0),
], ids=["too few edges", "empty window", "past the trace", "no window"])
def test_window_frequencies_reject(stepped_sine, starts, length, settle):
    t, v = stepped_sine
    with pytest.raises(MeasureError):
        measure.window_frequencies(t, v, 0.0, starts, length, settle)


def test_ppm_error_sign():
    assert measure.ppm_error(400.0004e6, 400e6) == pytest.approx(1.0)
    assert measure.ppm_error(400e6, 400.0004e6) == pytest.approx(-1.0, rel=1e-5)
    assert measure.ppm_error([432e6, 431.9568e6], 432e6) == pytest.approx([0.0, -100.0])


@pytest.mark.parametrize("f, target", [(NAN, 400e6), (400e6, 0.0), ([1e6, 2e6], [1e6, 2e6, 3e6])],
                         ids=["nan", "zero target", "wrong lengths"])
def test_ppm_error_rejects(f, target):
    with pytest.raises(MeasureError):
        measure.ppm_error(f, target)


# band overlap

def test_band_overlap_worst_first():
    overlap, band = measure.band_overlap_pct([100, 110, 120, 130], [108, 125, 135, 145])
    assert band == 0
    assert overlap == pytest.approx((108 - 110) / 110 * 100)


def test_band_overlap_worst_last():
    overlap, band = measure.band_overlap_pct([100, 110, 120, 130], [115, 125, 131, 145])
    assert band == 2
    assert overlap == pytest.approx((131 - 130) / 130 * 100)


def test_band_overlap_across_a_reversal():
    overlap, band = measure.band_overlap_pct([100, 112, 111, 130], [118, 125, 135, 145])
    assert band == 2
    assert overlap == pytest.approx((135 - 130) / 130 * 100)


def test_reversals_counted():
    assert measure.reversals([100, 110, 109, 120, 119.9, 130]) == 2
    assert measure.reversals([100, 110, 120]) == 0
    assert measure.reversals([120, 110, 100]) == 2
    with pytest.raises(MeasureError):
        measure.reversals([100])
    with pytest.raises(MeasureError):
        measure.reversals([100, NAN])


@pytest.mark.parametrize("f_low, f_high", [
    ([115, 125, 135], [100, 110, 120]),
    ([100, 120, 130], [115, 118, 140]),
    ([100, 110], [115, 125, 135]),
    ([100], [115]),
    ([100, NAN], [115, 125]),
    ([120, 110, 100], [135, 125, 115]),
], ids=["wrong gain sign", "one band inverted", "wrong lengths", "one band", "nan", "codes descend"])
def test_band_overlap_rejects(f_low, f_high):
    with pytest.raises(MeasureError):
        measure.band_overlap_pct(f_low, f_high)


# charge pump mismatch

def test_mismatch_worst_up_first():
    i_up = [110e-6, 100e-6, 100e-6]
    i_dn = [100e-6, 100e-6, 101e-6]
    assert measure.mismatch_pct(i_up, i_dn) == pytest.approx(10 / 105 * 100)


def test_mismatch_worst_down_last():
    i_up = [100e-6, 100e-6, 100e-6]
    i_dn = [101e-6, 100e-6, 120e-6]
    assert measure.mismatch_pct(i_up, i_dn) == pytest.approx(20 / 110 * 100)
    assert measure.mismatch_pct(i_dn, i_up) == pytest.approx(20 / 110 * 100)


@pytest.mark.parametrize("i_up, i_dn", [
    ([100e-6, -100e-6], [100e-6, 100e-6]),
    ([100e-6, 100e-6], [100e-6, 0.0]),
    ([100e-6], [100e-6, 100e-6]),
    ([100e-6, NAN], [100e-6, 100e-6]),
    ([], []),
], ids=["negative current", "zero current", "wrong lengths", "nan", "empty"])
def test_mismatch_rejects(i_up, i_dn):
    with pytest.raises(MeasureError):
        measure.mismatch_pct(i_up, i_dn)


# supply power

def test_supply_power_of_ngspice_load(rc):
    power = measure.supply_power_mw(rc["time"], rc["i(vdd)"], 1.8, 10e-9, 40e-9)
    assert power == pytest.approx(1.8**2 / 5.4e3 * 1e3, rel=1e-6)


def test_supply_power_integrates_between_samples():
    t = [0.0, 1.0, 2.0, 3.0]
    i_branch = [0.0, -2e-3, -2e-3, 0.0]
    # interpolated ends at -1 mA, so 3.5 mA s over 2 s
    assert measure.supply_power_mw(t, i_branch, 1.0, 0.5, 2.5) == pytest.approx(1.75)


@pytest.mark.parametrize("t, i_branch, start, stop", [
    ([0, 1, 2], [1e-3, 1e-3, 1e-3], 0, 2),
    ([0, 1, 2], [-1e-3, -1e-3, -1e-3], 1, 1),
    ([0, 1, 2], [-1e-3, -1e-3, -1e-3], 1, 3),
    ([0, 2, 1], [-1e-3, -1e-3, -1e-3], 0, 1),
    ([0, 1, 2], [-1e-3, NAN, -1e-3], 0, 2),
    ([0, 1, 2], [-1e-3, -1e-3], 0, 2),
], ids=["source absorbs", "empty window", "past the trace", "time goes back", "nan", "wrong lengths"])
def test_supply_power_rejects(t, i_branch, start, stop):
    with pytest.raises(MeasureError):
        measure.supply_power_mw(t, i_branch, 1.8, start, stop)


# loop checks

def test_counts_per_period_known_answer():
    ring = np.arange(0, 100) * 1.0 + 0.3
    divider = np.array([0.0, 28.0, 56.0, 83.0])
    assert list(measure.counts_per_period(ring, divider)) == [28, 28, 27]


def test_counts_per_period_needs_two_marks():
    with pytest.raises(MeasureError):
        measure.counts_per_period([1.0, 2.0], [0.5])
    with pytest.raises(MeasureError):
        measure.counts_per_period([2.0, 1.0], [0.0, 3.0])


def test_phase_offset_sign_and_nearest():
    references = np.array([0.0, 62.5, 125.0])
    assert measure.phase_offset(64.0, references) == pytest.approx(1.5)
    assert measure.phase_offset(61.0, references) == pytest.approx(-1.5)
    assert measure.phase_offset(124.0, references) == pytest.approx(-1.0)


def test_pump_fit_gain_and_offset():
    # 20 uA with 2 fC of injection: a lagging divider raises loop 1's charge
    errors = np.array([3e-9, -1e-9, 0.5e-9, -2e-9])
    slope, offset = measure.pump_fit(errors, 20e-6 * errors + 2e-15, 0.5e-9)
    assert slope == pytest.approx(20e-6)
    assert offset == pytest.approx(2e-15)
    # loop 2 sees the difference frequency, so its slope is negative
    slope, offset = measure.pump_fit(errors[::-1], -5e-6 * errors[::-1] - 1e-15, 0.5e-9)
    assert slope == pytest.approx(-5e-6)
    assert offset == pytest.approx(-1e-15)


@pytest.mark.parametrize("errors, charges", [
    ([1e-9, 2e-9], [1e-15, 2e-15]),
    ([1e-9, 1.1e-9, 1.2e-9], [1e-15, 2e-15, 3e-15]),
    ([1e-9, NAN, 3e-9], [1e-15, 2e-15, 3e-15]),
    ([1e-9, 2e-9, 3e-9], [1e-15, 2e-15]),
], ids=["two comparisons", "no spread", "nan", "wrong lengths"])
def test_pump_fit_rejects(errors, charges):
    with pytest.raises(MeasureError):
        measure.pump_fit(errors, charges, 0.5e-9)


def test_invert_curve_known_answer():
    volts = [0.4, 0.85, 1.3]
    hertz = [430e6, 440e6, 460e6]
    assert measure.invert_curve(volts, hertz, 435e6) == pytest.approx(0.625)
    assert measure.invert_curve(volts, hertz, 450e6) == pytest.approx(1.075)


def test_invert_curve_rejects_falling_or_outside():
    with pytest.raises(MeasureError):
        measure.invert_curve([0.4, 0.85, 1.3], [460e6, 440e6, 430e6], 450e6)
    with pytest.raises(MeasureError):
        measure.invert_curve([0.4, 1.3], [430e6, 460e6], 470e6)
    with pytest.raises(MeasureError):
        measure.invert_curve([0.4, 1.3], [430e6], 440e6)


# phase detector

def square(edges, widths, stop=200e-9, step=1e-12):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for edge, width in zip(edges, widths):
        v[(t >= edge) & (t < edge + width)] = 1.8
    return t, v


def test_pulses_known_answer():
    t, v = square([10e-9, 50e-9], [2e-9, 0.5e-9])
    starts, widths = measure.pulses(t, v, 0.9)
    assert starts == pytest.approx([10e-9, 50e-9], abs=2e-12)
    assert widths == pytest.approx([2e-9, 0.5e-9], abs=2e-12)


def test_detector_good_cycles_give_offsets():
    refs = np.array([0.0, 62.5e-9, 125e-9])
    divs = refs + np.array([1e-9, -0.5e-9, 0.0])
    reset = 0.35e-9
    up = (refs, np.maximum(refs, divs) + reset - refs)
    dn = (divs, np.maximum(refs, divs) + reset - divs)
    failures, offsets, differences = measure.detector_errors(refs, divs, up, dn, 2e-9)
    assert failures == 0
    assert offsets == pytest.approx([1e-9, -0.5e-9, 0.0])
    assert differences == pytest.approx(offsets)


def test_detector_stuck_or_missing_pulse_fails():
    refs = np.array([0.0, 62.5e-9, 125e-9])
    divs = refs + 0.2e-9
    reset = 0.35e-9
    up = (refs, divs + reset - refs)
    stuck = (divs, np.array([0.35e-9, 40e-9, 0.35e-9]))
    assert measure.detector_errors(refs, divs, up, stuck, 2e-9)[0] == 1
    missing = (divs[[0, 2]], np.array([0.35e-9, 0.35e-9]))
    assert measure.detector_errors(refs, divs, up, missing, 2e-9)[0] == 1
    with pytest.raises(MeasureError):
        measure.detector_errors(refs, divs, up, (divs, [NAN, 1e-9, 1e-9]), 2e-9)


def test_detector_extra_pulse_fails_its_cycle():
    refs = np.array([0.0, 62.5e-9, 125e-9])
    divs = refs + 0.2e-9
    reset = 0.35e-9
    up = (np.array([0.0, 62.5e-9, 80e-9, 125e-9]), np.array([0.55e-9, 0.55e-9, 0.3e-9, 0.55e-9]))
    dn = (divs, np.full(3, reset))
    assert measure.detector_errors(refs, divs, up, dn, 2e-9)[0] == 1
    extra_dn = (np.array([0.2e-9, 30e-9, 62.7e-9, 125.2e-9]), np.full(4, reset))
    up = (refs, np.full(3, 0.55e-9))
    assert measure.detector_errors(refs, divs, up, extra_dn, 2e-9)[0] == 1


def test_detector_pulse_ending_before_the_later_edge_fails():
    # the divider leads by 3 ns and its DN ends 2.1 ns after its edge, before the reference edge arrives
    refs = np.array([0.0, 62.5e-9, 125e-9])
    divs = refs - np.array([3e-9, 1e-9, 3e-9])
    reset = 0.35e-9
    up = (refs, np.array([31.25e-9, reset, 31.25e-9]))
    dn = (divs, np.array([2.1e-9, 1e-9 + reset, 2.1e-9]))
    assert measure.detector_errors(refs, divs, up, dn, 2e-9)[0] == 2
    # UP cut short as well, so only the early end is wrong
    up = (refs, np.full(3, reset))
    assert measure.detector_errors(refs, divs, up, dn, 2e-9)[0] == 2


def test_detector_without_pulses_fails_every_cycle():
    refs = np.array([0.0, 62.5e-9, 125e-9])
    divs = refs + 0.5e-9
    empty = (np.array([]), np.array([]))
    dn = (divs, np.full(3, 0.35e-9))
    assert measure.detector_errors(refs, divs, empty, dn, 2e-9)[0] == 3
    assert measure.detector_errors(refs, divs, empty, empty, 2e-9)[0] == 3


@pytest.mark.parametrize("longest", [0.0, -1e-9, 40e-9, NAN])
def test_detector_rejects_window(longest):
    refs = np.array([0.0, 62.5e-9, 125e-9])
    pulses = (refs, np.full(3, 0.35e-9))
    with pytest.raises(MeasureError):
        measure.detector_errors(refs, refs, pulses, pulses, longest)


def test_detector_rejects_unpaired_widths():
    refs = np.array([0.0, 62.5e-9, 125e-9])
    pulses = (refs, np.full(3, 0.35e-9))
    with pytest.raises(MeasureError):
        measure.detector_errors(refs, refs, (refs, np.full(2, 0.35e-9)), pulses, 2e-9)


# pump idle current

def test_idle_worst_keeps_sign_and_place():
    sweep = np.array([0.4, 0.8, 1.3, 1.7])
    assert measure.idle_worst(sweep, [1e-12, -3e-9, 2e-9, 1e-12], 0.4, 1.7) == pytest.approx((-3e-9, 0.8))
    assert measure.idle_worst(sweep, [1e-12, 2e-9, -3e-9, 5e-9], 0.4, 1.7) == pytest.approx((5e-9, 1.7))
    assert measure.idle_worst(sweep, [1e-12, 2e-9, -3e-9, 5e-9], 0.4, 1.3) == pytest.approx((-3e-9, 1.3))
    assert measure.idle_worst(sweep, [4e-9, 2e-9, -3e-9, 1e-12], 0.4, 1.3) == pytest.approx((4e-9, 0.4))


@pytest.mark.parametrize("sweep, current, low, high", [
    ([0.4, 0.8, 1.3], [1e-12, 1e-12, 1e-12], 0.4, 1.7),
    ([0.5, 0.8, 1.3], [1e-12, 1e-12, 1e-12], 0.4, 1.3),
    ([0.4, 0.8, 1.3], [1e-12, 1e-12], 0.4, 1.3),
    ([0.4, 1.3, 0.8], [1e-12, 1e-12, 1e-12], 0.4, 1.3),
    ([0.4, 0.8, 1.3], [1e-12, NAN, 1e-12], 0.4, 1.3),
    ([0.4, 0.8, 1.3], [1e-12, 1e-12, 1e-12], 1.3, 0.4),
])
def test_idle_worst_rejects(sweep, current, low, high):
    with pytest.raises(MeasureError):
        measure.idle_worst(sweep, current, low, high)


# value at a sweep point

def test_value_at_picks_the_point_despite_rounding():
    sweep = 0.4 + 0.1 * np.arange(11) + 3e-13
    values = np.linspace(2.8e-3, -6.5e-3, 11)
    assert measure.value_at(sweep, values, 0.4) == pytest.approx(2.8e-3)
    assert measure.value_at(sweep, values, 1.3) == pytest.approx(values[9])
    assert measure.value_at(sweep, values, 1.4) == pytest.approx(-6.5e-3)
    assert measure.value_at(sweep[::-1], values[::-1], 1.3) == pytest.approx(values[9])


@pytest.mark.parametrize("sweep, values, point", [
    ([0.4, 0.5, 0.6], [1e-3, 2e-3, 3e-3], 1.4),
    ([0.4, 0.5, 0.6], [1e-3, 2e-3, 3e-3], 0.45),
    ([0.4, 0.4005, 0.6], [1e-3, 2e-3, 3e-3], 0.4),
    ([0.4, 0.5, 0.6], [1e-3, 2e-3], 0.5),
    ([0.4, 0.5, 0.6], [1e-3, NAN, 3e-3], 0.5),
    ([], [], 0.5),
])
def test_value_at_rejects(sweep, values, point):
    with pytest.raises(MeasureError):
        measure.value_at(sweep, values, point)


# clock_edges

def trapezoid(rise, fall, duty, vdd=1.8, period=1 / 448e6, periods=12, step=2e-12, low=0.0):
    """A clock of full-swing ramps whose 10 to 90 % times are rise and fall and whose duty cycle at vdd/2 is duty %."""
    ramp_up, ramp_down = rise / 0.8, fall / 0.8
    high = duty / 100 * period - ramp_up / 2 - ramp_down / 2
    corners_t, corners_v = [0.0], [low]
    for index in range(periods):
        start = 0.3e-9 + index * period
        corners_t += [start, start + ramp_up, start + ramp_up + high, start + ramp_up + high + ramp_down]
        corners_v += [low, vdd, vdd, low]
    t = np.arange(0, corners_t[-1] + 0.5e-9, step)
    return t, np.interp(t, corners_t, corners_v)


def test_clock_edges_known_answer():
    rise, fall, duty = measure.clock_edges(*trapezoid(48e-12, 66e-12, 46.5, vdd=1.71), 1.71)
    assert rise == pytest.approx(48e-12, abs=1e-12)
    assert fall == pytest.approx(66e-12, abs=1e-12)
    assert duty == pytest.approx(46.5, abs=0.1)


def test_clock_edges_swapped_edges_swap_the_figures():
    rise, fall, duty = measure.clock_edges(*trapezoid(66e-12, 48e-12, 53.5), 1.8)
    assert rise == pytest.approx(66e-12, abs=1e-12)
    assert fall == pytest.approx(48e-12, abs=1e-12)
    assert duty == pytest.approx(53.5, abs=0.1)


def test_clock_edges_follow_vdd():
    # the same trace read against twice its swing no longer reaches 90 %
    t, v = trapezoid(60e-12, 60e-12, 50)
    with pytest.raises(MeasureError):
        measure.clock_edges(t, v, 3.6)


def test_clock_edges_fail_a_runt():
    t, v = trapezoid(60e-12, 60e-12, 50)
    middle = (t > 11.3e-9) & (t < 13e-9)
    v[middle] = np.minimum(v[middle], 1.5)
    with pytest.raises(MeasureError, match="does not swing"):
        measure.clock_edges(t, v, 1.8)


@pytest.mark.parametrize("level", [0.0, 0.9, 1.8])
def test_clock_edges_fail_without_edges(level):
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        measure.clock_edges(t, np.full_like(t, level), 1.8)


def test_clock_edges_fail_a_garbled_trace():
    t, v = trapezoid(60e-12, 60e-12, 50)
    v[100] = NAN
    with pytest.raises(MeasureError):
        measure.clock_edges(t, v, 1.8)
    with pytest.raises(MeasureError):
        measure.clock_edges(t[::-1], v, 1.8)
    with pytest.raises(MeasureError):
        measure.clock_edges(t, v[:-1], 1.8)
