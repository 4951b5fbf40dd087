import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import blockfit  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import BenchError  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.8


def square(t, rises, falls, edge=20 * PS):
    v = np.zeros_like(t)
    events = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    for time, high in events:
        ramp = np.clip((t - time) / edge + 0.5, 0, 1)
        after = t >= time - edge / 2
        v[after] = (VDD * ramp if high else VDD * (1 - ramp))[after]
    return v


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# filters

def admittance(f, r, ca, cb):
    s = 2j * np.pi * f
    return s * cb + s * ca / (1 + s * r * ca)


def test_admittance_fit_recovers_r_ca_cb():
    f = np.geomspace(1e4, 3e7, 22)
    r, ca, cb = blockfit.fit_admittance(f, admittance(f, 240e3, 5.2e-12, 0.25e-12))
    assert r == pytest.approx(240e3, rel=1e-6)
    assert ca == pytest.approx(5.2e-12, rel=1e-6)
    assert cb == pytest.approx(0.25e-12, rel=1e-6)


def test_admittance_fit_keeps_ca_and_cb_apart():
    f = np.geomspace(1e4, 3e7, 22)
    r, ca, cb = blockfit.fit_admittance(f, admittance(f, 48e3, 2.3e-12, 34e-12))
    assert (r, ca, cb) == pytest.approx((48e3, 2.3e-12, 34e-12), rel=1e-6)


def test_admittance_fit_rejects_a_lone_capacitor():
    f = np.geomspace(1e4, 3e7, 22)
    with pytest.raises(MeasureError):
        blockfit.fit_admittance(f, 2j * np.pi * f * 1e-12)


def test_admittance_fit_rejects_a_curve_no_rc_gives():
    f = np.geomspace(1e4, 3e7, 22)
    y = admittance(f, 240e3, 5.2e-12, 0.25e-12) * (1 + 0.05 * np.sin(np.log(f)))
    with pytest.raises(MeasureError):
        blockfit.fit_admittance(f, y)


def test_admittance_fit_rejects_nan_and_too_few_points():
    f = np.geomspace(1e4, 3e7, 22)
    y = admittance(f, 240e3, 5.2e-12, 0.25e-12)
    y[3] = np.nan
    with pytest.raises(MeasureError):
        blockfit.fit_admittance(f, y)
    with pytest.raises(MeasureError):
        blockfit.fit_admittance(f[:3], admittance(f[:3], 240e3, 5.2e-12, 0.25e-12))


def test_filter_admittances_read_both_loops(tmp_path):
    f = np.geomspace(1e4, 3e7, 10)
    one, two = admittance(f, 240e3, 5.2e-12, 0.25e-12), admittance(f, 48e3, 34e-12, 2.3e-12)
    write_table(tmp_path / "filter.dat", ["frequency", "y1_re", "y1_im", "y2_re", "y2_im"],
                [f, one.real, one.imag, two.real, two.imag])
    read = blockfit.filter_admittances(tmp_path)
    assert blockfit.fit_admittance(*read["1"]) == pytest.approx((240e3, 5.2e-12, 0.25e-12), rel=1e-6)
    assert blockfit.fit_admittance(*read["2"]) == pytest.approx((48e3, 34e-12, 2.3e-12), rel=1e-6)


def test_filter_admittances_fail_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        blockfit.filter_admittances(tmp_path)
    (tmp_path / "filter.dat").write_text("frequency y1_re y1_im y2_re y2_im\n1e4 1 2 3\n1e5 1 2 3 4\n")
    with pytest.raises(MeasureError):
        blockfit.filter_admittances(tmp_path)


def test_filter_instance_reads_the_core_line():
    text = "xlf1 vctrl1 vss loopfilter r_l=115 ca_w=36 cb_w=11\nxlf2 vctrl2 vss loopfilter r_l=23 ca_w=92 " \
           "ca_units=2 cb_w=33.5\n"
    assert blockfit.filter_instance(1, text) == {"r_l": 115, "ca_w": 36, "ca_units": 1, "cb_w": 11}
    assert blockfit.filter_instance(2, text) == {"r_l": 23, "ca_w": 92, "ca_units": 2, "cb_w": 33.5}
    with pytest.raises(BenchError):
        blockfit.filter_instance(3, text)
    with pytest.raises(BenchError):
        blockfit.filter_instance(1, "xlf1 vctrl1 vss loopfilter r_l=115 cb_w=11\n")


