#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def periods_in(edges, starts):
    """Number of edges in each interval between consecutive starts."""
    return np.array([np.count_nonzero((edges >= a) & (edges < b)) for a, b in zip(starts[:-1], starts[1:])])


def divider(folder, words):
    """Ratio, count per output period, toggle and power of each divider in the deck."""
    names = []
    for k in range(1, len(words) + 1):
        names += [f"v(clk{k})", f"v(out{k})", f"v(tog{k})", f"i(vdd{k})"]
    data = measure.read_wrdata(folder / "divider.dat", ["v(vdd)"] + names)
    t, vdd = data["time"], float(np.mean(data["v(vdd)"]))
    level = vdd / 2

    figures, miscounts, tog_errors, powers = [], 0, 0, []
    for k, word in enumerate(words, start=1):
        clk = measure.crossings(t, data[f"v(clk{k})"], level)
        out = measure.crossings(t, data[f"v(out{k})"], level)[1:]
        if out.size < 3:
            raise measure.MeasureError(f"divider {k} (N = {word}) gave {out.size + 1} output edges, needs 4")
        counts = periods_in(clk, out)
        t_clk = 1 / measure.mean_frequency(clk[(clk >= out[0]) & (clk <= out[-1])])
        ratio = (out[-1] - out[0]) / (out.size - 1) / t_clk
        miscounts += int(np.count_nonzero(counts != word))

        # tog must change exactly once after each rising out edge
        tog = np.sort(np.concatenate([measure.crossings(t, data[f"v(tog{k})"], level, edge)
                                      for edge in ("rise", "fall")]))
        tog_errors += int(np.count_nonzero(periods_in(tog, out) != 1))

        power = measure.supply_power_mw(t, data[f"i(vdd{k})"], vdd, out[0], out[-1])
        powers.append(power)
        figures += [(f"ratio_{word}", ratio), (f"count_min_{word}", counts.min()),
                    (f"count_max_{word}", counts.max()), (f"periods_{word}", counts.size),
                    (f"power_{word}_mw", power)]

    figures += [("fclk_mhz", 1e-6 / t_clk), ("miscounts", miscounts), ("tog_errors", tog_errors),
                ("power_mw", max(powers))]
    return figures


def refdiv(folder):
    data = measure.read_wrdata(folder / "refdiv.dat", ["v(vdd)", "v(ref)", "v(ref2)", "v(ref3)", "i(vdd1)"])
    t, vdd = data["time"], float(np.mean(data["v(vdd)"]))
    level = vdd / 2
    ref = measure.crossings(t, data["v(ref)"], level)
    ref2 = measure.crossings(t, data["v(ref2)"], level)[1:]
    ref3 = measure.crossings(t, data["v(ref3)"], level)[1:]
    if ref2.size < 3 or ref3.size < 3:
        raise measure.MeasureError(f"ref2 gave {ref2.size} and ref3 {ref3.size} settled edges, needs 3 each")
    count2, count3 = periods_in(ref, ref2), periods_in(ref, ref3)
    start, stop = ref3[0], ref3[-1]
    return [("ref_mhz", 1e-6 * measure.mean_frequency(ref)),
            ("ref2_mhz", 1e-6 * measure.mean_frequency(ref2)),
            ("ref3_mhz", 1e-6 * measure.mean_frequency(ref3)),
            ("miscounts", int(np.count_nonzero(count2 != 2) + np.count_nonzero(count3 != 3))),
            ("power_mw", measure.supply_power_mw(t, data["i(vdd1)"], vdd, start, stop))]


def mixer(folder, ring2_hz=448e6, setup_s=150e-12, samples_per_s=10.7e6, spread_s=100e-12):
    """Regeneration time constant of the first retiming flop and the mean time between failures.

    Clock-to-q is fitted against ln(offset) on the points at most 1e-15 s from the switching point,
    where the curve is straight.
    A sample fails when that flop is still undecided one ring-2 period, less the second flop's
    setup, after its clock. Samples are taken as spread evenly over spread_s around the switching
    point and the undecided window as the same on both sides.
    """
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"cannot read the run log: {error}") from None
    points = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("fit_"):
            _, index, kind = words[0].split("_")
            try:
                points.setdefault(int(index), {})[kind] = float(words[2])
            except ValueError:
                raise measure.MeasureError(f"unreadable fit line: {line.strip()}") from None
    pairs = [(p["delta"], p["tcq"]) for _, p in sorted(points.items()) if "delta" in p and "tcq" in p]
    if len(pairs) != len(points) or not pairs:
        raise measure.MeasureError("the run log lacks fit points or holds half of one")
    delta, tcq = (np.array(column) for column in zip(*pairs))
    if not np.all(np.isfinite(delta) & np.isfinite(tcq)):
        raise measure.MeasureError("the run log holds a fit point that is not a finite number")
    use = delta <= 1.1e-15
    if np.count_nonzero(use) < 3:
        raise measure.MeasureError(f"{np.count_nonzero(use)} fit points lie within 1e-15 s, needs 3")
    if np.any(delta <= 0) or np.any(tcq <= 0):
        raise measure.MeasureError("fit points must be positive")
    slope, intercept = np.polyfit(np.log(delta[use]), tcq[use], 1)
    tau = -slope
    if tau <= 0:
        raise measure.MeasureError(f"clock-to-q falls as the offset shrinks (slope {slope:g} s)")
    residual = np.max(np.abs(np.polyval([slope, intercept], np.log(delta[use])) - tcq[use]))

    resolve = 1 / ring2_hz - setup_s
    window = 2 * np.exp((intercept - resolve) / tau)
    rate = samples_per_s * window / spread_s
    log10_mtbf_years = -np.log10(rate) - np.log10(365.25 * 86400)
    return [("tau_ps", tau * 1e12), ("fit_residual_ps", residual * 1e12), ("fit_points", np.count_nonzero(use)),
            ("resolve_ns", resolve * 1e9), ("window_s", window), ("log10_mtbf_years", log10_mtbf_years)]


def main():
    parser = argparse.ArgumentParser(description="figures of the timing block benches")
    parser.add_argument("bench", choices=["divider", "refdiv", "mixer"])
    parser.add_argument("words", nargs="*", type=int, help="division ratio of each divider, in deck order")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.bench == "divider":
            if not args.words:
                raise measure.MeasureError("no division ratios given")
            figures = divider(folder, args.words)
        elif args.bench == "refdiv":
            figures = refdiv(folder)
        else:
            figures = mixer(folder)
    except measure.MeasureError as error:
        print(f"timing_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
