#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import measure

# design values at 1.8 V, each reference current times 100 kohm; the tt schematic reads 2.001 V for iref1. A deck run at
# one corner cannot see the tt run, so the design value stands in for tt's figure. The references are vdd/4 across
# xhigh_po, so the 1.71 and 1.89 V corners start about 5 % off from the supply alone.
SETTINGS = [("cp1_20u", "iref1_ua", 20.0), ("cp2_5u", "iref2_n2_ua", 5.0), ("cp2_7u5", "iref2_n3_ua", 7.5),
            ("cp2_10u", "iref2_n4_ua", 10.0)]
RESISTOR_KOHM = 100.0

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed(text, names):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1] in names:
            found.setdefault(match[1], []).append(match[2])
    values = {}
    for name in names:
        if name not in found:
            raise measure.MeasureError(f"the run log lacks {name}")
        if len(found[name]) != 1:
            raise measure.MeasureError(f"the run log prints {name} {len(found[name])} times")
        try:
            values[name] = float(found[name][0])
        except ValueError:
            raise measure.MeasureError(f"{name} is not a number: {found[name][0]}") from None
        if not math.isfinite(values[name]):
            raise measure.MeasureError(f"{name} is not finite: {found[name][0]}")
    return values


def figures(folder):
    try:
        text = (Path(folder) / "run.log").read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"cannot read the run log: {error}") from None
    values = printed(text, [name for _, name, _ in SETTINGS] + ["r100_kohm", "vrefd_v", "vrref_v"])
    resistor = values["r100_kohm"]
    if resistor <= 0:
        raise measure.MeasureError(f"reading resistor of {resistor:g} kohm")

    result, errors = [], []
    for setting, name, design_ua in SETTINGS:
        error = 100 * (values[name] * resistor / (design_ua * RESISTOR_KOHM) - 1)
        errors.append(error)
        result.append((f"icp_r_{setting}_pct", error))
    result.append(("icp_r_error_pct", max(map(abs, errors))))

    # the reference follower's drain sits on the pmos mirror's diode and its source on the reference resistor
    result.append(("follower_room_mv", 1e3 * (values["vrefd_v"] - values["vrref_v"])))
    return result


def main():
    try:
        result = figures(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        print(f"bias_post: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