# control node

def node_trace(capacitance, leak, start=5 * NS, half=31.25 * NS, ring_hz=383e6):
    t = np.arange(0, start + 2 * half + 1.5 * NS, 2 * PS)
    v = np.interp(t, [0, start, start + half, start + 2 * half, t[-1]], [0.75, 0.75, 0.95, 0.75, 0.75])
    slope = np.gradient(v, t)
    ring_phase = 2 * np.pi * ring_hz * t
    current = capacitance * slope + leak + 5e-6 * np.sin(ring_phase)
    ring = (np.arange(1, int(ring_hz * t[-1])) - 0.25) / ring_hz
    return t, v, current, ring


def test_node_capacitance_from_the_ramp_with_leakage_and_ring_current():
    t, v, current, ring = node_trace(187e-15, -26e-9)
    assert blockfit.node_capacitance(t, v, current, ring, 5 * NS, 31.25 * NS) == pytest.approx(187e-15, rel=0.01)


def test_node_capacitance_rejects_a_wrong_sign_and_a_stopped_ring():
    t, v, current, ring = node_trace(187e-15, 0)
    with pytest.raises(MeasureError):
        blockfit.node_capacitance(t, v, -current, ring, 5 * NS, 31.25 * NS)
    with pytest.raises(MeasureError):
        blockfit.node_capacitance(t, v, current, ring[::4], 5 * NS, 31.25 * NS)


def test_node_reading_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        blockfit.node_reading(tmp_path)


# pumps

def write_pump_sweeps(folder, top=1.3):
    volts = np.round(np.arange(0.4, top + 1e-9, 0.1), 3)
    names = list(blockfit.PUMPS.values())
    up = [np.full(volts.size, scale) + 1e-9 * volts for scale in (20e-6, 5e-6, 7.5e-6, 10e-6)]
    down = [np.full(volts.size, scale) - 1e-9 * volts for scale in (21e-6, 5.1e-6, 7.6e-6, 10.1e-6)]
    write_table(folder / "cp_up.dat", ["v-sweep"] + names, [volts] + up)
    write_table(folder / "cp_dn.dat", ["v-sweep"] + names, [volts] + down)
    idle_volts = np.linspace(0.4, 1.8, 8)
    idle = [(k + 1) * 1e-12 * (idle_volts - 0.9) for k in range(4)]
    write_table(folder / "cp_idle.dat", ["v-sweep"] + names + ["supply"], [idle_volts] + idle + [idle_volts * 0 + 1.8])


def test_pump_tables_map_each_setting_and_interpolate_idle(tmp_path):
    write_pump_sweeps(tmp_path)
    tables = blockfit.pump_tables(tmp_path)
    assert sorted(tables) == ["1", "2:2", "2:3", "2:4"]
    volts, up, down, idle = tables["2:3"]
    assert volts[0] == pytest.approx(0.4) and volts[-1] == pytest.approx(1.3)
    assert up[0] == pytest.approx(7.5e-6 + 0.4e-9)
    assert down[-1] == pytest.approx(7.6e-6 - 1.3e-9)
    assert idle == pytest.approx(3e-12 * (volts - 0.9), abs=1e-20)
    assert tables["1"][2][0] == pytest.approx(21e-6 - 0.4e-9)


