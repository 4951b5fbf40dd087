import functools
import json
import os
import sys
import time
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.control import (BAND1, BAND1_REGISTER, BAND2_REGISTER, CHANNEL, CTRL, FAIL, LOCKCFG,  # noqa: E402
                           IDLE, LOCKED, POWER, RANGE1, RANGE_REGISTER, SEARCH2, STATES, STATUS, Control)
from model.edge import channel  # noqa: E402
from model.parameters import load  # noqa: E402
from model.plant import PERIOD, Plant  # noqa: E402

TABLES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")
CHANNELS = range(75, 85)
RESULTS = os.environ.get("LOGIC_RESULTS")

ENABLE, START, DRIFT, OVERRIDE = 1, 2, 4, 8
CAL_FAIL, BAND_LIMIT, BUSY, REFUSED, LOST = 0x08, 0x10, 0x20, 0x40, 0x80

# bench_top's outputs word, most significant first
FIELDS = (("en_bias", 1), ("en_ring", 1), ("fast", 1), ("en_cp1", 1), ("en_cp2", 1), ("preset1", 1),
          ("preset2", 1), ("rst_div", 1), ("clr1", 1), ("clr2", 1), ("n1", 4), ("n2", 2), ("range1", 2),
          ("range2", 2), ("band1", 8), ("band2", 8), ("locked", 1), ("rdata", 16))
SLICES = [(name, sum(width for _, width in FIELDS[i + 1:]), (1 << width) - 1) for i, (name, width) in enumerate(FIELDS)]

# cycle limits: a search from reset reaches lock in about 12500 cycles, its slowest path (64 windows in CLOSE1 and
# CLOSE2 and a walk over ring 2's whole bank) in about 55600
SEARCH_LIMIT = 60000
OVERRIDE_LIMIT = 20000
LOCK_WINDOWS = 3

_tables = {}


def tables(corner):
    if corner not in _tables:
        parameters = load(TABLES / f"tables_{corner}.json")
        if parameters.corner != corner:
            raise ValueError(f"tables_{corner}.json holds the parameters of {parameters.corner}")
        _tables[corner] = parameters
    return _tables[corner]


