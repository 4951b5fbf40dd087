import argparse
import re

import numpy as np

import measure
from rings import FIT_VOLTS, RING_SETTLE, band_search, ring_curves
from spicerun import CORE, REFERENCE_HZ, VMID, BenchError, channel, parallel, report, simulate


def phase_domain_models(curves, n1, n2, vdd, release):
    """divn1 at ring 1's fitted frequency over N1, divn2 at the rings' difference over N2 (the mixer's average
    output), and ring 2 over 64, whose phase gives the output frequency. Each phase node integrates its frequency in
    cycles on 1 nF from the release on, and a sharp sine of it makes the divider edge, so the crossings come from
    the integrated phase and not from a sampled control voltage. The dividers start 0.1 and 0.05 of a period short
    of their first edge, a few ns after the reference edges that follow the release at the typical corner."""
    def table(ring, scale):
        points = ", ".join(f"{v:g}, {f * scale:.9e}" for v, f in zip(FIT_VOLTS, curves[ring - 1]))
        return f"pwl(v(vctrl{ring}), {points})"

    def edges(name, phase):
        return f"b{name} {name} 0 v = {vdd / 2:g} * (1 + tanh(200 * sin(2 * pi * v({phase}))))"

    running = f"u(time - {release:g})"
    return "\n".join([
        f"bphase1 0 phase1 i = 1e-9 * {running} * {table(1, 1 / n1)}",
        f"bphase2 0 phase2 i = 1e-9 * {running} * ({table(1, 1 / n2)} - {table(2, 1 / n2)})",
        f"bphase_out 0 phase_out i = 1e-9 * {running} * {table(2, 1 / 64)}",
        "cphase1 phase1 0 1n",
        "cphase2 phase2 0 1n",
        "cphase_out phase_out 0 1n",
        ".ic v(phase1)=0.9 v(phase2)=0.95 v(phase_out)=0",
        edges("div1", "phase1"),
        edges("div2", "phase2")]) + "\n"


def first_edge_after(t, v, level, time):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[edges > time]
    if edges.size == 0:
        raise BenchError(f"no rising edge after {time * 1e9:.1f} ns")
    return edges[0]


def settling_run(corner, n1, n2, f2, curves, tstop):
    """Behavioural rings, mixer and dividers from preset bands at vmid, so the run reaches lock within the CPU
    budget; the reference divider, detectors, pumps, filters, bias and monitors are transistors."""
    vmid = VMID * corner.vdd / 1.8
    release = 96e-9
    folder = corner.folder / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "phase_models.sp").write_text(phase_domain_models(curves, n1, n2, corner.vdd, release))
    _, folder = simulate(corner, "settle", "loop_settle.sp", dict(n2=n2, vstart1=vmid, vstart2=vmid, tstop=tstop))
    data = measure.read_wrdata(folder / "settle.dat", ["v(vctrl1)", "v(vctrl2)", "v(ref2)", "v(div1)",
                                                       "v(ref3)", "v(div2)", "v(phase_out)"])
    t = data["time"]
    if t[-1] < tstop * 0.999:
        raise BenchError(f"settling run stopped at {t[-1] * 1e6:.3f} us")
    level = corner.vdd / 2
    start = t[-1] - 2e-6
    cycles = 64 * (data["v(phase_out)"][-1] - np.interp(start, t, data["v(phase_out)"]))
    fout = cycles / (t[-1] - start)
    ref2 = measure.crossings(t, data["v(ref2)"], level)
    ref3 = measure.crossings(t, data["v(ref3)"], level)
    first1 = first_edge_after(t, data["v(div1)"], level, release)
    first2 = first_edge_after(t, data["v(div2)"], level, release)
    return [("settle_phase1_ns", measure.phase_offset(first1, ref2) * 1e9),
            ("settle_phase2_ns", measure.phase_offset(first2, ref3) * 1e9),
            ("settle_vctrl1_end", float(np.mean(data["v(vctrl1)"][t >= start]))),
            ("settle_vctrl2_end", float(np.mean(data["v(vctrl2)"][t >= start]))),
            ("fout_mhz", fout / 1e6),
            ("fout_error_ppm", abs(measure.ppm_error(fout, f2)))]


def filter_capacitances(loop):
    """CA and CB of a loop filter from its instance in the core, at the MIM's nominal 2 fF/um2 (the capacitor corner
    moves both alike, and only their ratio and sign matter here)."""
    match = re.search(rf"^xlf{loop} .*loopfilter(.*)$", CORE.read_text(), re.M)
    if not match:
        raise BenchError(f"no loop filter {loop} in {CORE}")
    values = dict(re.findall(r"(\w+)=([0-9.]+)", match.group(1)))
    side = lambda name: float(values[name]) + 0.15
    units = float(values.get("ca_units", 1))
    return 2 * 2e-15 * side("ca_w") ** 2 * units, 2e-15 * side("cb_w") ** 2


