#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CORE = ROOT / "spice" / "diorc_core.sp"

REFERENCE_HZ = 32e6
VMID = 0.85

# a ring's start-up from the operating point, left out of every frequency and count
RING_SETTLE = 15e-9


class BenchError(RuntimeError):
    pass


def channel(k):
    """N1, N2 and the ring frequencies of channel k (400 MHz at k = 75, 5.333 MHz steps)."""
    if not 75 <= k <= 84:
        raise BenchError(f"channel {k} is outside 75 to 84")
    for n1 in range(27, 31):
        for n2 in range(2, 5):
            if 3 * n1 - 2 * n2 == k:
                f1 = n1 * REFERENCE_HZ / 2
                f2 = f1 - n2 * REFERENCE_HZ / 3
                return n1, n2, f1, f2
    raise BenchError(f"channel {k} has no N1, N2 pair")


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


def deck_text(corner, template, params, temp=None, core=False):
    lines = (BENCHES / template).read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    if core:
        text.append(f".include {CORE}")
    text += body
    text += [f".param {name}={value}" for name, value in params.items()]
    if temp is not None:
        text.append(f".temp {temp}")
    text.append(".end")
    return "\n".join(text) + "\n"


FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def simulate(corner, name, template, params=None, temp=None, core=False):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(corner, template, params or {}, temp, core))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(errors[:3])
                         + f", see {folder / 'run.log'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, folder


def parallel(jobs, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def bits(code, prefix, width=8):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {code} does not fit {width} bits")
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(width)}


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def ring_run(corner, ring, name, params, temp=None, names=("v(ring_out)",)):
    _, folder = simulate(corner, name, f"ring{ring}.sp", params, temp)
    return measure.read_wrdata(folder / "ring.dat", list(names))


def ring_frequency(corner, ring, code, vctrl=VMID, temp=None):
    name = f"ring{ring}_{code}_v{vctrl:.3f}" + ("" if temp is None else f"_t{temp:g}")
    data = ring_run(corner, ring, name, dict(code=code, vctrl=vctrl), temp)
    t = data["time"]
    return measure.window_frequencies(t, data["v(ring_out)"], corner.vdd / 2, [RING_SETTLE],
                                      (t[-1] - RING_SETTLE) * (1 - 1e-9), 0)[0]


def secant_code(seen, target):
    """The code where 1/f, drawn straight through the two measured codes nearest the target, meets 1/target."""
    (code_a, f_a), (code_b, f_b) = sorted(seen.items(), key=lambda item: abs(1 / item[1] - 1 / target))[:2]
    slope = (1 / f_b - 1 / f_a) / (code_b - code_a)
    if slope >= 0:
        raise BenchError(f"frequency does not rise from code {min(code_a, code_b)} to {max(code_a, code_b)}")
    return int(round(code_a + (1 / target - 1 / f_a) / slope))


def band_search(corner, ring, target, vctrl):
    """The code whose frequency at vctrl lies nearest the target. The bank adds capacitance as the code falls, so 1/f
    is close to linear in the code: the first guess interpolates 1/f between the end bands, and each later guess
    extends the line through the two codes nearest the target, kept inside the bracket."""
    seen = {code: ring_frequency(corner, ring, code, vctrl) for code in (0, 255)}
    if not seen[0] <= target <= seen[255]:
        raise BenchError(f"ring {ring} spans {seen[0] / 1e6:.1f} to {seen[255] / 1e6:.1f} MHz at {vctrl:.3f} V, "
                         f"not {target / 1e6:.3f} MHz")
    for _ in range(12):
        low = max(code for code, f in seen.items() if f <= target)
        high = min(code for code, f in seen.items() if f > target)
        if high < low:
            raise BenchError(f"ring {ring} is not monotonic near {target / 1e6:.3f} MHz")
        if high - low == 1:
            break
        code = min(max(secant_code(seen, target), low + 1), high - 1)
        seen[code] = ring_frequency(corner, ring, code, vctrl)
    else:
        raise BenchError(f"ring {ring}: band search did not bracket {target / 1e6:.3f} MHz in 12 runs")
    nearest = low if target - seen[low] <= seen[high] - target else high
    return nearest, seen[nearest]


SWEEP_STEP = 13e-9
SWEEP_START = 30e-9
SWEEP_SETTLE = 3e-9
SWEEP_CODES = 64
SWEEP_LEAD = 3


def band_sweep_sources(vdd, start, step, first=0, codes=256):
    """The band code counting up from first, one code a step from start, through the logic's source impedance with
    100 ps edges. Bit b switches 3 + 5b ps late, because edges that meet each other to rounding error stop trap with
    a time step too small."""
    lines = ["* generated by scripts/bench.py (band_sweep_sources)"]
    for bit in range(8):
        points = [f"0 {(first >> bit & 1) * vdd:g}"]
        for index in range(1, codes):
            before, after = (first + index - 1) >> bit & 1, (first + index) >> bit & 1
            if before != after:
                edge = round((start + index * step) * 1e12) + 3 + 5 * bit
                points += [f"{edge}p {before * vdd:g}", f"{edge + 100}p {after * vdd:g}"]
        rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
        lines.append(f"vsweep{bit} sweep{bit} 0 pwl(" + "\n+ ".join(rows) + ")")
        lines.append(f"rsweep{bit} sweep{bit} band{bit} 1k")
    return "\n".join(lines) + "\n"


def sweep_name(ring, vctrl, first):
    return f"ring{ring}_sweep_v{vctrl:.2f}_from{first}"


def sweep_span(first):
    """First code, number of codes and lead-in of the part that measures SWEEP_CODES codes from first. A part after
    the first starts SWEEP_LEAD codes early and drops them, because a ring reads up to 0.2 % fast for its first codes
    after start-up."""
    lead = min(SWEEP_LEAD, first)
    return first - lead, SWEEP_CODES + lead, lead


