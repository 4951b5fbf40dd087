import numpy as np

from model.parameters import ModelError


def filter_impedance(s, r, ca, cb):
    """Transimpedance of R in series with CA, with CB (and the control node's own capacitance) across both."""
    return (1 + s * r * ca) / (s * (ca + cb) * (1 + s * r * ca * cb / (ca + cb)))


def open_loop(f, icp, r, ca, cb, kvco, n, delay):
    """Open-loop gain at frequencies f of a charge-pump loop, phase in cycles of the compared signal: the detector
    and pump give icp per cycle of error, the filter turns it into volts, the ring integrates kvco, the divider
    divides by n, and the detector samples once a comparison period, which the linear model takes as a delay of half
    that period."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * filter_impedance(s, r, ca, cb) * kvco / (s * n) * np.exp(-s * delay)


def open_loop_phase(f, r, ca, cb, delay):
    """Unwrapped phase of the open-loop gain in degrees: two integrators, the filter's zero and pole, the delay."""
    w = 2 * np.pi * f
    series = ca * cb / (ca + cb)
    return np.degrees(-np.pi + np.arctan(w * r * ca) - np.arctan(w * r * series) - w * delay)


def margins(icp, r, ca, cb, kvco, n, delay):
    """Phase margin in degrees, unity-gain frequency and closed-loop -3 dB bandwidth in Hz of one loop."""
    for name, value in (("icp", icp), ("r", r), ("ca", ca), ("cb", cb), ("kvco", kvco), ("n", n)):
        if not np.isfinite(value) or value <= 0:
            raise ModelError(f"loop parameter {name} = {value!r} is not a positive number")
    if not np.isfinite(delay) or delay < 0:
        raise ModelError(f"loop delay {delay!r} is not a non-negative number")
    f = np.geomspace(1e3, 1e9, 6001)
    gain = open_loop(f, icp, r, ca, cb, kvco, n, delay)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the open-loop gain does not cross unity between 1 kHz and 1 GHz")
    k = below[0]
    crossing = _crossing(f, magnitude, k)
    margin = 180.0 + open_loop_phase(crossing, r, ca, cb, delay)
    closed = np.abs(gain / (1 + gain))
    dc = closed[0]
    above = np.nonzero(closed < dc / np.sqrt(2))[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError("the closed loop does not fall 3 dB between 1 kHz and 1 GHz")
    j = above[0]
    bandwidth = _crossing(f, closed / (dc / np.sqrt(2)), j)
    return float(margin), float(crossing), float(bandwidth)


def _crossing(f, ratio, k):
    """Frequency where ratio falls through 1 between points k - 1 and k, interpolated on log scales."""
    x = np.log(f[k - 1:k + 1])
    y = np.log(ratio[k - 1:k + 1])
    return float(np.exp(x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))