class Bench:
    """The RTL and its transcription side by side, both fed by the plant, which the RTL's outputs drive. Each
    cycle the RTL's outputs after the rising edge are compared with the transcription's."""

    def __init__(self, dut, parameters, scales=(1.0, 1.0)):
        self.dut = dut
        self.p = parameters
        self.plant = Plant(parameters, scales)
        self.control = Control()
        self.writes = []
        self.cycle = 0
        self.mismatches = 0
        self.first_mismatches = []
        self.unknown = 0
        self.states = [IDLE]
        self.in_reset = False
        self.resetting = 0
        self.expected = self.outputs = self.control.outputs(0)
        self.half = Timer(PERIOD / 2 * 1e9, "ns")

    # one reference cycle, from just after a rising edge to just after the next

    def read(self):
        """The RTL's outputs, None where a field holds X or Z; a cycle with any such field counts as unknown."""
        # the GPI's bit string, read directly, costs a fraction of a LogicArray of 53 values each cycle
        text = self.dut.outputs._handle.get_signal_val_binstr()
        if text.strip("01") == "":
            word = int(text, 2)
            return {name: word >> shift & mask for name, shift, mask in SLICES}
        self.unknown += 1
        result = {}
        position = 0
        for name, width in FIELDS:
            bits = text[position:position + width]
            position += width
            result[name] = int(bits, 2) if all(bit in "01" for bit in bits) else None
        return result

    def compare(self, outputs):
        differ = [name for name, _ in FIELDS if outputs[name] != self.expected[name]]
        if differ:
            self.mismatches += 1
            if len(self.first_mismatches) < 3:
                self.first_mismatches.append(
                    f"cycle {self.cycle} in {STATES[self.control.state]}: "
                    + ", ".join(f"{name} RTL {outputs[name]} model {self.expected[name]}" for name in differ))

    async def step(self):
        """One cycle from just after a rising edge: the plant's toggles for the falling edge and its monitor outputs
        and the register access for the next rising edge are driven at once, because the RTL samples each only on
        its own edge. tog2 is sampled on both edges, so its level at the next rising edge is driven just after the
        falling one."""
        toggles = self.plant.falling(self.outputs)
        monitor = self.plant.rising()
        levels = self.plant.levels()
        if self.resetting:
            self.dut.rst_n.value = 0
            self.control.reset()
            self.in_reset = True
        if self.writes and not self.in_reset:
            addr, wdata = self.writes.pop(0)
            we = 1
        else:
            addr, wdata, we = self.cycle % 8, 0, 0
        bits = (*toggles, *monitor)
        word = sum(bit << (25 - i) for i, bit in enumerate(bits)) | we << 19 | addr << 16 | wdata
        self.dut.inputs.value = word
        if self.in_reset:
            self.expected = self.control.outputs(addr)
        else:
            self.control.falling(*toggles)
            self.expected = self.control.rising(*monitor, addr, wdata, we, levels[1])
        await self.half
        self.dut.inputs.value = word & ~(1 << 24) | levels[1] << 24
        await self.half

        self.outputs = self.read()
        self.compare(self.outputs)
        self.cycle += 1
        if self.control.state != self.states[-1]:
            self.states.append(self.control.state)
        if self.resetting:
            self.resetting -= 1
            if not self.resetting:
                self.dut.rst_n.value = 1
                self.in_reset = False

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def until(self, condition, limit):
        """Steps until condition() holds; False if it has not within limit cycles."""
        for _ in range(limit):
            if condition():
                return True
            await self.step()
        return condition()

    # register port and reset

    def write(self, addr, wdata):
        self.writes.append((addr, wdata))

    async def written(self, *writes):
        """Makes the writes on the next rising edges, and returns just after the last."""
        for addr, wdata in writes:
            self.write(addr, wdata)
        await self.until(lambda: not self.writes, len(writes) + 1)

    async def reset(self, cycles=3):
        """Holds rst_n low from just after a rising edge for cycles rising edges, and releases it just after the last
        of them."""
        self.resetting = cycles
        self.writes = []
        await self.run(cycles)

    @property
    def state(self):
        return self.control.state

    def status(self):
        return self.control.read(STATUS)

    # checks

    def frequencies(self, since):
        """Each ring's mean frequency since since = (t, phase1, phase2), taken with loop 1 closed."""
        loop = self.plant.loop
        span = loop.t - since[0]
        return (loop.phase[0] - since[1]) / span, (loop.phase[1] - since[2]) / span

    def mark(self):
        loop = self.plant.loop
        return loop.t, loop.phase[0], loop.phase[1]

    def verdict(self):
        assert self.unknown == 0, f"{self.unknown} unknown outputs"
        assert self.mismatches == 0, (f"{self.mismatches} cycles where the RTL and the transcription differ, first: "
                                      + "; ".join(self.first_mismatches))


def case(function):
    """A cocotb test with its own result line: pass or fail, CPU, cycles, mismatching cycles, unknown outputs, and
    the case's note (what it returns) or its failure."""

    @functools.wraps(function)
    async def test(dut, **options):
        started = time.process_time()
        record = dict(name=function.__name__ + "".join(f"/{key}={value}" for key, value in options.items()),
                      passed=False, cycles=0, mismatches=0, unknown=0, note="")
        benches = []
        try:
            await RisingEdge(dut.clk)
            await Timer(1, "ns")
            note = await function(dut, benches, **options)
            for bench in benches:
                bench.verdict()
            record["passed"] = True
            record["note"] = note or ""
        except Exception as error:
            record["note"] = f"{type(error).__name__}: {error}".splitlines()[0]
            differ = [bench for bench in benches if bench.mismatches]
            if differ and "differ" not in record["note"]:
                record["note"] += (f"; {differ[0].mismatches} cycles where the RTL and the transcription differ, "
                                   f"first: {differ[0].first_mismatches[0]}")
            raise
        finally:
            for bench in benches:
                record["cycles"] += bench.cycle
                record["mismatches"] += bench.mismatches
                record["unknown"] += bench.unknown
            record["cpu_s"] = time.process_time() - started
            if RESULTS:
                with open(RESULTS, "a") as handle:
                    handle.write(json.dumps(record) + "\n")

    return test


