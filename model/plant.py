import math
from dataclasses import replace

from model.edge import REFERENCE_HZ, RETIMING_RISES, Loop, Ring, Start
from model.loops import scaled_window
from model.parameters import ModelError, RingFit

PERIOD = 1 / REFERENCE_HZ
VMID = 0.85


class PlantError(ModelError):
    pass


def divider_channel(n1, n2):
    """The channel k that the divider ports n1 (N1 - 16) and n2 (N2 - 2) select."""
    return 3 * (n1 + 16) - 2 * (n2 + 2)


def scaled_fit(fit, ends, v, temp, scale=1.0):
    """fit with its slow and fast rows scaled so that codes 0 and 255 run at ends (f0, f255) at v and temp. Code 0
    runs on the slow row alone and code 255 on the fast one, as the bank's period share is 1 and 0 there."""
    if fit.code_share(0) != 1 or fit.code_share(255) != 0:
        raise PlantError("a ring fit's period share is not 1 at code 0 and 0 at code 255")
    slow = ends[0] / fit.frequency(0, v, temp)
    fast = ends[1] / fit.frequency(255, v, temp)
    return RingFit(temps=list(fit.temps), volts=list(fit.volts), codes=list(fit.codes), share=list(fit.share),
                   slow=[[value * slow for value in row] for row in fit.slow],
                   fast=[[value * fast for value in row] for row in fit.fast], scale=fit.scale * scale, lag=fit.lag)


class CoreLoop(Loop):
    """The edge model's loops, with each divider's output edges kept for the toggles."""

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.outputs = {"div1_out": [], "div2_out": []}

    def _event(self, name):
        if name in self.outputs:
            self.outputs[name].append(self.t)
        super()._event(name)