def sweep_part(corner, ring, vctrl, first):
    """One ring's frequency at SWEEP_CODES band codes from first, the code counting up within one transient. Each
    part starts from its own operating point and stays short, because in one 3.3 us sweep ring 1 at ss_hot took
    runs of steps shorter than 1e-18 s at band edges past 1.9 us and then stopped with a time step too small."""
    start_code, codes, _ = sweep_span(first)
    name = sweep_name(ring, vctrl, first)
    (corner.folder / name).mkdir(parents=True, exist_ok=True)
    (corner.folder / name / "band_sweep.sp").write_text(
        band_sweep_sources(corner.vdd, SWEEP_START, SWEEP_STEP, start_code, codes))
    _, folder = simulate(corner, name, f"ring{ring}_sweep.sp",
                         dict(vctrl=vctrl, step=SWEEP_STEP, start=SWEEP_START, codes=codes))
    return sweep_frequencies(folder, corner.vdd, first)


def sweep_frequencies(folder, vdd, first):
    _, codes, lead = sweep_span(first)
    data = measure.read_wrdata(folder / "ring_sweep.dat", ["v(ring_out)"])
    starts = SWEEP_START + SWEEP_STEP * np.arange(codes)
    return measure.window_frequencies(data["time"], data["v(ring_out)"], vdd / 2, starts, SWEEP_STEP,
                                      SWEEP_SETTLE)[lead:]


def blocks(corner):
    cases = [(ring, vctrl, first) for ring in (1, 2) for vctrl in (0.4, 1.3) for first in range(0, 256, SWEEP_CODES)]
    parts = parallel([lambda case=case: sweep_part(corner, *case) for case in cases], 4)
    sweeps = [np.concatenate([part for case, part in zip(cases, parts) if case[:2] == (ring, vctrl)])
              for ring in (1, 2) for vctrl in (0.4, 1.3)]
    for ring in (1, 2):
        f_low, f_high = sweeps[2 * ring - 2], sweeps[2 * ring - 1]
        overlap, band = measure.band_overlap_pct(f_low, f_high)
        report(f"ring{ring}_low_mhz", f_low[0] / 1e6)
        report(f"ring{ring}_high_mhz", f_high[-1] / 1e6)
        report(f"ring{ring}_overlap_pct", overlap)
        report(f"ring{ring}_overlap_band", band)
        report(f"ring{ring}_lsb_max_pct", 100 * max(np.max(np.diff(f) / f[:-1]) for f in (f_low, f_high)))
        report(f"ring{ring}_reversals", measure.reversals(f_low) + measure.reversals(f_high))

    # end bands at vmid over the temperature range, at this corner's process and supply
    vmid = VMID * corner.vdd / 1.8
    temps = sorted({-40.0, 125.0, corner.temp})
    cases = [(ring, code, temp) for ring in (1, 2) for code in (0, 255) for temp in temps]
    ends = parallel([lambda case=case: ring_frequency(corner, case[0], case[1], vmid, case[2]) for case in cases], 4)
    for ring in (1, 2):
        slowest = [f for (r, code, _), f in zip(cases, ends) if r == ring and code == 0]
        fastest = [f for (r, code, _), f in zip(cases, ends) if r == ring and code == 255]
        report(f"ring{ring}_vmid_low_mhz", max(slowest) / 1e6)
        report(f"ring{ring}_vmid_high_mhz", min(fastest) / 1e6)

    # divn1 driven by ring 1 at its fastest band and control voltage
    def count(n1):
        data = ring_run(corner, 1, f"divn1_fastest_{n1}", dict(code=255, vctrl=1.3, n1=n1, cycles=3 * n1),
                        names=("v(ring_out)", "v(div1)"))
        ring_edges = measure.crossings(data["time"], data["v(ring_out)"], corner.vdd / 2)
        marks = measure.crossings(data["time"], data["v(div1)"], corner.vdd / 2)
        marks = marks[marks > RING_SETTLE]
        if marks.size < 3:
            raise BenchError(f"divn1 at {n1} gave {marks.size} output edges")
        return int(np.sum(measure.counts_per_period(ring_edges, marks) != n1)), measure.mean_frequency(ring_edges)

    counts = parallel([lambda: count(27), lambda: count(30)], 2)
    report("divn1_fastest_mhz", counts[0][1] / 1e6)
    report("divn1_count_error", sum(errors for errors, _ in counts))


FIT_VOLTS = [0.4, 0.625, 0.85, 1.075, 1.3]


def ring_curves(corner, code1, code2):
    """Both rings' frequency against vctrl at their preset bands."""
    cases = [(ring, code, v) for ring, code in ((1, code1), (2, code2)) for v in FIT_VOLTS]
    runs = parallel([lambda case=case: ring_frequency(corner, *case) for case in cases], 2)
    return np.array(runs[:len(FIT_VOLTS)]), np.array(runs[len(FIT_VOLTS):])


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


def loop(corner, k, tstop, runs):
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "loop"])
    parser.add_argument("--channel", type=int, default=80)
    parser.add_argument("--tstop", type=float, default=8e-6, help="length of the settling run")
    parser.add_argument("--runs", default="settle,core", help="loop runs to make: settle, core or both")
    options = parser.parse_args()
    try:
        corner = Corner()
        if options.bench == "loop":
            loop(corner, options.channel, options.tstop, options.runs.split(","))
        else:
            blocks(corner)
    except (BenchError, measure.MeasureError) as error:
        print(f"{options.bench} failed: {error}", file=sys.stderr)
        return 1
    report("bench_cpu_s", time.process_time() + children_cpu())
    return 0


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
