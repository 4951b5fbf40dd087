#!/usr/bin/env python3
import importlib
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spicerun import BenchError, Corner, children_cpu, report  # noqa: E402

# one module a bench, each with run(corner, arguments)
BENCHES = {"blocks": "blocks", "settle": "settle", "loop": "loop", "model": "modelbench", "noise": "noise",
           "rings_start": "rings_start", "rings_match": "rings_match"}


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in BENCHES:
        print(f"usage: bench.py {{{','.join(BENCHES)}}} [options]", file=sys.stderr)
        return 2
    name = sys.argv[1]
    try:
        corner = Corner()
        importlib.import_module(BENCHES[name]).run(corner, sys.argv[2:])
    except (BenchError, measure.MeasureError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1
    report("bench_cpu_s", time.process_time() + children_cpu())
    return 0


if __name__ == "__main__":
    sys.exit(main())