def new_bench(dut, benches, parameters, scales=(1.0, 1.0)):
    bench = Bench(dut, parameters, scales)
    benches.append(bench)
    return bench


def target(ring, k):
    return channel(k)[1 + ring]


def preset(bench, ring, k, rng=None):
    """The code of ring's range (the planned one for channel k by default) nearest its target at vmid."""
    plant = bench.plant
    if rng is None:
        rng = int(bench.p.ranges[str(ring)][str(k)])
    code = min(range(256), key=lambda c: abs(plant.ring(ring, rng, c)(plant.vmid) - target(ring, k)))
    return rng, code


async def search(bench, k):
    await bench.written((CHANNEL, k - 75), (CTRL, ENABLE | START))
    return await bench.until(lambda: bench.state in (LOCKED, FAIL), SEARCH_LIMIT)


async def override(bench, k, codes, ranges, lockcfg=None):
    writes = [(RANGE_REGISTER, ranges[0] | ranges[1] << 2), (BAND1_REGISTER, codes[0]),
              (BAND2_REGISTER, codes[1]), (CHANNEL, k - 75)]
    if lockcfg:
        writes.append((LOCKCFG, lockcfg))
    await bench.written(*writes, (CTRL, ENABLE | START | OVERRIDE))
    return await bench.until(lambda: bench.state in (LOCKED, FAIL), OVERRIDE_LIMIT)


async def override_lock(dut, benches, k, lockcfg=None):
    """A bench at tt locked at channel k from the codes nearest each ring's target at vmid in its planned range."""
    bench = new_bench(dut, benches, tables("tt"))
    await bench.reset()
    (range1, band1), (range2, band2) = preset(bench, 1, k), preset(bench, 2, k)
    assert await override(bench, k, (band1, band2), (range1, range2), lockcfg), "no lock from override"
    assert bench.state == LOCKED, "the override lock failed"
    return bench


async def held_lock(bench, k, cycles):
    """Runs cycles in lock; asserts that lock held throughout and that both rings ran on channel k, each mean
    frequency within 0.1 % of its target (a neighbouring channel lies 1.2 % away)."""
    since = bench.mark()
    for _ in range(cycles):
        await bench.step()
        assert bench.outputs["locked"] == 1, f"lock dropped at cycle {bench.cycle}"
    f1, f2 = bench.frequencies(since)
    assert abs(f1 / target(1, k) - 1) < 1e-3, f"ring 1 at {f1 / 1e6:.3f} MHz"
    assert abs(f2 / target(2, k) - 1) < 1e-3, f"ring 2 at {f2 / 1e6:.3f} MHz"
    assert not bench.status() & LOST, "lost set in lock"


def window_cycles(bench):
    return 6 * (bench.control.read(LOCKCFG) & 0x1F)


# reset to lock on every channel

@cocotb.test()
@cocotb.parametrize(corner=CORNERS, k=list(CHANNELS))
@case
async def lock(dut, benches, corner, k):
    bench = new_bench(dut, benches, tables(corner))
    await bench.reset()
    assert await search(bench, k), f"no lock within {SEARCH_LIMIT} cycles"
    outputs = bench.outputs
    assert bench.state == LOCKED, (f"the search failed in {STATES[bench.states[-2]]} with ring 1 at range "
                                   f"{outputs['range1']} code {outputs['band1']} and ring 2 at range "
                                   f"{outputs['range2']} code {outputs['band2']}")
    cycle = bench.cycle
    await held_lock(bench, k, LOCK_WINDOWS * window_cycles(bench))
    outputs = bench.outputs
    return (f"ranges {outputs['range1']} and {outputs['range2']}, bands {outputs['band1']} and {outputs['band2']}, "
            f"locked at cycle {cycle}")


# a channel change in lock

