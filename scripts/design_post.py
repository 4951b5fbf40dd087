#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
try:
    target = re.search(r"^target_mhz = ([0-9.eE+-]+)", (folder / "run.log").read_text(), re.M)
    if not target:
        raise measure.MeasureError("run.log has no target_mhz line")
    data = measure.read_wrdata(folder / "loop_design.dat", ["v(vctrl1)", "v(vctrl2)", "v(tap2)"])
    t = data["time"]
    start = t[-1] - 2e-6
    fout = measure.window_frequencies(t, data["v(tap2)"], 0.9, [start], 2e-6, 0)[0]
except measure.MeasureError as error:
    print(f"design deck: {error}", file=sys.stderr)
    sys.exit(1)
print(f"fout_mhz = {fout / 1e6:.6f}")
print(f"fout_error_ppm = {abs(measure.ppm_error(fout, float(target.group(1)) * 1e6)):.3f}")
for name in ("v(vctrl1)", "v(vctrl2)"):
    print(f"{name[2:-1]}_end = {data[name][t >= start].mean():.4f}")
