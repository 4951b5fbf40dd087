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
    start = time.process_time()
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


def rings(corner, code1, code2, vctrl=VMID, temp=None):
    name = f"rings_{code1}_{code2}_v{vctrl:.2f}" + ("" if temp is None else f"_t{temp:g}")
    _, folder = simulate(corner, name, "rings.sp", dict(code1=code1, code2=code2, vctrl=vctrl), temp)
    data = measure.read_wrdata(folder / "rings.dat", ["v(ring1_out)", "v(ring2_out)", "i(vring1)", "i(vring2)"])
    t = data["time"]
    settle = 20e-9
    length = t[-1] - settle
    level = corner.vdd / 2
    return [measure.window_frequencies(t, data[f"v(ring{ring}_out)"], level, [settle], length, 0)[0]
            for ring in (1, 2)]


def band_search(corner, f1, f2, vctrl=VMID):
    """Codes whose frequency at vctrl lies nearest f1 on ring 1 and f2 on ring 2."""
    targets = (f1, f2)
    low = [0, 0]
    high = [255, 255]
    f_low = rings(corner, 0, 0, vctrl)
    f_high = rings(corner, 255, 255, vctrl)
    for ring in (0, 1):
        if not f_low[ring] <= targets[ring] <= f_high[ring]:
            raise BenchError(f"ring {ring + 1} spans {f_low[ring] / 1e6:.1f} to {f_high[ring] / 1e6:.1f} MHz "
                             f"at {vctrl} V, not {targets[ring] / 1e6:.3f} MHz")
    while high[0] - low[0] > 1 or high[1] - low[1] > 1:
        middle = [(low[ring] + high[ring]) // 2 for ring in (0, 1)]
        f_middle = rings(corner, middle[0], middle[1], vctrl)
        for ring in (0, 1):
            if high[ring] - low[ring] <= 1:
                continue
            if f_middle[ring] <= targets[ring]:
                low[ring], f_low[ring] = middle[ring], f_middle[ring]
            else:
                high[ring], f_high[ring] = middle[ring], f_middle[ring]
    return [(low[ring], f_low[ring]) if targets[ring] - f_low[ring] <= f_high[ring] - targets[ring]
            else (high[ring], f_high[ring]) for ring in (0, 1)]


def first_edge_after(t, v, level, time):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[edges > time]
    if edges.size == 0:
        raise BenchError(f"no rising edge after {time * 1e9:.1f} ns")
    return edges[0]


def loop(corner, k, tstop):
    n1, n2, f1, f2 = channel(k)
    (code1, f1_start), (code2, f2_start) = band_search(corner, f1, f2)
    report("code1", code1)
    report("code2", code2)
    report("f1_start_mhz", f1_start / 1e6)
    report("f2_start_mhz", f2_start / 1e6)

    vstart = VMID * corner.vdd / 1.8
    release = 95e-9
    _, folder = simulate(corner, "loop", "loop.sp",
                         dict(n1=n1, n2=n2, code1=code1, code2=code2, vstart1=vstart, vstart2=vstart,
                              trelease=release, tstop=tstop), core=True)
    names = ["v(out)", "v(xcore.vctrl1)", "v(xcore.vctrl2)", "i(vdd)",
             "v(xcore.ref2)", "v(xcore.div1)", "v(xcore.ref3)", "v(xcore.div2)"]
    data = measure.read_wrdata(folder / "loop.dat", names)
    t = data["time"]
    stop = t[-1]
    if stop < tstop * 0.999:
        raise BenchError(f"loop run stopped at {stop * 1e6:.3f} us")
    start = stop - 2e-6
    level = corner.vdd / 2

    div1 = first_edge_after(t, data["v(xcore.div1)"], level, release)
    div2 = first_edge_after(t, data["v(xcore.div2)"], level, release)
    ref2 = measure.crossings(t, data["v(xcore.ref2)"], level, "rise")
    ref3 = measure.crossings(t, data["v(xcore.ref3)"], level, "rise")
    report("phase1_start_ns", (div1 - ref2[np.argmin(abs(ref2 - div1))]) * 1e9)
    report("phase2_start_ns", (div2 - ref3[np.argmin(abs(ref3 - div2))]) * 1e9)

    fout = measure.window_frequencies(t, data["v(out)"], level, [start], 2e-6, 0)[0]
    report("fout_mhz", fout / 1e6)
    report("fout_error_ppm", abs(measure.ppm_error(fout, f2)))
    report("vctrl1_end", float(np.mean(data["v(xcore.vctrl1)"][t >= start])))
    report("vctrl2_end", float(np.mean(data["v(xcore.vctrl2)"][t >= start])))
    report("power_mw", measure.supply_power_mw(t, data["i(vdd)"], corner.vdd, start, stop))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "loop"])
    parser.add_argument("--channel", type=int, default=80)
    parser.add_argument("--tstop", type=float, default=8e-6)
    options = parser.parse_args()
    began = time.time()
    try:
        corner = Corner()
        if options.bench == "loop":
            loop(corner, options.channel, options.tstop)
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
