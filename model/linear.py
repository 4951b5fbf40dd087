import numpy as np

from model.parameters import ModelError


INPUTS = ("ring1", "ring2", "reference", "detector1", "detector2")


def filter_impedance(s, r, ca, cb):
    """Transimpedance of R in series with CA, with CB (and the control node's own capacitance) across both."""
    return (1 + s * r * ca) / (s * (ca + cb) * (1 + s * r * ca * cb / (ca + cb)))


def open_loop(f, icp, r, ca, cb, kvco, n, delay, lag=0.0):
    """Open-loop gain at frequencies f of a charge-pump loop, phase in cycles of the compared signal: the detector
    and pump give icp per cycle of error, the filter turns it into volts, the ring follows them through its control
    lag and integrates kvco, the divider divides by n, and the detector samples once a comparison period, which the
    linear model takes as a delay of half that period."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * filter_impedance(s, r, ca, cb) * kvco / (s * n * (1 + s * lag)) * np.exp(-s * delay)


def open_loop_phase(f, r, ca, cb, delay, lag=0.0):
    """Unwrapped phase of the open-loop gain in degrees: two integrators, the filter's zero and pole, the ring's lag,
    the delay."""
    w = 2 * np.pi * f
    series = ca * cb / (ca + cb)
    return np.degrees(-np.pi + np.arctan(w * r * ca) - np.arctan(w * r * series) - np.arctan(w * lag) - w * delay)


def margins(icp, r, ca, cb, kvco, n, delay, lag=0.0):
    """Phase margin in degrees, unity-gain frequency and closed-loop -3 dB bandwidth in Hz of one loop."""
    for name, value in (("icp", icp), ("r", r), ("ca", ca), ("cb", cb), ("kvco", kvco), ("n", n)):
        if not np.isfinite(value) or value <= 0:
            raise ModelError(f"loop parameter {name} = {value!r} is not a positive number")
    for name, value in (("delay", delay), ("lag", lag)):
        if not np.isfinite(value) or value < 0:
            raise ModelError(f"loop {name} {value!r} is not a non-negative number")
    f = np.geomspace(1e3, 1e9, 6001)
    gain = open_loop(f, icp, r, ca, cb, kvco, n, delay, lag)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the open-loop gain does not cross unity between 1 kHz and 1 GHz")
    k = below[0]
    crossing = _crossing(f, magnitude, k)
    margin = 180.0 + open_loop_phase(crossing, r, ca, cb, delay, lag)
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


def expm(matrix):
    """Matrix exponential by scaling and squaring of its Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(np.ceil(np.log2(norm / 0.5)))) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def loop_system(f1, f2, n1, n2, kvco, pumps, filters, lags=(0.0, 0.0)):
    """Both loops as a continuous-time linear system, dx/dt = a x + b u. The states are each filter's two voltages,
    each ring's time shift and each ring's sensed control voltage (behind vctrl by its lag): vctrl1, za1, shift1,
    vctrl2, za2, shift2, sensed1, sensed2. The inputs, in the order of INPUTS, are each ring's frequency noise (Hz),
    the reference's time shift (s) and a time error added at each detector (s). Each detector and pump gives its
    current times the phase error in cycles of its comparison; ring 1's shift reaches the mixer edges f1 / (f1 - f2)
    times larger, ring 2's f2 / (f1 - f2) times larger the other way (mixer). The detectors' sampling and the
    mixer's staircase are left out."""
    difference = f1 - f2
    rates = (f1 / n1, difference / n2)
    (r1, ca1, cb1), (r2, ca2, cb2) = filters
    for lag in lags:
        if not np.isfinite(lag) or lag < 0:
            raise ModelError(f"ring lag {lag!r} is not a non-negative number")
    mixer = np.array([f1, -f2]) / difference
    a = np.zeros((8, 8))
    b = np.zeros((8, len(INPUTS)))
    a[0, [0, 1]] = [-1 / (r1 * cb1), 1 / (r1 * cb1)]
    a[0, 2] += pumps[0] * rates[0] / cb1
    a[1, [0, 1]] = [1 / (r1 * ca1), -1 / (r1 * ca1)]
    a[3, [3, 4]] = [-1 / (r2 * cb2), 1 / (r2 * cb2)]
    a[3, [2, 5]] -= pumps[1] * rates[1] * mixer / cb2
    a[4, [3, 4]] = [1 / (r2 * ca2), -1 / (r2 * ca2)]

    # each ring's shift follows vctrl directly without a lag, else its sensed state
    for vctrl, shift, sensed, gain, frequency, lag in ((0, 2, 6, kvco[0], f1, lags[0]),
                                                      (3, 5, 7, kvco[1], f2, lags[1])):
        if lag == 0:
            a[shift, vctrl] = -gain / frequency
        else:
            a[sensed, [vctrl, sensed]] = [1 / lag, -1 / lag]
            a[shift, sensed] = -gain / frequency
    b[2, 0] = -1 / f1
    b[5, 1] = -1 / f2
    b[0, 2] = -pumps[0] * rates[0] / cb1
    b[3, 2] = pumps[1] * rates[1] / cb2
    b[0, 3] = pumps[0] * rates[0] / cb1
    b[3, 4] = pumps[1] * rates[1] / cb2
    return a, b, mixer


def step_response(f1, f2, n1, n2, kvco, pumps, filters, duration=5e-6, dt=0.5e-9, lags=(0.0, 0.0)):
    """loop_system's response to a reference that comes 1 s later from t = 0 (scale by the step). Returns the time,
    loop 1's error (div1 after ref2), loop 2's error (div2 after ref3) and both control voltages' deviations."""
    a, b, mixer = loop_system(f1, f2, n1, n2, kvco, pumps, filters, lags)

    # the reference's shift is a ninth state, held at 1
    system = np.zeros((9, 9))
    system[:8, :8] = a
    system[:8, 8] = b[:, INPUTS.index("reference")]
    transition = expm(system * dt)
    state = np.zeros(9)
    state[8] = 1.0
    steps = int(round(duration / dt))
    trace = np.empty((steps + 1, 9))
    trace[0] = state
    for k in range(steps):
        state = transition @ state
        trace[k + 1] = state
    t = np.arange(steps + 1) * dt
    shift1, shift2 = trace[:, 2], trace[:, 5]
    return t, shift1 - 1, mixer[0] * shift1 + mixer[1] * shift2 - 1, trace[:, 0], trace[:, 3]


def noise_transfer(frequency, f1, f2, n1, n2, kvco, pumps, filters, lags=(0.0, 0.0)):
    """Transfer from each of loop_system's inputs to ring 2's output time error (s) at each frequency. A ring's
    control noise enters as frequency noise through the ring's gain and lag."""
    a, b, _ = loop_system(f1, f2, n1, n2, kvco, pumps, filters, lags)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    result = np.empty((frequency.size, len(INPUTS)), dtype=complex)
    identity = np.eye(8)
    for index, f in enumerate(frequency):
        result[index] = np.linalg.solve(2j * np.pi * f * identity - a, b)[5]
    return {name: result[:, column] for column, name in enumerate(INPUTS)}
