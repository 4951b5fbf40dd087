import json
import math
from dataclasses import asdict, dataclass, field, fields

import numpy as np

CURVE_DEGREE = 3


class ModelError(ValueError):
    pass


def _numbers(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is not a list of finite numbers")
    if length is not None and array.size != length:
        raise ModelError(f"{name} has {array.size} values, not {length}")
    return array


def _number(name, value, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not a finite number")
    if least is not None and value < least:
        raise ModelError(f"{name} = {value!r} is below {least}")
    return float(value)


def _rising(name, values):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{name} does not rise")


@dataclass
class RingFit:
    """A ring's frequency against band code, control voltage and temperature. The bank adds capacitance as the code
    falls, so the period is taken as straight between codes 255 and 0 in each code's share, measured at the corner's
    temperature; the two end codes are measured against control voltage at each temperature and fitted with a cubic.
    scale is this ring's frequency over the measured ring's, for a ring with other loads."""
    temps: list
    volts: list
    slow: list
    fast: list
    codes: list
    share: list
    scale: float = 1.0

    def __post_init__(self):
        temps = _numbers("ring temps", self.temps)
        volts = _numbers("ring volts", self.volts)
        _rising("ring temps", temps)
        _rising("ring volts", volts)
        if volts.size <= CURVE_DEGREE:
            raise ModelError(f"{volts.size} control voltages, a cubic needs {CURVE_DEGREE + 1}")
        for name in ("slow", "fast"):
            rows = getattr(self, name)
            if not isinstance(rows, list) or len(rows) != temps.size:
                raise ModelError(f"ring {name} needs one row a temperature")
            for row in rows:
                if np.any(_numbers(f"ring {name}", row, volts.size) <= 0):
                    raise ModelError(f"ring {name} holds a frequency at or below zero")
        codes = _numbers("ring codes", self.codes)
        share = _numbers("ring share", self.share, codes.size)
        _rising("ring codes", codes)
        if codes[0] != 0 or codes[-1] != 255:
            raise ModelError("ring codes must run from 0 to 255")
        if np.any(np.diff(share) > 0):
            raise ModelError("a ring's period share rises with the code")
        _number("ring scale", self.scale, 0.5)
        self._fits = {name: [np.polyfit(volts, np.asarray(row, dtype=float), CURVE_DEGREE) for row in getattr(self, name)]
                      for name in ("slow", "fast")}

    def _ends(self, v, temp, derivative=False):
        temps = np.asarray(self.temps, dtype=float)
        if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
            raise ModelError(f"temperature {temp} lies outside the measured {temps[0]} to {temps[-1]}")
        result = []
        for name in ("slow", "fast"):
            values = [np.polyval(np.polyder(fit) if derivative else fit, v) for fit in self._fits[name]]
            if len(values) == 1:
                result.append(values[0])
            else:
                k, w = temperature_weight(temps, temp)
                result.append(values[k] * (1 - w) + values[k + 1] * w)
        return result

    def code_share(self, code):
        if not 0 <= code <= 255:
            raise ModelError(f"band code {code} lies outside 0 to 255")
        return float(np.interp(code, self.codes, self.share))

    def frequency(self, code, v, temp):
        slow, fast = self._ends(v, temp)
        share = self.code_share(code)
        return self.scale / (share / slow + (1 - share) / fast)

    def gain(self, code, v, temp):
        """d frequency / d vctrl in Hz/V."""
        slow, fast = self._ends(v, temp)
        dslow, dfast = self._ends(v, temp, derivative=True)
        share = self.code_share(code)
        period = share / slow + (1 - share) / fast
        return self.scale * (share * dslow / slow ** 2 + (1 - share) * dfast / fast ** 2) / period ** 2

    def nearest_code(self, target, v, temp):
        codes = np.arange(256)
        frequencies = np.array([self.frequency(code, v, temp) for code in codes])
        return int(codes[np.argmin(np.abs(frequencies - target))])

    def lock_voltage(self, code, target, temp):
        """The control voltage at which the code runs at target, within the measured range, or None."""
        return rising_root(lambda v: self.frequency(code, v, temp), target, float(self.volts[0]), float(self.volts[-1]))


def temperature_weight(temps, temp):
    """The measured temperature at or below temp (the last but one at the top) and temp's share of the way to the
    next, for straight interpolation between two of at least two temperatures."""
    k = max(min(int(np.searchsorted(temps, temp, side="right")) - 1, len(temps) - 2), 0)
    return k, (temp - temps[k]) / (temps[k + 1] - temps[k])


def rising_root(function, target, low, high, steps=60):
    """Where a rising function reaches target between low and high, by bisection, or None if it does not."""
    if not function(low) <= target <= function(high):
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass
class PumpFit:
    """A pump's currents against its output voltage: up sourced with UP held, down sunk with DN held, idle into the
    output with both off (positive raises it). charge is the net charge into the output of one UP and DN pulse pair,
    each as long as the detector's overlap, beyond what the held currents give in that time."""
    volts: list
    up: list
    down: list
    idle: list
    charge: float = 0.0

    def __post_init__(self):
        volts = _numbers("pump volts", self.volts)
        _rising("pump volts", volts)
        for name in ("up", "down"):
            if np.any(_numbers(f"pump {name}", getattr(self, name), volts.size) <= 0):
                raise ModelError(f"pump {name} holds a current at or below zero")
        _numbers("pump idle", self.idle, volts.size)
        _number("pump charge", self.charge)

    def currents(self, v, vdd=None):
        """Up, down and idle current at v. Past the measured range the up current falls straight to zero at vdd and
        the down current to zero at ground, as the source and sink leave saturation."""
        up, down = float(np.interp(v, self.volts, self.up)), float(np.interp(v, self.volts, self.down))
        if vdd is not None and v > self.volts[-1]:
            up *= max(0.0, (vdd - v) / (vdd - self.volts[-1]))
        if v < self.volts[0]:
            down *= max(0.0, v / self.volts[0])
        return up, down, float(np.interp(v, self.volts, self.idle))

    def mismatch_pct(self):
        up, down = np.asarray(self.up), np.asarray(self.down)
        return float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)


@dataclass
class FilterFit:
    """Loop filter: R in series with CA, CB across both, and the control node's own capacitance, which adds to CB."""
    r: float
    ca: float
    cb: float
    node: float = 0.0

    def __post_init__(self):
        for name in ("r", "ca", "cb"):
            _number(f"filter {name}", getattr(self, name), 1e-30)
        _number("filter node", self.node, 0.0)

    @property
    def shunt(self):
        return self.cb + self.node


@dataclass
class Timing:
    """Delays and the detectors' overlap. overlap: how long UP and DN are both high when the two edges coincide.
    mixer_delay: from the last of the two retiming ring-2 rises to the mixer's output rise.
    mixer_offset: how long after the ring-2 rise a ring-1 rise is still read high. mixer_tau: regeneration time
    constant of the first retiming flop. div1_delay, div2_delay: from the clock rise that completes a count to the
    divider's output rise. ref_delay: from the crystal's mid-supply crossing to ref2 and ref3, which the squarer can
    trip before it."""
    overlap: float
    mixer_delay: float
    mixer_offset: float = 0.0
    mixer_tau: float = 0.0
    div1_delay: float = 0.0
    div2_delay: float = 0.0
    ref_delay: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            _number(f"timing {item.name}", getattr(self, item.name),
                    None if item.name in ("mixer_offset", "ref_delay") else 0.0)


@dataclass
class Parameters:
    corner: str
    vdd: float
    temp: float
    rings: dict
    pumps: dict
    filters: dict
    timing: Timing
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        _number("vdd", self.vdd, 0.5)
        _number("temp", self.temp, -273.0)
        for name, kind, keys in (("rings", RingFit, ("1", "2")), ("filters", FilterFit, ("1", "2")),
                                 ("pumps", PumpFit, ("1", "2:2", "2:3", "2:4"))):
            table = getattr(self, name)
            if not isinstance(table, dict) or sorted(table) != sorted(keys):
                raise ModelError(f"{name} must hold exactly {', '.join(keys)}")
            for key, value in table.items():
                if isinstance(value, dict):
                    table[key] = _build(kind, value, f"{name} {key}")
                elif not isinstance(value, kind):
                    raise ModelError(f"{name} {key} is not a {kind.__name__}")
        if isinstance(self.timing, dict):
            self.timing = _build(Timing, self.timing, "timing")
        elif not isinstance(self.timing, Timing):
            raise ModelError("timing is not a table")

    def ring(self, loop):
        return self.rings[str(loop)]

    def filter(self, loop):
        return self.filters[str(loop)]

    def pump(self, loop, n2):
        return self.pumps["1" if loop == 1 else f"2:{n2}"]

    def to_json(self):
        return json.dumps(asdict(self), indent=1)


def _build(kind, values, name):
    names = {item.name for item in fields(kind)}
    unknown = set(values) - names
    if unknown:
        raise ModelError(f"{name} has unknown keys: {', '.join(sorted(unknown))}")
    try:
        return kind(**values)
    except TypeError as error:
        raise ModelError(f"{name}: {error}") from None


def load(path):
    try:
        values = json.loads(open(path).read())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path} is missing or not JSON: {error}") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path} does not hold a parameter table")
    return _build(Parameters, values, str(path))