class Plant:
    """The analog core as the control logic sees it, one reference cycle at a time. The logic's outputs of a cycle
    hold from its rising edge, falling() returns tog1 and tog2 at the falling edge and rising() the four monitor
    outputs at the next rising edge.

    Both rings run at vmid while loop 1 is open, so their phases and every divider edge follow in closed form, and
    the mixer runs at |f1 - round(f1 / f2) f2|. Once loop 1 closes, the edge model (model.edge.Loop) runs from the
    rings' phases, with loop 2 held open until it closes too. While loop 2 is open its mixer is taken in the same
    closed form from both rings' phase advance over each half cycle.

    A ring's frequency in a coarse range comes from its fit where the parameters hold one. Other ranges take the fit
    of the nearest fitted range scaled to that range's end frequencies at vmid (Parameters.range_ends). This is an
    approximation, used only for the search's probes of ranges no channel runs in.

    The rings run at their fits from the edge they are enabled, as they do once the bias filters' bypass (fast) has
    settled them. A loop is closed while its pump is enabled, its preset and its detector's clear are low and the
    dividers run. scales multiplies each ring's frequency, as a drift of temperature or supply would move it; a ring's
    scale may also be a sequence of one scale a coarse range, as mismatch between the rings' range pieces gives them."""

    def __init__(self, parameters, scales=(1.0, 1.0)):
        self.p = parameters
        self.temp = parameters.temp
        self.vmid = VMID * parameters.vdd / 1.8
        self.window = scaled_window(parameters.vdd)
        self.scales = tuple(scales)
        self.fits = {}
        self.rings = {}
        self.t = 0.0
        self.controls = None
        self.phase = [0.0, 0.0]
        self.beat = 0.0
        self.count2 = 0
        self.toggles = [0, 0]
        self.pending = [[], []]
        self.reference = None
        self.loop = None
        self.held = None

    # rings

    def ring_fit(self, ring, rng):
        key = (ring, rng)
        if key not in self.fits:
            self.fits[key] = self._fit(ring, rng)
        return self.fits[key]

    def _fit(self, ring, rng):
        p = self.p
        scale = self.scales[ring - 1]
        if not isinstance(scale, (int, float)):
            if len(scale) <= rng:
                raise PlantError(f"ring {ring}'s scales hold no range {rng}")
            scale = scale[rng]
        if p.ranges is None:
            raise PlantError("the parameters hold no coarse ranges")
        fitted = {int(key.split(":")[1]): fit for key, fit in p.rings.items() if key.split(":")[0] == str(ring)}
        if rng in fitted:
            fit = fitted[rng]
            if scale == 1.0:
                return fit
            return replace(fit, scale=fit.scale * scale)
        if p.range_ends is None:
            raise PlantError(f"ring {ring}'s range {rng} has neither a fit nor stored ends")
        key = f"{float(self.temp):g}"
        if key not in p.range_ends:
            raise PlantError(f"the parameters hold no range ends at {key} C")
        spans = p.range_ends[key][str(ring)]
        if rng >= len(spans):
            raise PlantError(f"ring {ring}'s range {rng} has no stored ends")
        nearest = min(fitted, key=lambda other: (abs(other - rng), other))
        return scaled_fit(fitted[nearest], spans[rng], self.vmid, self.temp, scale)

    def ring(self, ring, rng, code):
        key = (ring, rng, code)
        if key not in self.rings:
            self.rings[key] = Ring(self.ring_fit(ring, rng), code, self.temp)
        return self.rings[key]

    def frequencies(self):
        """Each ring's frequency at vmid in the codes on its ports."""
        c = self.controls
        return (self.ring(1, c["range1"], c["band1"])(self.vmid), self.ring(2, c["range2"], c["band2"])(self.vmid))

    # one cycle

    def falling(self, controls):
        """Takes the logic's outputs from this cycle's rising edge; returns tog1 and tog2 at its falling edge."""
        self._apply(dict(controls))
        self._advance(self.t + PERIOD / 2)
        return tuple(self._toggled(i) for i in (0, 1))

    def levels(self):
        """tog1 and tog2 now, as the rising-edge samplers take them after rising()."""
        return tuple(self._toggled(i) for i in (0, 1))

    def rising(self):
        """Returns hi1, lo1, hi2, lo2 at the next rising edge."""
        self._advance(self.t + PERIOD / 2)
        low, high = self.window
        result = []
        for i in (0, 1):
            v = self.control_voltage(i + 1)
            result += [int(v > high), int(v < low)]
        return tuple(result)

    def control_voltage(self, loop):
        if self.loop is None:
            return self.vmid
        return self.loop.filters[loop - 1].v

    def set_temperature(self, temp):
        """Rings, pumps and filters at temp from now on, as a drift of the die's temperature moves them."""
        self.temp = temp
        self.rings = {}
        if self.loop is not None:
            self.loop.set_temperature(temp)

    def disturb(self, loop, v, cycles):
        """Holds loop's control node at v for cycles reference cycles from now, as an upset on the node would, and
        then lets the loop pull it back from there."""
        if self.loop is None or self.loop.open[loop - 1]:
            raise PlantError(f"loop {loop} is not closed")
        self.held = (loop, self.t + cycles * PERIOD)
        self.loop.open_loop(loop, v)

    # state changes at a rising edge

    def _apply(self, controls):
        old = self.controls
        self.controls = controls
        running = controls["en_bias"] and controls["en_ring"]
        closed = [bool(running and not controls["rst_div"] and controls[f"en_cp{i}"] and not controls[f"preset{i}"]
                       and not controls[f"clr{i}"]) for i in (1, 2)]
        if closed[1] and not closed[0]:
            raise PlantError("loop 2 closed with loop 1 open is not modelled")
        if self.held and self.t >= self.held[1] - PERIOD / 4:
            self.held = None
        held = self.held[0] if self.held else None

        # loop 1 opening or a new divider ratio leaves the edge model
        if self.loop is not None and (not closed[0] or (controls["n1"], controls["n2"]) != (old["n1"], old["n2"])):
            if closed[0]:
                raise PlantError("the divider ratios change with loop 1 closed")
            self._leave_loop()

        if controls["rst_div"]:
            self.phase[0] = 0.0
            self.count2 = 0
            self.toggles = [0, 0]
            self.pending = [[], []]
            self.reference = None
        elif self.reference is None:
            self.reference = self.t + PERIOD
        elif controls["n1"] != old["n1"]:
            self.phase[0] %= old["n1"] + 16

        if self.loop is None and closed[0]:
            self._enter_loop()
        if self.loop is None:
            return
        loop = self.loop
        for i in (0, 1):
            loop.rings[i] = self.ring(i + 1, controls[f"range{i + 1}"], controls[f"band{i + 1}"])
        if loop.open[0] and held != 1:
            loop.close_loop(1)
        if closed[1] and loop.open[1] and held != 2:
            loop.phase[1] = loop.phase[0] - self.beat
            loop.close_loop(2, self.count2 % (controls["n2"] + 2))
        elif not closed[1] and not loop.open[1]:
            self.beat = loop.phase[0] - loop.phase[1]
            self.count2 = loop.count2
            loop.open_loop(2, self.vmid)

    def _enter_loop(self):
        c = self.controls
        start = Start(v1=self.vmid, v2=self.vmid, phase1=self.phase[0], difference=self.beat,
                      reference=self.reference, count2=self.count2)
        loop = CoreLoop(self.p, divider_channel(c["n1"], c["n2"]), (c["band1"], c["band2"]), start, temp=self.temp)
        loop.t = self.t
        for i, period in enumerate((2 * PERIOD, 3 * PERIOD)):
            loop.ref_index[i] = max(0, math.floor((self.t - loop.reference) / period) + 1)
        loop.open_loop(2, self.vmid)
        self.loop = loop

    def _leave_loop(self):
        loop = self.loop
        self._collect()
        self.phase = [loop.phase[0] % loop.n1, loop.phase[1]]
        if not loop.open[1]:
            self.beat = loop.phase[0] - loop.phase[1]
            self.count2 = loop.count2
        self.loop = None
        self.held = None

    # time

    def _advance(self, stop):
        c = self.controls
        dt = stop - self.t
        if not (c["en_bias"] and c["en_ring"]):
            self.t = stop
            return
        if self.loop is None:
            f = self.frequencies()
            start = list(self.phase)
            gains = [f[0] * dt, f[1] * dt]
            self.phase = [start[0] + gains[0], start[1] + gains[1]]
            if not c["rst_div"]:
                self._divide1(start[0], f[0], c["n1"] + 16)
        else:
            start = list(self.loop.phase)
            self.loop.run(stop)
            gains = [self.loop.phase[0] - start[0], self.loop.phase[1] - start[1]]
            self._collect()
        if not c["rst_div"] and (self.loop is None or self.loop.open[1]):
            self._mix(start[1], gains, dt, c["n2"] + 2)
        self.t = stop

    def _divide1(self, phase, frequency, n1):
        edge = math.floor(phase / n1 + 1) * n1
        while edge <= self.phase[0]:
            self.pending[0].append(self.t + (edge - phase) / frequency + self.p.timing.div1_delay)
            edge += n1

    def _mix(self, phase2, gains, dt, n2):
        """The mixer's rises over a step of dt from both rings' phase gains, at |f1 - round(f1 / f2) f2|, each
        RETIMING_RISES ring-2 rises after the one that samples it, and divn2's output edge on every n2-th."""
        timing = self.p.timing
        f2 = gains[1] / dt
        advance = abs(gains[0] - round(gains[0] / gains[1]) * gains[1])
        crossing = math.floor(self.beat) + 1
        while crossing <= self.beat + advance:
            share = (crossing - self.beat) / advance
            sampled = phase2 + share * gains[1]
            retimed = (math.floor(sampled) + 1 + RETIMING_RISES - sampled) / f2
            self.count2 += 1
            if self.count2 % n2 == 0:
                self.pending[1].append(self.t + share * dt + retimed + timing.mixer_delay + timing.div2_delay)
            crossing += 1
        self.beat += advance

    def _collect(self):
        for i, name in enumerate(("div1_out", "div2_out")):
            self.pending[i] += self.loop.outputs[name]
            self.loop.outputs[name] = []

    def _toggled(self, i):
        passed = [t for t in self.pending[i] if t <= self.t]
        self.pending[i] = [t for t in self.pending[i] if t > self.t]
        self.toggles[i] += len(passed)
        return self.toggles[i] % 2