def test_pump_tables_fail_on_a_short_sweep_missing_file_or_garbled_cell(tmp_path):
    write_pump_sweeps(tmp_path, top=1.2)
    with pytest.raises(MeasureError):
        blockfit.pump_tables(tmp_path)
    write_pump_sweeps(tmp_path)
    (tmp_path / "cp_dn.dat").unlink()
    with pytest.raises(MeasureError):
        blockfit.pump_tables(tmp_path)
    write_pump_sweeps(tmp_path)
    text = (tmp_path / "cp_up.dat").read_text().splitlines()
    text[3] = text[3].replace("e-05", "e-0x", 1)
    (tmp_path / "cp_up.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        blockfit.pump_tables(tmp_path)


def test_period_charges_integrate_each_period():
    t = np.linspace(0, 20 * NS, 20001)
    current = np.full(t.size, 1e-9)
    for k, area in enumerate((2e-15, -3e-15, 5e-15)):
        centre = 2 * NS + k * 5 * NS + 0.1 * NS
        current += area / (0.1 * NS * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((t - centre) / (0.1 * NS)) ** 2)
    charges = blockfit.period_charges(t, current, 2 * NS, 5 * NS, 3, 1 * NS)
    assert charges == pytest.approx(np.array([2e-15, -3e-15, 5e-15]) + 1e-9 * 5 * NS, abs=1e-19)
    with pytest.raises(MeasureError):
        blockfit.period_charges(t, current, 2 * NS, 5 * NS, 4, 1 * NS)


def write_pulses(folder, width, kick, up=20e-6, down=19e-6, idle=1e-12):
    """Pulse deck output: both switches on for width from each pulse start, and a kick of charge at each end."""
    t = np.arange(0, 17 * NS, 1 * PS)
    starts = blockfit.PULSE_FIRST + blockfit.PULSE_PERIOD * np.arange(blockfit.PULSE_COUNT)
    on = np.zeros(t.size, dtype=bool)
    for start in starts:
        on |= (t >= start) & (t < start + width)
    current = np.where(on, up - down, 0.0) + idle
    for start in starts:
        current += kick / (20 * PS * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((t - start - width - 60 * PS) / (20 * PS)) ** 2)
    pulse = square(t, starts, starts + width, 2 * PS)
    columns = [t] + [current * scale for scale in (1, 2, 3, 4)] + [np.full(t.size, VDD), pulse, pulse]
    write_table(folder / "pulse.dat", ["time", "i(vma)", "i(vmb)", "i(vmc)", "i(vmd)", "v(vdd)", "v(up_a)",
                                       "v(dn_a)"], columns)


def test_pulse_charge_removes_the_held_currents(tmp_path):
    write_pulses(tmp_path, 380 * PS, -0.03e-15)
    held = {key: (scale * 20e-6, scale * 19e-6, scale * 1e-12) for key, scale in zip(blockfit.PUMPS, (1, 2, 3, 4))}
    charges, width = blockfit.pulse_charge(tmp_path, held)
    assert width == pytest.approx(380 * PS, abs=2 * PS)
    for key, scale in zip(blockfit.PUMPS, (1, 2, 3, 4)):
        assert charges[key] == pytest.approx(-0.03e-15 * scale, abs=0.002e-15 * scale)


def test_pulse_charge_keeps_the_sign_of_a_positive_kick(tmp_path):
    write_pulses(tmp_path, 380 * PS, 0.05e-15, up=19e-6, down=20e-6)
    held = {key: (scale * 19e-6, scale * 20e-6, scale * 1e-12) for key, scale in zip(blockfit.PUMPS, (1, 2, 3, 4))}
    charges, _ = blockfit.pulse_charge(tmp_path, held)
    assert charges["1"] == pytest.approx(0.05e-15, abs=0.002e-15)


def test_pulse_charge_fails_on_a_missing_file_or_column(tmp_path):
    with pytest.raises(MeasureError):
        blockfit.pulse_charge(tmp_path, {})
    (tmp_path / "pulse.dat").write_text("time i(vma) i(vmb)\n0 1 2\n1e-9 1 2\n")
    with pytest.raises(MeasureError):
        blockfit.pulse_charge(tmp_path, {})


# pump currents over temperature against those at 27 C, and each temperature's pulse charge
PUMP_TEMPS = {-40.0: (0.8, -0.02e-15), 27.0: (1.0, -0.03e-15), 125.0: (1.3, -0.05e-15)}
SETTINGS = dict(zip(blockfit.PUMPS, (1, 2, 3, 4)))


def fake_pump_runs(tmp_path, widths, shifted="none", missing="none"):
    """Stands in for ngspice: pump sweeps and pulse pairs at each temperature, the four pumps scaled 1 to 4."""
    def run(corner, name, template, params=None, temp=None):
        folder = tmp_path / name
        folder.mkdir()
        scale, kick = PUMP_TEMPS[27.0 if temp is None else temp]
        if template == "cp.sp":
            volts = np.round(np.arange(0.4, 1.3 + 1e-9, 0.1), 3) + (0.01 if temp == shifted else 0.0)
            names = list(blockfit.PUMPS.values())
            for file, current in (("cp_up.dat", 20e-6 * scale), ("cp_dn.dat", 19e-6 * scale), ("cp_idle.dat", 1e-12)):
                write_table(folder / file, ["v-sweep"] + names, [volts] + [np.full(volts.size, current * setting)
                                                                          for setting in SETTINGS.values()])
        elif temp != missing:
            widths.append(params["width"])
            write_pulses(folder, params["width"], kick, up=20e-6 * scale, down=19e-6 * scale)
        return {}, folder
    return run


def test_pump_fits_over_temperature(tmp_path, monkeypatch):
    widths = []
    monkeypatch.setattr(blockfit, "_run", fake_pump_runs(tmp_path, widths))
    fits = blockfit.pump_fits(None, 380 * PS, temps=[-40, 27, 125])
    assert widths == [380 * PS] * 3
    for key, setting in SETTINGS.items():
        assert fits[key].temps == [-40.0, 27.0, 125.0]
        for temp, (scale, kick) in PUMP_TEMPS.items():
            pump = fits[key].at(temp)
            assert pump.currents(0.9) == pytest.approx((20e-6 * scale * setting, 19e-6 * scale * setting,
                                                        1e-12 * setting), rel=1e-9)
            assert pump.charge == pytest.approx(kick * setting, abs=0.003e-15 * setting)
    assert fits["1"].at(76).currents(0.9)[0] == pytest.approx(20e-6 * 1.15, rel=1e-9)


def test_pump_fits_at_the_corners_temperature_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(blockfit, "_run", fake_pump_runs(tmp_path, []))
    fits = blockfit.pump_fits(None, 380 * PS)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["model_cp", "model_pump_pulse"]
    assert fits["2:4"].temps is None
    assert fits["2:4"].currents(0.9)[:2] == pytest.approx((80e-6, 76e-6), rel=1e-9)
    assert fits["2:4"].charge == pytest.approx(-0.12e-15, abs=0.012e-15)


def test_pump_fits_fail_on_sweeps_apart_or_a_missing_pulse_run(tmp_path, monkeypatch):
    monkeypatch.setattr(blockfit, "_run", fake_pump_runs(tmp_path / "apart", [], shifted=125.0))
    (tmp_path / "apart").mkdir()
    with pytest.raises(BenchError):
        blockfit.pump_fits(None, 380 * PS, temps=[-40, 27, 125])
    monkeypatch.setattr(blockfit, "_run", fake_pump_runs(tmp_path / "missing", [], missing=-40.0))
    (tmp_path / "missing").mkdir()
    with pytest.raises(BenchError):
        blockfit.pump_fits(None, 380 * PS, temps=[-40, 27, 125])


FILTER_TEMPS = {-40.0: 0.95, 27.0: 1.0, 125.0: 1.1}


def fake_filter_runs(tmp_path, garble=None):
    def run(corner, name, template, params=None, temp=None):
        folder = tmp_path / name
        folder.mkdir()
        scale = FILTER_TEMPS[temp]
        if template == "model_filter.sp":
            f = np.geomspace(1e4, 3e7, 10)
            one, two = admittance(f, 240e3 * scale, 5.2e-12, 0.25e-12), admittance(f, 48e3, 34e-12 * scale, 2.3e-12)
            write_table(folder / "filter.dat", ["frequency", "y1_re", "y1_im", "y2_re", "y2_im"],
                        [f, one.real, one.imag, two.real, two.imag])
        elif temp != garble:
            t, v, current, ring = node_trace(187e-15 * scale, -26e-9, half=blockfit.NODE_HALF)
            ring_out = square(t, ring, ring + 0.5 / 383e6)
            write_table(folder / "node.dat", ["time", "v(vdd)", "v(vctrl)", "i(vc)", "v(ring_out)"],
                        [t, np.full(t.size, VDD), v, -current, ring_out])
        return {}, folder
    return run


def test_filter_fits_over_temperature(tmp_path, monkeypatch):
    monkeypatch.setattr(blockfit, "_run", fake_filter_runs(tmp_path))
    fits = blockfit.filter_fits(None, temps=[-40, 27, 125])
    for temp, scale in FILTER_TEMPS.items():
        one, two = fits["1"].at(temp), fits["2"].at(temp)
        assert (one.r, one.ca, one.cb) == pytest.approx((240e3 * scale, 5.2e-12, 0.25e-12), rel=1e-6)
        assert (two.r, two.ca, two.cb) == pytest.approx((48e3, 34e-12 * scale, 2.3e-12), rel=1e-6)
        assert one.node == pytest.approx(187e-15 * scale, rel=0.01) and two.node == one.node


def test_filter_fits_fail_on_a_missing_node_run(tmp_path, monkeypatch):
    monkeypatch.setattr(blockfit, "_run", fake_filter_runs(tmp_path, garble=125.0))
    with pytest.raises(BenchError):
        blockfit.filter_fits(None, temps=[-40, 27, 125])


def test_point_currents_map_each_pump_and_fail_on_a_gap():
    figures = {"up_1": 20e-6, "down_1": 21e-6, "up_2_2": 5e-6, "down_2_2": 5.1e-6, "up_2_3": 7.5e-6,
               "down_2_3": 7.6e-6, "up_2_4": 10e-6, "down_2_4": 10.1e-6}
    currents = blockfit.point_currents(figures)
    assert currents["1"] == (20e-6, 21e-6)
    assert currents["2:3"] == (7.5e-6, 7.6e-6)
    del figures["down_2_4"]
    with pytest.raises(MeasureError):
        blockfit.point_currents(figures)
    figures["down_2_4"] = -10e-6
    with pytest.raises(MeasureError):
        blockfit.point_currents(figures)


# timing

def test_overlap_of_up_and_dn_in_either_order():
    t = np.arange(0, 150 * NS, 2 * PS)
    ref = square(t, [5 * NS, 67.5 * NS, 130 * NS], [36 * NS, 98.5 * NS])
    first = np.array([5.15, 67.65, 130.15]) * NS
    up = square(t, first, first + 380 * PS)
    dn = square(t, first + 30 * PS, first + 350 * PS)
    assert blockfit.overlap(t, ref, up, dn, VDD / 2) == pytest.approx(320 * PS, abs=1 * PS)
    assert blockfit.overlap(t, ref, dn, up, VDD / 2) == pytest.approx(320 * PS, abs=1 * PS)


def test_overlap_fails_when_the_outputs_miss_each_other():
    t = np.arange(0, 150 * NS, 2 * PS)
    ref = square(t, [5 * NS, 67.5 * NS, 130 * NS], [36 * NS, 98.5 * NS])
    first = np.array([5.15, 67.65, 130.15]) * NS
    up = square(t, first, first + 200 * PS)
    dn = square(t, first + 300 * PS, first + 500 * PS)
    with pytest.raises(MeasureError):
        blockfit.overlap(t, ref, up, dn, VDD / 2)


def test_detector_overlap_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        blockfit.detector_overlap(tmp_path)


def test_edge_delays_take_the_last_clock_rise():
    clock = np.arange(1, 60) * 2.232 * NS
    out = clock[[20, 48]] + 274 * PS
    assert blockfit.edge_delays(clock, out, 2) == pytest.approx(274 * PS, rel=1e-9)
    with pytest.raises(MeasureError):
        blockfit.edge_delays(clock, out[:1], 2)
    with pytest.raises(MeasureError):
        blockfit.edge_delays(clock, [clock[0] - 100 * PS, clock[5] + 274 * PS], 2)


def test_divider_delay_from_its_file(tmp_path):
    t = np.arange(0, 100 * NS, 2 * PS)
    period = 31.25 * NS
    rises = 1 * NS + period * np.arange(4)
    clock = square(t, rises, rises + period / 2)
    out = square(t, [rises[1] + 425 * PS], [rises[2] + 425 * PS])
    write_table(tmp_path / "divider.dat", ["time", "v(vdd)", "v(clk)", "v(out)"], [t, np.full(t.size, VDD), clock, out])
    assert blockfit.divider_delay(tmp_path, 1) == pytest.approx(425 * PS, abs=1 * PS)
    with pytest.raises(MeasureError):
        blockfit.divider_delay(tmp_path, 2)


def test_reference_delay_averages_ref2_and_ref3(tmp_path):
    t = np.arange(0, 270 * NS, 5 * PS)
    ref = VDD / 2 + 0.4 * np.sin(2 * np.pi * 32e6 * t - np.pi / 2)
    crystal = (np.arange(8) + 0.25) / 32e6
    ref2 = square(t, crystal[1::2][:3] + 510 * PS, crystal[2::2][:3] + 510 * PS)
    ref3 = square(t, crystal[1::3][:3] + 530 * PS, crystal[2::3][:3] + 530 * PS)
    write_table(tmp_path / "refdiv.dat", ["time", "v(vdd)", "v(ref)", "v(ref2)", "v(ref3)"],
                [t, np.full(t.size, VDD), ref, ref2, ref3])
    assert blockfit.reference_delay(tmp_path) == pytest.approx(520 * PS, abs=2 * PS)


def test_reference_delay_keeps_its_sign_when_the_squarer_trips_early(tmp_path):
    t = np.arange(0, 270 * NS, 5 * PS)
    ref = VDD / 2 + 0.4 * np.sin(2 * np.pi * 32e6 * t - np.pi / 2)
    crystal = (np.arange(8) + 0.25) / 32e6
    ref2 = square(t, crystal[1::2][:3] - 290 * PS, crystal[2::2][:3] - 290 * PS)
    ref3 = square(t, crystal[1::3][:3] - 270 * PS, crystal[2::3][:3] - 270 * PS)
    write_table(tmp_path / "refdiv.dat", ["time", "v(vdd)", "v(ref)", "v(ref2)", "v(ref3)"],
                [t, np.full(t.size, VDD), ref, ref2, ref3])
    assert blockfit.reference_delay(tmp_path) == pytest.approx(-280 * PS, abs=2 * PS)


def test_reference_delay_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        blockfit.reference_delay(tmp_path)


def mixer_log(tau=44.7 * PS, offset=25.4 * PS, latency=4676.9 * PS, drop=None):
    lines = []
    for shift in (-50, -20, -10, -5, -2):
        lines.append(f"sweep_{shift}_pin_offset_ps = {offset / PS + shift:.3f}")
        lines.append(f"sweep_{shift}_q_latency_ps = {latency / PS:.2f}")
    for k, exponent in enumerate((12, 13, 14, 14.5, 15, 15.5, 16, 16.5, 17)):
        delta = 10.0 ** -exponent
        tcq = 120 * PS if exponent < 14 else 100 * PS - tau * np.log(delta / 1e-14)
        lines += [f"fit_{k}_delta = {delta:.6g}", f"fit_{k}_tcq = {tcq:.6g}"]
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop)) + "\n"


def test_mixer_timing_from_the_signoff_log(tmp_path):
    (tmp_path / "run.log").write_text(mixer_log())
    delay, offset, tau = blockfit.mixer_timing(tmp_path)
    assert delay == pytest.approx(4676.9 * PS - 2 / 448e6)
    assert offset == pytest.approx(25.4 * PS, abs=0.01 * PS)
    assert tau == pytest.approx(44.7 * PS, rel=1e-3)


def test_mixer_timing_fails_on_a_missing_line_or_file(tmp_path):
    with pytest.raises(MeasureError):
        blockfit.mixer_timing(tmp_path)
    (tmp_path / "run.log").write_text(mixer_log(drop="sweep_-2_pin"))
    with pytest.raises(MeasureError):
        blockfit.mixer_timing(tmp_path)
    (tmp_path / "run.log").write_text(mixer_log(drop="fit_6_tcq"))
    with pytest.raises(MeasureError):
        blockfit.mixer_timing(tmp_path)


def test_mixer_timing_rejects_a_delay_of_one_period(tmp_path):
    (tmp_path / "run.log").write_text(mixer_log(latency=2450 * PS))
    with pytest.raises(MeasureError):
        blockfit.mixer_timing(tmp_path)
