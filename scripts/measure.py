import numpy as np


class MeasureError(ValueError):
    pass


def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _increasing(array, name):
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")


def _trace(t, v):
    t = _vector(t, "t", minimum=2)
    v = _vector(v, "v", minimum=2)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points but v has {v.size}")
    _increasing(t, "t")
    return t, v


def read_wrdata(path, names):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = [cells for cells in lines if cells]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0]
    try:
        [float(cell) for cell in header]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path} has no header line (set wr_vecnames before wrdata)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path} repeats a column name: {' '.join(header)}")

    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, needs at least 2")
    for number, cells in enumerate(rows, start=2):
        if len(cells) != len(header):
            raise MeasureError(f"{path} row {number} has {len(cells)} cells, header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a non-numeric cell: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    wanted = [header[0]] + [name for name in names if name != header[0]]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}; columns are {' '.join(header)}")
    return {name: table[:, header.index(name)].copy() for name in wanted}


def crossings(t, v, level, edge="rise"):
    t, v = _trace(t, v)
    level = _scalar(level, "level")

    # a sample exactly on the level counts as above it, so rises and falls alternate
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_frequency(edges):
    edges = _vector(edges, "edges", minimum=2)
    _increasing(edges, "edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def window_frequencies(t, v, level, starts, length, settle):
    t, v = _trace(t, v)
    starts = _vector(np.atleast_1d(starts), "starts")
    length = _scalar(length, "length")
    settle = _scalar(settle, "settle")
    if settle < 0 or settle >= length:
        raise MeasureError(f"settle {settle:g} leaves no window of length {length:g}")

    rises = crossings(t, v, level, "rise")
    frequencies = []
    for start in starts:
        first, last = start + settle, start + length
        if first < t[0] or last > t[-1]:
            raise MeasureError(f"window {first:g} to {last:g} lies outside the trace {t[0]:g} to {t[-1]:g}")
        inside = rises[(rises >= first) & (rises <= last)]
        if inside.size < 3:
            raise MeasureError(f"window {first:g} to {last:g} holds {inside.size} rising crossings, needs 3")
        frequencies.append(mean_frequency(inside))
    return np.array(frequencies)


def ppm_error(f, f_target):
    scalar = np.ndim(f) == 0 and np.ndim(f_target) == 0
    f = _vector(np.atleast_1d(f), "f")
    f_target = _vector(np.atleast_1d(f_target), "f_target")
    if np.any(f <= 0) or np.any(f_target <= 0):
        raise MeasureError("frequencies must be positive")
    try:
        error = (f - f_target) / f_target * 1e6
    except ValueError:
        raise MeasureError(f"f has {f.size} values but f_target has {f_target.size}") from None
    return float(error[0]) if scalar else error


def band_overlap_pct(f_low, f_high):
    f_low = _vector(f_low, "f_low", minimum=2)
    f_high = _vector(f_high, "f_high", minimum=2)
    if f_low.size != f_high.size:
        raise MeasureError(f"f_low has {f_low.size} bands but f_high has {f_high.size}")
    if np.any(f_low <= 0):
        raise MeasureError("f_low holds a frequency that is not positive")
    wrong = np.flatnonzero(f_high <= f_low)
    if wrong.size:
        raise MeasureError(f"band {wrong[0]} does not rise with control voltage (wrong gain sign)")

    # codes out of order would make a gap read as a wide overlap
    _increasing(f_low, "f_low")
    _increasing(f_high, "f_high")

    overlap = (f_high[:-1] - f_low[1:]) / f_low[1:] * 100
    band = int(np.argmin(overlap))
    return float(overlap[band]), band


def mismatch_pct(i_up, i_dn):
    i_up = _vector(i_up, "i_up")
    i_dn = _vector(i_dn, "i_dn")
    if i_up.size != i_dn.size:
        raise MeasureError(f"i_up has {i_up.size} points but i_dn has {i_dn.size}")
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise MeasureError("currents must be positive magnitudes")
    return float(np.max(np.abs(i_up - i_dn) / ((i_up + i_dn) / 2) * 100))


def supply_power_mw(t, i_branch, vdd, start, stop):
    t, i_branch = _trace(t, i_branch)
    vdd = _scalar(vdd, "vdd")
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:g}")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is empty or outside the trace {t[0]:g} to {t[-1]:g}")

    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    current = np.interp(times, t, i_branch)
    charge = np.sum((current[1:] + current[:-1]) * np.diff(times)) / 2
    power = -vdd * charge / (stop - start) * 1e3

    # a supply that delivers nothing is a wrong vector, not a design that draws no power
    if power <= 0:
        raise MeasureError(f"supply delivers {power:g} mW; the source absorbs power or i_branch is not its current")
    return power
