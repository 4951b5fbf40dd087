#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

# a command bench prints its own CPU time and its ngspice runs'; a deck bench has one ngspice thread, whose log gives
# only the last analysis's CPU time, so its elapsed time stands as an upper bound
SOURCES = [("command.log", re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)", re.M), "CPU"),
           ("run.log", re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)"), "elapsed")]

REFERENCE = re.compile(r"^reference_cpu_s = (\S+)\s*$", re.M)

# CPU budget a corner, in reference runs. The seconds of the architecture's budget table hold on the faster machines of
# the kind. This one is of that kind (it ran the mixer bench at tt in 27 s, where a slower one took 113 s) and ran the
# reference in 16.0 s of CPU, the median of seven runs beside other work (14.1 to 16.8 s). Run back to back on a quieter
# host, the mixer bench took 1.6 to 1.8 reference runs, which also puts its 27 s at about 16 s a reference run. Each
# budget is its seconds divided by 16.0, rounded down. The model bench has the table's 15 minutes with the noise work,
# because it measures the rings' noise for the jitter. rings_match, which the table does not hold, has the short
# benches' 3 minutes for each of its mismatch samples.
BUDGETS = {"blocks": 56.2, "model": 56.2, "settle": 75.0, "loop": 93.7, "logic": 11.2, "flow": 37.5,
           "cp": 11.2, "mixer": 11.2, "pfd_slip": 11.2, "bias": 11.2, "noise": 18.7,
           "rings_start": 250.0, "rings_match": 11.2}


class ReferenceError(ValueError):
    pass


def reference_seconds(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReferenceError(f"cannot read the reference run's log: {error}") from None
    found = REFERENCE.findall(text)
    if len(found) != 1:
        raise ReferenceError(f"{path} gives reference_cpu_s {len(found)} times")
    try:
        seconds = float(found[0])
    except ValueError:
        raise ReferenceError(f"{path}: reference_cpu_s is not a number: {found[0]}") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise ReferenceError(f"{path}: reference_cpu_s = {found[0]}")
    return seconds


def cpu_seconds(folder):
    for log, pattern, kind in SOURCES:
        path = folder / log
        if path.is_file():
            found = pattern.findall(path.read_text(errors="replace"))
            if found:
                try:
                    seconds = float(found[-1])
                except ValueError:
                    return None, None
                return (seconds, kind) if math.isfinite(seconds) and seconds >= 0 else (None, None)
    return None, None


def spec_folders(build):
    """Each configuration's bench runs, then each fault's reruns in its copy, with the name to print."""
    for configuration in sorted(path for path in Path(build).iterdir() if path.is_dir() and ".sim." not in path.name):
        if (configuration / "spec").is_dir():
            yield configuration.name, configuration / "spec"
        for fault in sorted(configuration.glob("faults/*/run/spec")):
            yield f"{configuration.name} fault {fault.parents[1].name}", fault


def rows(build, reference=None):
    """One row a bench and corner; without a reference the multiples stay blank and every verdict says so."""
    found = []
    if not Path(build).is_dir():
        return found
    for name, spec in spec_folders(build):
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
                seconds, kind = cpu_seconds(corner)
                budget = BUDGETS.get(bench.name)
                multiple = None if seconds is None or reference is None else seconds / reference
                if seconds is None:
                    verdict = "not recorded"
                elif budget is None:
                    verdict = "no budget"
                elif multiple is None:
                    verdict = "no reference"
                else:
                    verdict = "over" if multiple > budget else "within"
                found.append((name, bench.name, corner.name,
                              "" if seconds is None else f"{seconds:.0f}", kind or "",
                              "" if multiple is None else f"{multiple:.1f}",
                              "" if budget is None else f"{budget:.1f}", verdict))
    return found


def main(build, reference_log):
    try:
        reference = reference_seconds(reference_log)
        failure = None
    except ReferenceError as error:
        reference, failure = None, str(error)
    table = rows(build, reference)
    if not table:
        print(f"no bench runs under {build}")
        return 1
    if reference is not None:
        print(f"reference run: {reference:.1f} s of CPU")
    print("| configuration | bench | corner | seconds | kind | reference runs | budget (reference runs) | |")
    print("|---|---|---|---|---|---|---|---|")
    for row in table:
        print("| " + " | ".join(row) + " |")
    if failure:
        print(f"cpu_table: {failure}", file=sys.stderr)
        return 1
    return 1 if any(row[-1] in ("not recorded", "no budget") for row in table) else 0


if __name__ == "__main__":
    build = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    sys.exit(main(build, sys.argv[2] if len(sys.argv) > 2 else "build/reference/reference.log"))
