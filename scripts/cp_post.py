#!/usr/bin/env python3
import os
import sys

import measure

SETTINGS = ["cp1_20u", "cp2_5u", "cp2_7u5", "cp2_10u"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        up = measure.read_wrdata(os.path.join(folder, "cp_up.dat"), SETTINGS)
        down = measure.read_wrdata(os.path.join(folder, "cp_dn.dat"), SETTINGS)
        idle = measure.read_wrdata(os.path.join(folder, "cp_idle.dat"), SETTINGS + ["supply"])
        sweep_up, sweep_down = up["v-sweep"], down["v-sweep"]
        if sweep_up.size != sweep_down.size or abs(sweep_up - sweep_down).max() > 1e-6:
            raise measure.MeasureError("the up and down sweeps cover different output voltages")
        if sweep_up.min() > 0.4 + 1e-6 or sweep_up.max() < 1.3 - 1e-6:
            raise measure.MeasureError(f"sweep {sweep_up.min():g} to {sweep_up.max():g} V misses 0.4 to 1.3 V")
        results = {name: measure.mismatch_pct(up[name], down[name]) for name in SETTINGS}

        supply = float(idle["supply"][0])
        top = float(idle["v-sweep"][-1])
        if abs(top - supply) > 0.01:
            raise measure.MeasureError(f"idle sweep ends at {top:g} V, not at the supply, {supply:g} V")
        idle_all = [measure.idle_worst(idle["v-sweep"], idle[name], 0.4, top) for name in SETTINGS]
    except measure.MeasureError as error:
        print(f"cp_post: {error}", file=sys.stderr)
        return 1

    for name in SETTINGS:
        print(f"mismatch_pct = {results[name]:.4f}")
    for name in SETTINGS:
        print(f"mismatch_{name}_pct = {results[name]:.4f}")
        print(f"iup_{name}_ua = {up[name].mean() * 1e6:.4f}")
    worst = max(idle_all, key=lambda pair: abs(pair[0]))
    print(f"idle_na = {abs(worst[0]) * 1e9:.4f}")
    print(f"idle_at_v = {worst[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