def transistor_run(corner, n1, n2, codes, starts, tstop):
    """The whole core on transistors for ten reference cycles of loop 2, started in lock. The dividers leave reset
    at 1 ns, so the first comparison carries whatever phase error that start leaves; every later comparison must
    move the filter's charge the way that cancels its phase error."""
    _, folder = simulate(corner, "core", "loop.sp",
                         dict(n1=n1, n2=n2, code1=codes[0], code2=codes[1], vstart1=starts[0], vstart2=starts[1],
                              tstop=tstop), core=True)
    names = ["v(out)", "v(xcore.vctrl1)", "v(xcore.vctrl2)", "v(xcore.xlf1.za)", "v(xcore.xlf2.za)", "i(vdd)",
             "v(xcore.ref2)", "v(xcore.div1)", "v(xcore.ref3)", "v(xcore.div2)", "v(xcore.ring1_out)", "v(xcore.mix)"]
    data = measure.read_wrdata(folder / "loop.dat", names)
    t = data["time"]
    if t[-1] < tstop * 0.999:
        raise BenchError(f"transistor run stopped at {t[-1] * 1e6:.3f} us")
    level = corner.vdd / 2
    edges = {name: measure.crossings(t, data[f"v(xcore.{name})"], level) for name in
             ("ref2", "div1", "ref3", "div2", "ring1_out", "mix")}
    if edges["div1"].size < 12 or edges["div2"].size < 11:
        raise BenchError(f"only {edges['div1'].size} divn1 and {edges['div2'].size} divn2 edges")

    wrong = 0
    for clock, divider, n in (("ring1_out", "div1", n1), ("mix", "div2", n2)):
        marks = edges[divider][edges[divider] > RING_SETTLE]
        wrong += int(np.sum(measure.counts_per_period(edges[clock], marks) != n))
    figures = [("count_errors", wrong)]

    failures = 0
    for loop, divider, reference, gain_sign, period in ((1, edges["div1"], edges["ref2"], +1, 2 / REFERENCE_HZ),
                                                        (2, edges["div2"], edges["ref3"], -1, 3 / REFERENCE_HZ)):
        ca, cb = filter_capacitances(loop)
        charge = ca * data[f"v(xcore.xlf{loop}.za)"] + cb * data[f"v(xcore.vctrl{loop})"]
        errors = [measure.phase_offset(edge, reference) for edge in divider]
        starts_of = [min(edge, edge - error) - 1e-9 for edge, error in zip(divider, errors)]

        # a comparison a quarter period or more apart may be a slipped cycle, whose phase the nearest edge misreads
        kept, steps = [], []
        for k in range(1, len(divider) - 1):
            if abs(errors[k]) < period / 4:
                kept.append(errors[k])
                steps.append(float(np.interp(starts_of[k + 1], t, charge) - np.interp(starts_of[k], t, charge)))
        figures.append((f"phase{loop}_first_ns", errors[1] * 1e9))
        figures.append((f"comparisons{loop}", len(kept)))
        if len(kept) < 3 or np.ptp(kept) < 0.5e-9:
            failures += 1
            continue
        slope, offset = measure.pump_fit(kept, steps, 0.5e-9)
        figures.append((f"pump{loop}_gain_ua", gain_sign * slope * 1e6))
        figures.append((f"static_phase{loop}_ns", -offset / slope * 1e9))
        failures += gain_sign * slope <= 0
    figures.append(("correction_errors", failures))

    window = t[-1] - 200e-9
    figures.append(("power_mw", measure.supply_power_mw(t, data["i(vdd)"], corner.vdd, t[-1] - window, t[-1])))
    fout = measure.window_frequencies(t, data["v(out)"], level, [t[-1] - window], window * (1 - 1e-9), 0)[0]
    figures.append(("transistor_fout_mhz", fout / 1e6))
    return figures


def run(corner, arguments):
    parser = argparse.ArgumentParser(prog="bench.py loop")
    parser.add_argument("--channel", type=int, default=80)
    parser.add_argument("--tstop", type=float, default=8e-6, help="length of the settling run")
    parser.add_argument("--runs", default="settle,core", help="loop runs to make: settle, core or both")
    options = parser.parse_args(arguments)
    k, tstop, runs = options.channel, options.tstop, options.runs.split(",")
    n1, n2, f1, f2 = channel(k)
    vmid = VMID * corner.vdd / 1.8
    (code1, f1_start), (code2, f2_start) = parallel([lambda: band_search(corner, 1, f1, vmid),
                                                     lambda: band_search(corner, 2, f2, vmid)], 2)
    report("code1", code1)
    report("code2", code2)
    report("f1_start_mhz", f1_start / 1e6)
    report("f2_start_mhz", f2_start / 1e6)

    curves = ring_curves(corner, code1, code2)
    for ring, curve in enumerate(curves, 1):
        report(f"kvco{ring}_mhz_per_v", (curve[3] - curve[1]) / (FIT_VOLTS[3] - FIT_VOLTS[1]) / 1e6)
    starts = [measure.invert_curve(FIT_VOLTS, curves[0], f1), measure.invert_curve(FIT_VOLTS, curves[1], f2)]

    jobs = []
    if "settle" in runs:
        jobs.append(lambda: settling_run(corner, n1, n2, f2, curves, tstop))
    if "core" in runs:
        jobs.append(lambda: transistor_run(corner, n1, n2, (code1, code2), starts, 1.1e-6))
    for figures in parallel(jobs, 2):
        for name, value in figures:
            report(name, value)


