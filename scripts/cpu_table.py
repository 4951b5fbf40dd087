#!/usr/bin/env python3
import re
import sys
from pathlib import Path

PATTERNS = [re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)", re.M),
            re.compile(r"Total CPU time \(seconds\) = ([0-9.eE+-]+)")]


def cpu_seconds(folder):
    for log in ("command.log", "run.log"):
        path = folder / log
        if path.is_file():
            for pattern in PATTERNS:
                found = pattern.findall(path.read_text(errors="replace"))
                if found:
                    return float(found[-1])
    return None


def main(build):
    rows = []
    for spec in sorted(Path(build).glob("*/spec")):
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
                seconds = cpu_seconds(corner)
                rows.append((spec.parent.name, bench.name, corner.name,
                             "not recorded" if seconds is None else f"{seconds:.0f}"))
    if not rows:
        print(f"no bench runs under {build}")
        return 1
    print("| configuration | bench | corner | CPU s |")
    print("|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
