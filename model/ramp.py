import time

from model.control import CHANNEL, CTRL, DWELL, FAIL, LOCKED, TOP, Control
from model.edge import REFERENCE_HZ, channel
from model.parameters import ModelError
from model.plant import PERIOD, Plant

CHANNELS = (75, 84)
COLD, HOT = -40.0, 125.0
# each way
RAMP_TIME = 10e-3
# the plant's temperature is held over each step at the profile's value in the step's middle
TEMP_CYCLES = 32
# CTRL bits
ENABLE, START, DRIFT = 1, 2, 4
# the search from reset takes about 12000 cycles
START_LIMIT = 40000
# a detector's errors this long after a band step count as the step's
STEP_SPAN = 5e-6
# a monitor output held this much past the tracker's dwell without a band step fails the run: two flops before the
# tracker and its own count
TRACK_SLACK = 8
# codes measured beyond the lock codes at either end of the temperature range
CODE_MARGIN = 3


def searched_ranges(p, k):
    """Each ring's coarse range for channel k as the control logic's search sets it at COLD from reset, {ring: range}.
    Ring 2's range comes from ring 1's counts, so it can differ from a plan made on ring 2's own bank."""
    run = Ramp(p, k)
    run.start(check=False)
    return {ring: run.outputs[f"range{ring}"] for ring in (1, 2)}


def crossed_codes(p, vmid, temps, ranges, margin=CODE_MARGIN):
    """The codes each ring crosses in a ramp of the channels of ranges ({channel: {ring: range}}, the ranges the
    search sets at the start): every code from margin below the lowest of its lock codes at vmid over temps to
    margin above the highest, as {(ring, range): [(first, last), ...]}, the runs of one range merged where they
    meet."""
    temps = sorted(temps)
    spans = {}
    for k, chosen in ranges.items():
        n1, n2, f1, f2 = channel(k)
        for ring, target in ((1, f1), (2, f2)):
            rng = chosen[ring]
            if f"{ring}:{rng}" not in p.rings:
                raise ModelError(f"channel {k}: ring {ring}'s range {rng} has no fit of its own to measure codes in")
            fit = p.rings[f"{ring}:{rng}"]
            codes = [fit.nearest_code(target, vmid, temp) for temp in temps]
            spans.setdefault((ring, rng), []).append((max(min(codes) - margin, 0), min(max(codes) + margin, 255)))
    merged = {}
    for key, runs in spans.items():
        runs.sort()
        joined = [runs[0]]
        for first, last in runs[1:]:
            if first <= joined[-1][1] + 1:
                joined[-1] = (joined[-1][0], max(joined[-1][1], last))
            else:
                joined.append((first, last))
        merged[key] = joined
    return merged


def largest_step(table):
    """The largest rise from a code to the next over every pair of consecutive codes in a code table and every
    temperature, as (pct, upper code, temperature). Fails when the table holds no two consecutive codes."""
    steps = [step + (temp,) for index, temp in enumerate(table.temps) for step in table.steps(index)]
    if not steps:
        raise ModelError("the code table holds no two consecutive codes")
    return max(steps)


def table_departure_pct(fit):
    """The largest departure of a ring's code table from its smooth fit, at the table's control voltage, over every
    code and temperature of the table, in %."""
    table = fit.table
    if table is None:
        raise ModelError("the ring fit holds no code table")
    return max(abs(fit.code_scale(code, temp) - 1) * 100 for code in table.codes for temp in table.temps)


def temperature(t, cold=COLD, hot=HOT, ramp=RAMP_TIME):
    """The die's temperature t after the ramp starts: straight from cold to hot over ramp, back over the next ramp,
    and cold before and after."""
    if t <= 0 or t >= 2 * ramp:
        return cold
    rise = t if t < ramp else 2 * ramp - t
    return cold + (hot - cold) * rise / ramp


def losses(bits):
    """Losses of lock in a sequence of (lock1, lock2) bits, one pair a cycle: every fall of either bit."""
    count = 0
    for before, after in zip(bits, bits[1:]):
        count += sum(1 for old, new in zip(before, after) if old and not new)
    return count


