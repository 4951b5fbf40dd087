from model.edge import channel

IDLE, POWER, RANGE1, BAND1, CLOSE1, SEARCH2, CLOSE2, LOCKED, FAIL = range(9)
STATES = ("IDLE", "POWER", "RANGE1", "BAND1", "CLOSE1", "SEARCH2", "CLOSE2", "LOCKED", "FAIL")

# registers
CTRL, CHANNEL, BAND1_REGISTER, BAND2_REGISTER, STATUS, LOCKCFG, RANGE_REGISTER = range(7)
CHANNEL_RESET = 5
BAND_RESET = 128
RANGE_RESET = 2
WINDOW_RESET = 16
COUNT_RESET = 3

# sequence
HOLD = 448
SETTLE = 32
GATE1, TARGET1, TOLERANCE1 = 384, 192, 2
GATE2, TARGET2, TOLERANCE2 = 96, 32, 4
# ring 2's walk starts where ring 1 in ring 2's range runs at START_SHARE / 64 of ring 2's target, and steps STEP
START_SHARE = 56
STEP = 8
FIRST, UP, DOWN, FINE = range(4)
WINDOWS = 64
RANGES = 4
TOP = 255

# lock detection and tracking
UNIT = 6
STREAK_MAX = 7
DWELL = 256

# en_bias, en_ring, fast, en_cp, preset1, clr1, preset2, clr2, rst_div, busy
DRIVE = {
    IDLE: (0, 0, 0, 0, 0, 1, 0, 1, 1, 0),
    POWER: (1, 1, 1, 1, 1, 1, 1, 1, 1, 1),
    RANGE1: (1, 1, 0, 1, 1, 1, 1, 1, 0, 1),
    BAND1: (1, 1, 0, 1, 1, 1, 1, 1, 0, 1),
    CLOSE1: (1, 1, 0, 1, 0, 0, 1, 1, 0, 1),
    SEARCH2: (1, 1, 0, 1, 0, 0, 1, 1, 0, 1),
    CLOSE2: (1, 1, 0, 1, 0, 0, 0, 0, 0, 1),
    LOCKED: (1, 1, 0, 1, 0, 0, 0, 0, 0, 0),
    FAIL: (1, 0, 0, 1, 1, 1, 1, 1, 1, 0),
}


def dividers(index):
    """n1 and n2 ports (N1 - 16, N2 - 2) of channel 75 + index."""
    n1, n2, _, _ = channel(75 + index)
    return n1 - 16, n2 - 2


def margin(target, scale, c0, c255):
    """How far inside a bank running at counts c0 and c255 the target / scale lies, min(target / (scale c0),
    scale c255 / target), as a fraction (numerator, denominator) of whole numbers."""
    if target * target <= scale * scale * c0 * c255:
        return target, scale * c0
    return scale * c255, target


def ring2_kept(count, n1, n2):
    """Whether a count of ring 1 is at most 7/8 of ring 2's target in ring 1's units, T1 f2 / f1 = 64 (3 N1 - 2 N2) /
    N1, the code where ring 2's walk starts."""
    return count * n1 <= START_SHARE * (3 * n1 - 2 * n2)


def wider(a, b):
    return a[0] * b[1] > b[0] * a[1]


def above_one(m):
    return m[0] > m[1]


