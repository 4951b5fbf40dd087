#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

import measure

# the slip must reach past both the divider's pulse width and the loop's pull-in leads
REACH = 9e-9
NEAR = 2e-9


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
        if refs.size < 2 or divs.size < 2:
            raise measure.MeasureError(f"{refs.size} reference and {divs.size} divider edges")
        slips = np.array([divs[np.argmin(np.abs(divs - ref))] - ref for ref in refs])
        if slips.max() < REACH or slips.min() > -REACH:
            raise measure.MeasureError(
                f"the divider edge slips only from {slips.max() * 1e9:.2f} to {slips.min() * 1e9:.2f} ns")
        failures, offsets, differences = measure.detector_errors(refs, divs, up, dn, NEAR)
        near = np.abs(offsets) <= NEAR
        if np.count_nonzero(np.abs(slips) <= NEAR) < 50:
            close = np.count_nonzero(np.abs(slips) <= NEAR)
            raise measure.MeasureError(f"only {close} cycles within 2 ns of zero offset")
        if not np.any(near):
            raise measure.MeasureError("no good cycle within 2 ns of zero offset")
    except measure.MeasureError as error:
        print(f"pfd_post: {error}", file=sys.stderr)
        return 1

    print(f"pfd_cycles = {refs.size}")
    print(f"pfd_failures = {failures}")
    print(f"pfd_lag_ns = {slips.max() * 1e9:.3f}")
    print(f"pfd_lead_ns = {-slips.min() * 1e9:.3f}")
    print(f"pfd_offset_error_ps = {np.max(np.abs(differences[near] - offsets[near])) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