class Ramp:
    """Channel k from reset at COLD with drift tracking on, through the ramp once both loops have locked, the plant
    driven by the transcribed control logic a reference cycle at a time."""

    def __init__(self, p, k):
        self.p = p
        self.k = k
        self.plant = Plant(p)
        self.plant.set_temperature(COLD)
        self.control = Control()
        self.outputs = self.control.outputs(0)
        self.bits = None
        self.lost = 0
        self.steps = {1: [0, 0], 2: [0, 0]}
        self.step_errors = [0.0, 0.0]
        self.last_step = -1.0
        self.outside = [0, 0]
        self.lock_time = None

    def cycle(self, write=(0, 0, 0)):
        toggles = self.plant.falling(self.outputs)
        self.control.falling(*toggles)
        monitor = self.plant.rising()
        self.outputs = self.control.rising(*monitor, *write, self.plant.levels()[1])
        return monitor

    def start(self, limit=START_LIMIT, check=True):
        """Selects the channel and starts the search with drift tracking on; returns the time both loops locked. With
        check, each ring must then run a code of its range's code table."""
        self.cycle((CHANNEL, self.k - 75, 1))
        self.cycle((CTRL, ENABLE | START | DRIFT, 1))
        for _ in range(limit):
            if self.control.state in (LOCKED, FAIL):
                break
            self.cycle()
        if self.control.state != LOCKED:
            raise ModelError(f"channel {self.k} did not lock at {COLD:g} C within {limit} cycles from reset")
        self.lock_time = self.plant.t
        if check:
            for ring in (1, 2):
                self._check_code(ring)
        return self.lock_time

    def _check_code(self, ring):
        rng = self.outputs[f"range{ring}"]
        fit = self.plant.ring_fit(ring, rng)
        code = self.outputs[f"band{ring}"]
        if fit.table is None or code not in fit.table:
            raise ModelError(f"channel {self.k}: ring {ring} runs code {code} of range {rng}, which no code table "
                             "holds")

    def run(self, ramp=RAMP_TIME, temp_cycles=TEMP_CYCLES, cycles=None):
        """The ramp there and back from lock, or its first cycles; returns the losses of lock."""
        begin = self.plant.t
        cycles = round(2 * ramp / PERIOD) if cycles is None else cycles
        self.bits = (int(self.control.detectors[0].lock), int(self.control.detectors[1].lock))
        for index in range(cycles):
            if index % temp_cycles == 0:
                self.plant.set_temperature(temperature(self.plant.t - begin + temp_cycles * PERIOD / 2, ramp=ramp))
            bands = self.outputs["band1"], self.outputs["band2"]
            monitor = self.cycle()
            if self.control.state != LOCKED:
                raise ModelError(f"channel {self.k} left LOCKED at {self.plant.t * 1e6:.3f} us")
            bits = (int(self.control.detectors[0].lock), int(self.control.detectors[1].lock))
            self.lost += losses([self.bits, bits])
            self.bits = bits
            for ring in (1, 2):
                self._track(ring, bands[ring - 1], monitor[2 * ring - 2:2 * ring])
            self._errors()
        self.plant.set_temperature(COLD)
        return self.lost

    def _track(self, ring, before, monitor):
        band = self.outputs[f"band{ring}"]
        if band != before:
            self.steps[ring][0 if band > before else 1] += 1
            self.last_step = self.plant.t
            self.outside[ring - 1] = 0
            self._check_code(ring)
            return
        hi, lo = monitor
        if not (hi or lo):
            self.outside[ring - 1] = 0
            return
        self.outside[ring - 1] += 1
        at_end = (hi and band == TOP) or (lo and band == 0)
        if self.outside[ring - 1] > DWELL + TRACK_SLACK and not at_end:
            raise ModelError(f"channel {self.k}: ring {ring}'s control voltage stayed {'above' if hi else 'below'} "
                             f"the window for {self.outside[ring - 1]} cycles and its band did not move")

    def _errors(self):
        record = self.plant.loop.record
        for loop, errors in ((0, record.errors1), (1, record.errors2)):
            period = (2 if loop == 0 else 3) / REFERENCE_HZ
            for t, error in errors:
                if 0 <= t - self.last_step <= STEP_SPAN:
                    self.step_errors[loop] = max(self.step_errors[loop], abs(error) / period)
            errors.clear()
        record.phases.clear()


def ramp_figures(p, k, ramp=RAMP_TIME):
    """Channel k's ramp: its losses, each ring's band steps up and down, the largest PFD1 and PFD2 errors within
    STEP_SPAN of a band step in periods, the time to lock from reset, band_limit, and the CPU seconds."""
    started = time.process_time()
    run = Ramp(p, k)
    locked = run.start()
    lost = run.run(ramp)
    return dict(losses=lost, ring1_up=run.steps[1][0], ring1_down=run.steps[1][1], ring2_up=run.steps[2][0],
                ring2_down=run.steps[2][1], pfd1_step_periods=run.step_errors[0], pfd2_step_periods=run.step_errors[1],
                lock_us=locked * 1e6, band_limit=int(run.control.band_limit), cpu_s=time.process_time() - started)
