#!/usr/bin/env python3
import re
import sys
from pathlib import Path

# a command bench prints its own CPU time and its ngspice runs'; a deck bench has one ngspice thread, whose log gives
# only the last analysis's CPU time, so its elapsed time stands as an upper bound
SOURCES = [("command.log", re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)", re.M), "CPU"),
           ("run.log", re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)"), "elapsed")]

# CPU budget a corner, in seconds
BUDGETS = {"blocks": 900, "model": 600, "settle": 1200, "loop": 1500, "logic": 180, "flow": 600,
           "cp": 180, "mixer": 180, "pfd_slip": 180}


def cpu_seconds(folder):
    for log, pattern, kind in SOURCES:
        path = folder / log
        if path.is_file():
            found = pattern.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1]), kind
    return None, None


def spec_folders(build):
    """Each configuration's bench runs, then each fault's reruns in its copy, with the name to print."""
    for configuration in sorted(path for path in Path(build).iterdir() if path.is_dir() and ".sim." not in path.name):
        if (configuration / "spec").is_dir():
            yield configuration.name, configuration / "spec"
        for fault in sorted(configuration.glob("faults/*/run/spec")):
            yield f"{configuration.name} fault {fault.parents[1].name}", fault


def rows(build):
    found = []
    if not Path(build).is_dir():
        return found
    for name, spec in spec_folders(build):
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
                seconds, kind = cpu_seconds(corner)
                budget = BUDGETS.get(bench.name)
                if seconds is None:
                    verdict = "not recorded"
                elif budget is None:
                    verdict = "no budget"
                else:
                    verdict = "over" if seconds > budget else "within"
                found.append((name, bench.name, corner.name,
                              "" if seconds is None else f"{seconds:.0f}", kind or "",
                              "" if budget is None else str(budget), verdict))
    return found


def main(build):
    table = rows(build)
    if not table:
        print(f"no bench runs under {build}")
        return 1
    print("| configuration | bench | corner | seconds | kind | budget | |")
    print("|---|---|---|---|---|---|---|")
    for row in table:
        print("| " + " | ".join(row) + " |")
    return 1 if any(row[-1] in ("not recorded", "no budget") for row in table) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