@cocotb.test()
@case
async def channel_change(dut, benches):
    bench = await override_lock(dut, benches, 80)
    await bench.written((CTRL, ENABLE), (CHANNEL, 84 - 75))
    assert bench.state == RANGE1 and bench.outputs["n1"] == 14 and bench.outputs["n2"] == 1
    assert await bench.until(lambda: bench.state in (LOCKED, FAIL), SEARCH_LIMIT) and bench.state == LOCKED
    await held_lock(bench, 84, LOCK_WINDOWS * window_cycles(bench))


# the tracker's band step in lock

def largest_step(bench, ring):
    """The largest step from a code to the next at vmid among the codes of ring's fitted ranges that lock a channel
    inside the tracking window: (ratio, range, code)."""
    plant = bench.plant
    low, high = plant.window
    steps = []
    for key in bench.p.rings:
        if key.split(":")[0] != str(ring):
            continue
        rng = int(key.split(":")[1])
        for code in range(255):
            lower, upper = plant.ring(ring, rng, code), plant.ring(ring, rng, code + 1)
            if any(lower(low) <= target(ring, k) <= upper(high) for k in CHANNELS):
                steps.append((upper(plant.vmid) / lower(plant.vmid), rng, code))
    return max(steps)


def drifted(bench, ring, rng, code, v):
    """The channel whose target ring's code runs at nearest v, and the scale that puts it exactly there."""
    f = bench.plant.ring(ring, rng, code)(v)
    k = min(CHANNELS, key=lambda k: abs(target(ring, k) / f - 1))
    return k, target(ring, k) / f


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, ring=[1, 2])
@case
async def band_step(dut, benches, corner, ring):
    probe = Bench(dut, tables(corner))
    ratio, rng, code = largest_step(probe, ring)

    # lock a third of the step's control swing above the window, so that one step up brings it inside
    high = probe.plant.window[1]
    fit = probe.plant.ring(ring, rng, code)
    swing = fit(high) * (ratio - 1) / ((fit(high + 0.01) - fit(high - 0.01)) / 0.02)
    k, scale = drifted(probe, ring, rng, code, high + swing / 3)
    scales = (scale, 1.0) if ring == 1 else (1.0, scale)
    bench = new_bench(dut, benches, tables(corner), scales)
    await bench.reset()
    codes, ranges = [0, 0], [0, 0]
    ranges[ring - 1], codes[ring - 1] = rng, code
    ranges[2 - ring], codes[2 - ring] = preset(bench, 3 - ring, k)
    assert await override(bench, k, codes, ranges) and bench.state == LOCKED
    assert bench.plant.control_voltage(ring) > high

    await bench.written((CTRL, ENABLE | DRIFT))
    name = f"band{ring}"
    assert await bench.until(lambda: bench.outputs[name] != code, 512), "the tracker made no step"
    assert bench.outputs[name] == code + 1
    errors = len(bench.plant.loop.record.errors2)
    await held_lock(bench, k, 8 * window_cycles(bench))
    assert bench.outputs[name] == code + 1
    peak = max(abs(error) for _, error in bench.plant.loop.record.errors2[errors:])
    return (f"ring {ring} code {code} to {code + 1} (+{(ratio - 1) * 100:.3f} %) at channel {k}, ring scaled "
            f"{scale:.4f}, PFD2 peak {peak * 1e9:.2f} ns ({peak * 32e6 / 3 * 100:.1f} % of its period)")


# a ring at its end band

@cocotb.test()
@case
async def band_limit(dut, benches):
    probe = Bench(dut, tables("tt"))
    ring = 2
    rng = max(int(key.split(":")[1]) for key in probe.p.rings if key.startswith(f"{ring}:"))
    k, scale = drifted(probe, ring, rng, 255, probe.plant.window[1] + 0.05)
    bench = new_bench(dut, benches, tables("tt"), (1.0, scale))
    await bench.reset()
    range1, band1 = preset(bench, 1, k)
    assert await override(bench, k, (band1, 255), (range1, rng)) and bench.state == LOCKED
    await bench.written((CTRL, ENABLE | DRIFT))
    assert await bench.until(lambda: bench.status() & BAND_LIMIT, 1024), "band_limit not set"
    assert bench.outputs["band2"] == 255
    await held_lock(bench, k, 2 * window_cycles(bench))


# a change of range during the search

