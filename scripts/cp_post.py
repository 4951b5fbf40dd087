#!/usr/bin/env python3
import os
import sys

import measure

SETTINGS = ["cp1_20u", "cp2_5u", "cp2_7u5", "cp2_10u"]

# the buffer's error is read at both ends of the control window and 0.1 V above it, and over the window
BUFFER_POINTS = [("0v4", 0.4), ("1v3", 1.3), ("1v4", 1.4)]
WINDOW = (0.4, 1.3)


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

        buffer = measure.read_wrdata(os.path.join(folder, "cp_buffer.dat"), SETTINGS)
        points = {(name, tag): measure.value_at(buffer["v-sweep"], buffer[name], volts)
                  for tag, volts in BUFFER_POINTS for name in SETTINGS}
        window = max((measure.idle_worst(buffer["v-sweep"], buffer[name], *WINDOW) for name in SETTINGS),
                     key=lambda pair: abs(pair[0]))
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
    for tag, _ in BUFFER_POINTS:
        largest = max(abs(points[name, tag]) for name in SETTINGS)
        print(f"buffer_error_{tag}_mv = {largest * 1e3:.3f}")
    print(f"buffer_error_window_mv = {abs(window[0]) * 1e3:.3f}")
    print(f"buffer_error_window_at_v = {window[1]:.2f}")
    for name in SETTINGS:
        for tag, _ in BUFFER_POINTS:
            print(f"buffer_{name}_{tag}_mv = {points[name, tag] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
