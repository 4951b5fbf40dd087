import argparse
import os
import sys
from pathlib import Path

import measure
from spicerun import ROOT, BenchError, parallel, report, simulate

sys.path.insert(0, str(ROOT))
from model.parameters import ModelError, load  # noqa: E402
from model.search import failures  # noqa: E402

RANGES = range(4)
CODE = 128
# both rings start from the operating point with the bypass closed; their ratio settles within 0.01 % in 40 ns, while
# each ring's own frequency still drifts by about 0.2 % in the next 100 ns
SETTLE = 30e-9
STOP = 80e-9
TSTEP = 40e-12

# the plant's tables of each sign-off corner, the logic bench's
TABLES = ROOT / "tests" / "cases"


def frequencies(data, vdd, settle=SETTLE):
    """Each ring's mean frequency from its rising crossings of vdd / 2 after settle to the end of the run."""
    t = data["time"]
    span = (t[-1] - settle) * (1 - 1e-9)
    return tuple(measure.window_frequencies(t, data[name], vdd / 2, [settle], span, 0)[0]
                 for name in ("v(ring1_out)", "v(ring2_out)"))


def ratios(corner, workers=4):
    """Both rings' frequencies at CODE and vmid in each coarse range, both in one deck with their real loads."""
    def one(rng):
        _, folder = simulate(corner, f"rings_r{rng}", "rings_match.sp",
                             {"range": rng, "code": CODE, "tstop": STOP, "tstep": TSTEP})
        return frequencies(measure.read_wrdata(folder / "rings.dat", ["v(ring1_out)", "v(ring2_out)"]), corner.vdd)

    return parallel([lambda rng=rng: one(rng) for rng in RANGES], workers)


def tables(name):
    path = TABLES / f"tables_{name}.json"
    if not path.is_file():
        raise BenchError(f"no plant tables for corner {name} ({path.name})")
    try:
        parameters = load(path)
    except ModelError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if parameters.corner != name:
        raise BenchError(f"{path.name} holds the parameters of {parameters.corner}")
    return parameters


def run(corner, arguments):
    parser = argparse.ArgumentParser(prog="bench.py rings_match")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args(arguments)
    parameters = tables(os.environ.get("SIGNOFF_CORNER", corner.name))

    measured = ratios(corner, options.workers)
    scales = []
    for rng, (f1, f2) in zip(RANGES, measured):
        report(f"ring1_r{rng}_mhz", f1 / 1e6)
        report(f"ring2_r{rng}_mhz", f2 / 1e6)
        report(f"ratio_r{rng}_pct", (f2 / f1 - 1) * 100)
        scales.append(f2 / f1)
    report("ratio_largest_pct", max(abs(scale - 1) for scale in scales) * 100)

    # the search on every channel, ring 2 scaled from its own tables by this sample's ratio in each range
    failed, outcomes = failures(parameters, (1.0, scales))
    for outcome in outcomes:
        errors = outcome["errors_pct"]
        print(f"channel {outcome['k']}: {outcome['state']} after {outcome['before']} in {outcome['cycles']} cycles, "
              f"ring 1 range {outcome['range1']} code {outcome['band1']}, ring 2 range {outcome['range2']} code "
              f"{outcome['band2']}" + ("" if errors[0] is None else
                                       f", errors {errors[0]:+.4f} and {errors[1]:+.4f} %"), file=sys.stderr)
    report("search_failures", len(failed))
    report("search_cycles_most", max(outcome["cycles"] for outcome in outcomes))