@cocotb.test()
@case
async def range_kept(dut, benches):
    """A channel whose ring 1 runs outside the reset range: the search moves the range and the bank follows it."""
    corner, k = next(((corner, k) for corner in CORNERS for k in CHANNELS
                      if int(tables(corner).ranges["1"][str(k)]) != 2), (None, None))
    assert corner is not None, "no channel of any corner plans ring 1 outside range 2"
    bench = new_bench(dut, benches, tables(corner))
    await bench.reset()
    await bench.written((CHANNEL, k - 75), (CTRL, ENABLE | START))
    assert await bench.until(lambda: bench.state not in (RANGE1, BAND1) and bench.cycle > 500, SEARCH_LIMIT)
    outputs = bench.outputs
    assert outputs["range1"] == int(bench.p.ranges["1"][str(k)]) != 2
    # the plant takes this edge's codes only at the next falling edge, and until then holds the prediction's
    f1 = bench.plant.ring(1, outputs["range1"], outputs["band1"])(bench.plant.vmid)
    assert abs(f1 / target(1, k) - 1) < 0.01, f"ring 1 left at {f1 / 1e6:.3f} MHz"


@cocotb.test()
@case
async def channel_in_search(dut, benches):
    """A CHANNEL write in BAND1 starts the search again from RANGE1 with the new channel."""
    bench = new_bench(dut, benches, tables("tt"))
    await bench.reset()
    await bench.written((CHANNEL, 0), (CTRL, ENABLE | START))
    assert await bench.until(lambda: bench.state == BAND1, SEARCH_LIMIT)
    await bench.run(1000)
    await bench.written((CHANNEL, 84 - 75))
    assert bench.state == RANGE1 and bench.outputs["band1"] == 0 and bench.outputs["range1"] == 0
    assert await bench.until(lambda: bench.state in (LOCKED, FAIL), SEARCH_LIMIT) and bench.state == LOCKED
    await held_lock(bench, 84, LOCK_WINDOWS * window_cycles(bench))


@cocotb.test()
@case
async def channel_in_power(dut, benches):
    """A CHANNEL write in POWER changes N1 and N2 only: the wait goes on, and RANGE1 counts with the new channel."""
    bench = new_bench(dut, benches, tables("tt"))
    await bench.reset()
    await bench.written((CTRL, ENABLE | START))
    start = bench.cycle
    await bench.run(100)
    await bench.written((CHANNEL, 84 - 75))
    assert bench.state == POWER and bench.outputs["n1"] == 14 and bench.outputs["n2"] == 1
    assert await bench.until(lambda: bench.state != POWER, 448)
    assert bench.state == RANGE1 and bench.cycle - start == 448, f"RANGE1 {bench.cycle - start} cycles after start"
    assert await bench.until(lambda: bench.state in (LOCKED, FAIL), SEARCH_LIMIT) and bench.state == LOCKED
    await held_lock(bench, 84, LOCK_WINDOWS * window_cycles(bench))


# ring 2's walk against ring 1 as mismatch sets them apart

def walked(bench, codes):
    """A condition for until() that also keeps each code and range ring 2's walk counts."""
    def condition():
        if bench.state == SEARCH2 and bench.control.timer == 0:
            codes.append((bench.outputs["range2"], bench.outputs["band2"]))
        return bench.state in (LOCKED, FAIL)
    return condition


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, scale=[0.93, 1.07])
@case
async def ring2_apart(dut, benches, corner, scale):
    """Ring 2 7 % slower and faster than ring 1 at channels 77, 80 and 83 (N2 = 2, where ring 2 lies closest below
    ring 1). Each search locks both rings on target."""
    notes = []
    for k in (77, 80, 83):
        bench = new_bench(dut, benches, tables(corner), (1.0, scale))
        await bench.reset()
        await bench.written((CHANNEL, k - 75), (CTRL, ENABLE | START))
        codes = []
        assert await bench.until(walked(bench, codes), SEARCH_LIMIT) and bench.state == LOCKED, (
            f"channel {k}: no lock after codes {codes}")
        await held_lock(bench, k, LOCK_WINDOWS * window_cycles(bench))
        notes.append(f"{k}: {len(codes)} codes, range {codes[-1][0]} code {codes[-1][1]}")
    return f"ring 2 scaled {scale}; " + ", ".join(notes)


