#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

import measure


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = measure.read_wrdata(folder / "pfd_slip.dat", ["v(ref)", "v(div)", "v(up)", "v(dn)"])
        t = data["time"]
        level = float(np.max(data["v(ref)"])) / 2
        refs = measure.crossings(t, data["v(ref)"], level)
        divs = measure.crossings(t, data["v(div)"], level)
        up = measure.pulses(t, data["v(up)"], level)
        dn = measure.pulses(t, data["v(dn)"], level)

        # the first cycle leaves the power-up state and the last may be cut off by the stop time
        refs = refs[1:-1]
        failures, offsets, differences = measure.detector_errors(refs, divs, up, dn, 2e-9)
        near = np.abs(offsets) <= 2e-9
        if np.count_nonzero(near) < 50:
            raise measure.MeasureError(f"only {np.count_nonzero(near)} cycles within 2 ns of zero offset")
    except measure.MeasureError as error:
        print(f"pfd_post: {error}", file=sys.stderr)
        return 1

    print(f"pfd_cycles = {refs.size}")
    print(f"pfd_failures = {failures}")
    print(f"pfd_offset_error_ps = {np.max(np.abs(differences[near] - offsets[near])) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