class LockDetector:
    """Counts one divider's edges over windows of UNIT LOCKCFG.window cycles against W / ratio."""

    def __init__(self, ratio):
        self.ratio = ratio
        self.length = self.needed = 0
        self.stop()

    def stop(self):
        self.active = False
        self.timer = self.count = self.streak = 0
        self.single = 0
        self.lock = False

    def judge(self, pulse):
        """At this edge: whether a window ends, the lock after it, whether it drops a lock, and the window's move."""
        total = self.count + pulse
        move = total - self.length * (UNIT // self.ratio)
        done = self.active and self.timer == self.length * UNIT - 1
        # a move of one each way is an edge carried across the sampling point and back, not a slip
        drop = self.lock and move != 0 and (abs(move) != 1 or move == self.single)
        if not done:
            hold = self.lock
        elif self.lock:
            hold = not drop
        else:
            hold = move == 0 and self.streak + 1 >= self.needed
        return done, hold, done and drop, total, move

    def clock(self, run, pulse, window, count):
        done, hold, _, total, move = self.judge(pulse)
        if not run:
            self.stop()
            return
        if self.active and not done:
            self.timer += 1
            self.count = total
            return

        # a new window, with LOCKCFG as it stands now
        if self.active:
            self.lock = hold
            self.single = move if abs(move) == 1 else 0
            self.streak = min(self.streak + 1, STREAK_MAX) if move == 0 else 0
        self.active = True
        self.timer = self.count = 0
        self.length, self.needed = window, count


class Tracker:
    """A ring's monitor output held DWELL cycles in a row moves its band by one."""

    def __init__(self):
        self.count = 0
        self.rising = False

    def judge(self, run, hi, lo):
        held = run and hi != lo
        same = self.count == 0 or self.rising == hi
        full = held and same and self.count == DWELL - 1
        return held, same, full and hi, full and lo

    def clock(self, run, hi, lo):
        held, same, raise_, lower = self.judge(run, hi, lo)
        if not held or raise_ or lower:
            self.count = 0
        else:
            self.count = self.count + 1 if same else 1
            self.rising = hi


class Control:
    """The control logic, one call a clock edge: falling() with the toggles, rising() with the monitor outputs and
    the register port, which returns every output and rdata as they stand after that edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        # registers
        self.enable = self.drift_en = self.override = False
        self.channel = CHANNEL_RESET
        self.n1, self.n2 = dividers(CHANNEL_RESET)
        self.manual_band = [BAND_RESET, BAND_RESET]
        self.manual_range = [RANGE_RESET, RANGE_RESET]
        self.window, self.lock_count = WINDOW_RESET, COUNT_RESET
        self.refused = self.lost = False

        # toggle samplers and monitor flops
        self.samplers = [[0, 0], [0, 0]]
        self.last = [0, 0]
        self.rising_samplers = [0, 0]
        self.monitor_first = [0, 0, 0, 0]
        self.monitor = [0, 0, 0, 0]

        # sequence
        self.state = IDLE
        self.timer = self.count = 0
        self.c0 = self.last_count = 0
        self.index = 0
        self.manual = False
        self.saved1 = self.predicted2 = 0
        self.floor2 = 0
        self.moved = None
        self.best = [None, None]
        self.kept = [0, 0]
        self.base1 = 0
        self.range = [RANGE_RESET, RANGE_RESET]
        self.band = [BAND_RESET, BAND_RESET]
        self.cal_fail = self.band_limit = self.locked = False
        self.drive = DRIVE[IDLE]

        self.detectors = [LockDetector(2), LockDetector(3)]
        self.trackers = [Tracker(), Tracker()]

    # falling edge

    def falling(self, tog1, tog2):
        for samplers, tog in zip(self.samplers, (tog1, tog2)):
            samplers[1], samplers[0] = samplers[0], int(tog)

    # rising edge

    def rising(self, hi1, lo1, hi2, lo2, addr, wdata, we, tog2):
        """One rising edge, with tog2 as this edge's rising samplers take it."""
        pulses = [self.samplers[i][1] ^ self.last[i] for i in (0, 1)]
        # tog2's changes between the last two falling samples and the rising sample taken between them
        middle = self.rising_samplers[1]
        edges2 = (self.last[1] ^ middle) + (middle ^ self.samplers[1][1])
        write = self._decode(addr, wdata, we)
        state_next, run = self._sequence(write, pulses, edges2)

        # lock detectors and trackers
        judged = [detector.judge(pulse) for detector, pulse in zip(self.detectors, pulses)]
        tracking = self.state == LOCKED and self.drift_en and not self.override
        monitors = self.monitor
        for i in (0, 1):
            self.detectors[i].clock(run[i], pulses[i], self.window, self.lock_count)
            self.trackers[i].clock(tracking, monitors[2 * i], monitors[2 * i + 1])
        self.locked = run[0] and run[1] and judged[0][1] and judged[1][1]
        lost_event = (run[0] and judged[0][2]) or (run[1] and judged[1][2])

        self._registers(write, lost_event)

        # flops
        self.last = [self.samplers[i][1] for i in (0, 1)]
        self.rising_samplers = [int(tog2), self.rising_samplers[0]]
        self.monitor = list(self.monitor_first)
        self.monitor_first = [int(hi1), int(lo1), int(hi2), int(lo2)]
        if write["start"]:
            self.cal_fail = self.band_limit = False
        elif state_next == FAIL and self.state != FAIL:
            self.cal_fail = True
        self.state = state_next
        self.drive = DRIVE[state_next]
        return self.outputs(addr)

    def _decode(self, addr, wdata, we):
        low = wdata & 0xFF
        return dict(
            addr=addr if we else None, wdata=wdata,
            start=bool(we and addr == CTRL and wdata & 2 and wdata & 1),
            stop=bool(we and addr == CTRL and not wdata & 1),
            retune=bool(we and addr == CHANNEL and low < 10),
            refused=bool(we and ((addr == CHANNEL and low >= 10)
                                 or (addr == LOCKCFG and (wdata & 0x1F == 0 or (wdata >> 5) & 7 == 0)))))

    def _registers(self, write, lost_event):
        addr, wdata = write["addr"], write["wdata"]
        if addr == CTRL:
            self.enable, self.drift_en, self.override = bool(wdata & 1), bool(wdata & 4), bool(wdata & 8)
        if write["retune"]:
            self.channel = wdata & 0xF
            self.n1, self.n2 = dividers(self.channel)
        if addr == BAND1_REGISTER:
            self.manual_band[0] = wdata & 0xFF
        if addr == BAND2_REGISTER:
            self.manual_band[1] = wdata & 0xFF
        if addr == RANGE_REGISTER:
            self.manual_range = [wdata & 3, (wdata >> 2) & 3]
        if addr == LOCKCFG and not write["refused"]:
            self.window, self.lock_count = wdata & 0x1F, (wdata >> 5) & 7

        # refused and lost, each set on the edge that would clear it stays set
        if write["refused"]:
            self.refused = True
        elif addr == STATUS:
            self.refused = False
        if lost_event:
            self.lost = True
        elif addr == STATUS or write["start"]:
            self.lost = False

    # sequence

    def _sequence(self, write, pulses, edges2):
        """The next state of one edge, with each detector's run."""
        state = self.state
        if write["stop"]:
            state_next, self.timer, self.count = IDLE, 0, 0
        elif write["start"]:
            state_next, self.timer, self.count = POWER, 0, 0
            self.manual = bool(write["wdata"] & 8)
        elif write["retune"] and RANGE1 <= state <= LOCKED:
            state_next, self.timer, self.count = RANGE1, 0, 0
            self.manual = False
            self._range1_start()
        else:
            state_next, self.timer, self.count = self._step(state, pulses, edges2)
        return state_next, [CLOSE1 <= state_next <= LOCKED, state_next in (CLOSE2, LOCKED)]

    def _range1_start(self):
        self.index = 0
        self.range[0] = 0
        self.band[0] = 0

    def _step(self, state, pulses, edges2):
        """The next state, timer and count of one edge without a register event. A count takes the divider edges of
        the gate cycles after SETTLE cycles at its code, divn2's on both clock edges."""
        timer = self.timer
        pulse = edges2 if state == SEARCH2 else pulses[0]
        total = self.count + (pulse if timer >= SETTLE else 0)

        if state == POWER:
            if timer != HOLD - 1:
                return POWER, timer + 1, 0
            if self.manual:
                self.range = list(self.manual_range)
                self.band = list(self.manual_band)
                return CLOSE1, 0, 0
            self._range1_start()
            return RANGE1, 0, 0

        if state == RANGE1:
            if timer != SETTLE + GATE1 - 1:
                return RANGE1, timer + 1, total
            if self.index % 2 == 0:
                # code 0 counted, code 255 next
                self.c0 = total
                self.band[0] = TOP
                self.index += 1
                return RANGE1, 0, 0
            return self._range_kept(total)

        if state == BAND1:
            if timer != SETTLE + GATE1 - 1:
                return BAND1, timer + 1, total
            return self._approximate(total)

        if state == CLOSE1:
            closed, lock = self.detectors[0].judge(pulses[0])[:2]
            if not closed:
                return CLOSE1, timer, 0
            if lock:
                if self.manual:
                    return CLOSE2, 0, 0
                if not above_one(self.best[1]):
                    return FAIL, 0, 0
                self.index = FIRST
                self.moved = None
                self.range[1] = self.kept[1]
                self.band[1] = self.predicted2
                return SEARCH2, 0, 0
            if timer == WINDOWS - 1:
                return FAIL, 0, 0
            return CLOSE1, timer + 1, 0

        if state == SEARCH2:
            if timer != SETTLE + GATE2 - 1:
                return SEARCH2, timer + 1, total
            return self._walk(total)

        if state == CLOSE2:
            closed, lock = self.detectors[1].judge(pulses[1])[:2]
            if not closed:
                return CLOSE2, timer, 0
            if lock:
                return LOCKED, 0, 0
            if timer == WINDOWS - 1:
                return FAIL, 0, 0
            return CLOSE2, timer + 1, 0

        if state == LOCKED:
            self._track()
            return LOCKED, 0, 0

        return state, 0, 0

    def _range_kept(self, c255):
        """Code 255 of a range counted: ring 1's margin at T1 and ring 2's at T1 f2 / f1 = 64 k / N1, each range kept
        where it is the widest so far, the lowest on a tie."""
        c0 = self.c0
        rng = self.range[0]
        k = 75 + self.channel
        candidates = (margin(TARGET1, 1, c0, c255), margin(64 * k, self.n1 + 16, c0, c255))
        for ring, candidate in enumerate(candidates):
            if self.index == 1 or wider(candidate, self.best[ring]):
                self.best[ring] = candidate
                self.kept[ring] = rng
                if ring == 0:
                    self.base1 = c0
        if self.index != 2 * RANGES - 1:
            self.index += 1
            self.range[0] = rng + 1
            self.band[0] = 0
            return RANGE1, 0, 0
        if not above_one(self.best[0]):
            return FAIL, 0, 0

        # ring 1's approximation from code 0 in its kept range, with c0 as the last count kept until a code is kept
        self.index = 15
        self.range[0] = self.kept[0]
        self.band[0] = 1 << 7
        self.last_count = self.base1
        return BAND1, 0, 0

    def _approximate(self, total):
        """One decision of BAND1's two successive approximations on ring 1: index 15 to 8 find ring 1's own code, 7 to
        0 predict ring 2's."""
        bit = self.index % 8
        own = self.index >= 8
        code = self.band[0]
        if not (total <= TARGET1 if own else ring2_kept(total, self.n1 + 16, self.n2 + 2)):
            code &= ~(1 << bit)
        elif own:
            self.last_count = total
        if bit != 0:
            self.index -= 1
            self.band[0] = code | (1 << (bit - 1))
            return BAND1, 0, 0
        if self.index == 8:
            if abs(self.last_count - TARGET1) > TOLERANCE1:
                self.band[0] = code
                return FAIL, 0, 0
            # ring 2's prediction runs on ring 1 in ring 2's range
            self.saved1 = code
            self.index = 7
            self.range[0] = self.kept[1]
            self.band[0] = 1 << 7
            return BAND1, 0, 0
        self.predicted2 = code
        self.range[0] = self.kept[0]
        self.band[0] = self.saved1
        return CLOSE1, 0, 0

    def _walk(self, total):
        """Ring 2's walk over its bank from the predicted code. A count above T2 puts ring 2 below its target and one
        at most T2 at or above it, because every code walked lies below ring 1 plus the target difference. The walk
        steps up by STEP while the count is above T2 and down by STEP while it is at most T2, then up by one from the
        last code above T2, and keeps the first code at most T2. A bank that ends short of the target moves ring 2 to
        the next range from code 0, up or down, and never back the other way. index is FIRST at a walk's first code,
        then UP, DOWN or FINE."""
        code, rng = self.band[1], self.range[1]
        if self.index == FINE:
            if total <= TARGET2:
                return (CLOSE2 if abs(total - TARGET2) <= TOLERANCE2 else FAIL), 0, 0
            if code == TOP:
                return FAIL, 0, 0
            self.band[1] = code + 1
            return SEARCH2, 0, 0

        if total > TARGET2:
            self.floor2 = code
            if self.index == DOWN:
                self.index = FINE
                self.band[1] = code + 1
            elif code != TOP:
                self.index = UP
                self.band[1] = min(code + STEP, TOP)
            elif rng == RANGES - 1 or self.moved == DOWN:
                return FAIL, 0, 0
            else:
                self.index, self.moved = FIRST, UP
                self.range[1], self.band[1] = rng + 1, 0
            return SEARCH2, 0, 0

        if self.index == UP:
            self.index = FINE
            self.band[1] = self.floor2 + 1
        elif code != 0:
            self.index = DOWN
            self.band[1] = max(code - STEP, 0)
        elif rng == 0 or self.moved == UP:
            return FAIL, 0, 0
        else:
            self.index, self.moved = FIRST, DOWN
            self.range[1], self.band[1] = rng - 1, 0
        return SEARCH2, 0, 0

    def _track(self):
        tracking = self.drift_en and not self.override
        for ring, tracker in enumerate(self.trackers):
            _, _, raise_, lower = tracker.judge(tracking, self.monitor[2 * ring], self.monitor[2 * ring + 1])
            if not (raise_ or lower):
                continue
            if (raise_ and self.band[ring] == TOP) or (lower and self.band[ring] == 0):
                self.band_limit = True
            else:
                self.band[ring] += 1 if raise_ else -1

    # outputs

    def read(self, addr):
        if addr == CTRL:
            return int(self.enable) | int(self.drift_en) << 2 | int(self.override) << 3
        if addr == CHANNEL:
            return self.channel
        if addr == BAND1_REGISTER:
            return self.band[0]
        if addr == BAND2_REGISTER:
            return self.band[1]
        if addr == STATUS:
            flags = (self.detectors[0].lock, self.detectors[1].lock, self.locked, self.cal_fail, self.band_limit,
                     self.drive[9], self.refused, self.lost)
            return sum(int(bool(flag)) << bit for bit, flag in enumerate(flags)) | self.state << 8
        if addr == LOCKCFG:
            return self.window | self.lock_count << 5
        if addr == RANGE_REGISTER:
            return self.range[0] | self.range[1] << 2
        return 0

    def outputs(self, addr=None):
        en_bias, en_ring, fast, en_cp, preset1, clr1, preset2, clr2, rst_div, _ = self.drive
        values = dict(en_bias=en_bias, en_ring=en_ring, fast=fast, en_cp1=en_cp, en_cp2=en_cp, preset1=preset1,
                      preset2=preset2, rst_div=rst_div, clr1=clr1, clr2=clr2, n1=self.n1, n2=self.n2,
                      range1=self.range[0], range2=self.range[1], band1=self.band[0], band2=self.band[1],
                      locked=int(self.locked))
        if addr is not None:
            values["rdata"] = self.read(addr)
        return values