@cocotb.test()
@case
async def walk_down(dut, benches):
    """Ring 2 17 % faster than ring 1 at channel 80, so that it runs above its target at the walk's first code: the
    walk steps down by 8 until divn2 counts above T2, then up by one, and locks."""
    k = 80
    bench = new_bench(dut, benches, tables("tt"), (1.0, 1.17))
    await bench.reset()
    await bench.written((CHANNEL, k - 75), (CTRL, ENABLE | START))
    codes = []
    assert await bench.until(walked(bench, codes), SEARCH_LIMIT) and bench.state == LOCKED, f"codes {codes}"
    bands = [code for _, code in codes]
    p2 = bench.control.predicted2
    steps = 0
    while steps + 1 < len(bands) and bands[steps + 1] == max(p2 - 8 * (steps + 1), 0):
        steps += 1
    assert bands[0] == p2 and steps >= 1, f"codes {bands} from p2 = {p2}"
    fine = bands[steps + 1:]
    assert fine and fine == list(range(bands[steps] + 1, bands[steps] + 1 + len(fine))), f"codes {bands}"
    await held_lock(bench, k, LOCK_WINDOWS * window_cycles(bench))
    return f"p2 {p2}, codes {bands}"


def range_edge(plant, k, top):
    """A scale of ring 2 that puts channel k's target 2 % beyond the top (or below the bottom) of the bank of the
    range that ring 1's counts pick for ring 2, so that ring 2's walk runs off that end of its bank."""
    rng = int(plant.p.ranges["2"][str(k)])
    end = plant.ring(2, rng, 255 if top else 0)(plant.vmid)
    return target(2, k) / end / (1.02 if top else 0.98), rng


@cocotb.test()
@cocotb.parametrize(top=[True, False])
@case
async def range_moved(dut, benches, top):
    """Ring 2's target 2 % past an end of its predicted range's bank at channel 80: the walk runs off that end, moves
    ring 2 to the next range from code 0 and locks there."""
    k = 80
    probe = Bench(dut, tables("tt"))
    scale, rng = range_edge(probe.plant, k, top)
    bench = new_bench(dut, benches, tables("tt"), (1.0, scale))
    await bench.reset()
    await bench.written((CHANNEL, k - 75), (CTRL, ENABLE | START))
    codes = []
    assert await bench.until(walked(bench, codes), SEARCH_LIMIT) and bench.state == LOCKED, f"codes {codes}"
    ranges = [r for r, _ in codes]
    moved = rng + (1 if top else -1)
    assert ranges[0] == rng and ranges[-1] == moved and (moved, 0) in codes, f"codes {codes}"
    await held_lock(bench, k, LOCK_WINDOWS * window_cycles(bench))
    return f"ring 2 scaled {scale:.4f}, range {rng} to {moved} after {len(codes)} codes"


# the smallest and largest lock windows on every N2

@cocotb.test()
@cocotb.parametrize(k=[80, 78, 76], window=[1, 31])
@case
async def lock_window(dut, benches, k, window):
    bench = await override_lock(dut, benches, k, window | 3 << 5)
    await held_lock(bench, k, max(LOCK_WINDOWS * window_cycles(bench), 300))


# a slip

@cocotb.test()
@case
async def slip(dut, benches):
    """Ring 1's control node held at 0.4 V for 4 us in lock slips both loops by whole cycles."""
    bench = await override_lock(dut, benches, 80)
    await bench.run(2 * window_cycles(bench))
    assert bench.outputs["locked"] == 1 and not bench.status() & LOST
    bench.plant.disturb(1, 0.4, 128)
    start = bench.cycle
    phase = bench.plant.loop.phase[0]
    assert await bench.until(lambda: bench.status() & LOST, 16 * window_cycles(bench)), "no loss of lock reported"
    assert bench.outputs["locked"] == 0
    lost = bench.cycle - start
    slipped = (bench.plant.loop.phase[0] - phase - lost * PERIOD * target(1, 80)) / 28
    assert await bench.until(lambda: bench.outputs["locked"] == 1, 64 * window_cycles(bench)), "no lock again"
    return (f"lost reported {lost} cycles after the upset, with divn1 {-slipped:.1f} cycles behind, locked again "
            f"{bench.cycle - start} cycles after it")


# searches that cannot succeed

def unreachable(plant, ring, k):
    """A scale of ring's frequency that leaves channel k out of its reach: each ring 5 % slower at the top of its
    fastest range than its target."""
    return 0.95 * target(ring, k) / max(plant.ring(ring, rng, 255)(plant.vmid) for rng in range(4))


@cocotb.test()
@cocotb.parametrize(ring=[1, 2])
@case
async def cal_fail(dut, benches, ring):
    """A ring that cannot reach channel 84: no range of ring 1 holds its target, or ring 2's walk ends at the top of
    its fastest range below its target. The search fails, parks the rings and waits for a start."""
    scale = unreachable(Plant(tables("tt")), ring, 84)
    bench = new_bench(dut, benches, tables("tt"), (scale, 1.0) if ring == 1 else (1.0, scale))
    await bench.reset()
    await bench.written((CHANNEL, 84 - 75), (CTRL, ENABLE | START))
    assert await bench.until(lambda: bench.state in (LOCKED, FAIL), SEARCH_LIMIT) and bench.state == FAIL
    failed_in = STATES[bench.states[-2]]
    assert failed_in == ("RANGE1" if ring == 1 else "SEARCH2")
    assert bench.status() & (CAL_FAIL | BUSY) == CAL_FAIL, "cal_fail not set or busy"
    await bench.run(200)
    parked = dict(en_ring=0, preset1=1, preset2=1, clr1=1, clr2=1, rst_div=1, locked=0)
    assert {name: bench.outputs[name] for name in parked} == parked
    assert bench.state == FAIL
    await bench.written((CTRL, ENABLE | START))
    await bench.run(2)
    assert bench.outputs["en_ring"] == 1 and not bench.status() & CAL_FAIL
    return f"ring {ring} scaled {scale:.4f}, failed in {failed_in}"


# refused writes

@cocotb.test()
@case
async def refused(dut, benches):
    bench = new_bench(dut, benches, tables("tt"))
    await bench.reset()
    await bench.written((CHANNEL, 3))
    for value in (10, 84, 255):
        await bench.written((CHANNEL, value))
        assert bench.control.read(CHANNEL) == 3 and bench.status() & REFUSED, f"CHANNEL {value} not refused"
        await bench.written((STATUS, 0))
        assert not bench.status() & REFUSED
    for value in (0, 3 << 5, 16):
        await bench.written((LOCKCFG, value))
        assert bench.control.read(LOCKCFG) == 16 | 3 << 5 and bench.status() & REFUSED
        await bench.written((STATUS, 0))

    # a refused write leaves a search running
    await bench.written((CTRL, ENABLE | START))
    await bench.run(600)
    assert bench.state == RANGE1
    band = bench.outputs["band1"]
    await bench.written((CHANNEL, 255))
    await bench.run(2)
    assert bench.state == RANGE1 and bench.outputs["band1"] == band and bench.outputs["n1"] == 12


# reset in the middle of a search

@cocotb.test()
@case
async def reset_in_search(dut, benches):
    bench = new_bench(dut, benches, tables("tt"))
    await bench.reset()
    await bench.written((CHANNEL, 80 - 75), (CTRL, ENABLE | START))
    assert await bench.until(lambda: bench.state == BAND1, SEARCH_LIMIT)
    await bench.run(500)
    await bench.reset()
    await bench.run(1)
    idle = dict(en_bias=0, en_ring=0, rst_div=1, band1=128, band2=128, range1=2, range2=2, n1=12, n2=0, locked=0)
    assert {name: bench.outputs[name] for name in idle} == idle
    await bench.written((CTRL, ENABLE | START))
    assert await bench.until(lambda: bench.state in (LOCKED, FAIL), SEARCH_LIMIT) and bench.state == LOCKED
    await held_lock(bench, 80, LOCK_WINDOWS * window_cycles(bench))
