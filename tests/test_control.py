import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.control import (BAND1, BAND1_REGISTER, BAND2_REGISTER, CHANNEL, CLOSE1, CLOSE2, CTRL, FAIL,  # noqa: E402
                           HOLD, LOCKCFG, LOCKED, POWER, RANGE1, RANGE_REGISTER, SEARCH2, STATUS, Control,
                           LockDetector, above_one, margin, ring2_kept, wider)

ENABLE, START, DRIFT, OVERRIDE = 1, 2, 4, 8


class Core:
    """Divider toggles at fixed rates in edges a cycle, set by the logic's outputs through rates(outputs), advanced
    half a cycle a call."""

    def __init__(self, rates):
        self.rates = rates
        self.phase = [0.0, 0.0]

    def toggles(self, outputs):
        rates = self.rates(outputs)
        self.phase = [phase + rate / 2 for phase, rate in zip(self.phase, rates)]
        return tuple(math.floor(phase) % 2 for phase in self.phase)


def clock(control, core, cycles=1, monitor=(0, 0, 0, 0), writes=()):
    """Runs cycles reference cycles, the writes first, one an edge."""
    writes = list(writes)
    outputs = control.outputs()
    for _ in range(cycles):
        control.falling(*core.toggles(outputs))
        tog2 = core.toggles(outputs)[1]
        addr, wdata = writes.pop(0) if writes else (0, 0)
        outputs = control.rising(*monitor, addr, wdata, 1 if addr or wdata else 0, tog2)
    return outputs


def run_until(control, core, done, limit, monitor=(0, 0, 0, 0)):
    for cycle in range(limit):
        if done(control):
            return cycle
        clock(control, core, monitor=monitor)
    raise AssertionError(f"not done in {limit} cycles, in state {control.state}")


def counts(table):
    """Rates that give ring 1 count table[range](code) over the 384-cycle gate."""
    return lambda outputs: (table[outputs["range1"]](outputs["band1"]) / 384, 1 / 3)


def ends(c0, c255):
    return lambda code: c0 + (c255 - c0) * code // 255


def started(channel_index=5):
    control = Control()
    clock(control, Core(lambda outputs: (0, 0)), 2, writes=[(CHANNEL, channel_index), (CTRL, ENABLE | START)])
    return control


# range pick

def test_margin_by_hand():
    # T1 = 192: counts 144 and 300 hold it 1.333 inside from below, 120 and 256 1.333 from above
    assert margin(192, 1, 144, 300) == (192, 144)
    assert margin(192, 1, 120, 256) == (256, 192)
    assert not wider((192, 144), (256, 192)) and not wider((256, 192), (192, 144))
    # 170 and 250 hold it 1.129 inside
    assert wider((192, 144), margin(192, 1, 170, 250)) and not wider(margin(192, 1, 170, 250), (192, 144))
    assert above_one(margin(192, 1, 170, 250)) and not above_one(margin(192, 1, 192, 250))
    # ring 2 at k = 80 in ring 1's units: 64 x 80 / 28 = 182.86, held by 150 and 200 1.094 from above
    assert margin(64 * 80, 28, 150, 200) == (28 * 200, 64 * 80)
    assert margin(64 * 80, 28, 170, 250) == (64 * 80, 28 * 170)


def kept_range(table):
    control = started()
    run_until(control, Core(counts(table)), lambda c: c.state == BAND1, HOLD + 8 * 416 + 4)
    return control.range[0]


SLOW_SIDE = ends(144, 300)
FAST_SIDE = ends(120, 256)
NARROW = ends(170, 250)
NONE = ends(200, 260)


@pytest.mark.parametrize("table, kept", [
    ([NONE, SLOW_SIDE, FAST_SIDE, NONE], 1),
    ([NONE, FAST_SIDE, SLOW_SIDE, NONE], 1),
    ([SLOW_SIDE, NARROW, NONE, NONE], 0),
    ([NONE, NONE, NARROW, SLOW_SIDE], 3),
    ([NARROW, NONE, NONE, FAST_SIDE], 3),
])
def test_range_pick_lowest_on_a_tie_and_widest_otherwise(table, kept):
    assert kept_range(table) == kept


def test_no_range_holds_the_target():
    control = started()
    run_until(control, Core(counts([NONE] * 4)), lambda c: c.state != RANGE1 and c.state != POWER, HOLD + 8 * 416 + 4)
    assert control.state == FAIL and control.read(STATUS) & 0x08


# successive approximation

BAND1_END = HOLD + 24 * 416


def test_band_search_on_a_monotonic_table():
    # 100 + code / 2 counts reach 192 at codes 184 and 185, so the search keeps 185, and 7/8 of ring 2's target,
    # 56 x 80 / 28 = 160, at code 121, the last at most 160
    table = [NONE, lambda code: 100 + code // 2, NONE, NONE]
    control = started()
    assert run_until(control, Core(counts(table)), lambda c: c.state == CLOSE1, BAND1_END + 8) == BAND1_END
    assert control.band == [185, 128] and control.range[0] == 1 and control.last_count == 192
    assert control.predicted2 == 121


def test_ring2_keep_rule_by_hand():
    # N1 = 28, N2 = 2 (k = 80): 56 x 80 / 28 = 160, so 160 is kept and 161 not
    assert ring2_kept(160, 28, 2) and not ring2_kept(161, 28, 2)
    # N1 = 28, N2 = 4 (k = 76): 56 x 76 / 28 = 152
    assert ring2_kept(152, 28, 4) and not ring2_kept(153, 28, 4)
    # N1 = 30, N2 = 3 (k = 84): 56 x 84 / 30 = 156.8
    assert ring2_kept(156, 30, 3) and not ring2_kept(157, 30, 3)


def test_prediction_runs_in_ring2_range_and_ring1_gets_its_code_back():
    # ring 1 keeps range 2 (margin 1.28 against 1.25 in range 1) and code 109, the last at most 192; ring 2 keeps
    # range 1 (1.31 against 1.22) and code 71, the last at most 160
    table = [NONE, ends(130, 240), ends(150, 250), NONE]
    control = started()
    seen = []
    run_until(control, Core(counts(table)),
              lambda c: seen.append((c.state, c.range[0], c.band[0])) or c.state == CLOSE1, BAND1_END + 8)
    assert control.kept == [2, 1] and control.last_count == 192
    assert control.range[0] == 2 and control.band[0] == 109 and control.predicted2 == 71
    second = seen[-8 * 416 - 1:-1]
    assert seen[-8 * 416 - 2][:2] == (BAND1, 2) and second[0] == (BAND1, 1, 128)
    assert {entry[:2] for entry in second} == {(BAND1, 1)}


def jump(code):
    """A range holding the target from 150 and 220 counts, whose bank jumps from 180 to 200 at code 128."""
    if code in (0, 255):
        return 150 if code == 0 else 220
    return 180 if code < 128 else 200


def test_band_search_fails_off_target():
    # code 127 is kept, 12 counts below the target, so the search fails at the end of ring 1's approximation
    control = started()
    core = Core(counts([NONE, jump, NONE, NONE]))
    assert run_until(control, core, lambda c: c.state in (CLOSE1, FAIL), BAND1_END + 8) == HOLD + 16 * 416
    assert control.state == FAIL and control.band[0] == 127 and control.last_count == 180
    assert control.read(STATUS) & 0x08


# ring 2's walk

def walked(divn2):
    """A search at channel 5 with ring 1 on 100 + code / 2 in range 1 (p2 = 121) and divn2 counting
    divn2(range, code) in 96 cycles until loop 2 closes; returns the control after SEARCH2 and each range and code
    SEARCH2 counted."""
    table = [NONE, lambda code: 100 + code // 2, NONE, NONE]

    def rates(outputs):
        divn2_rate = 1 / 3 if not outputs["clr2"] else divn2(outputs["range2"], outputs["band2"]) / 96
        return table[outputs["range1"]](outputs["band1"]) / 384, divn2_rate

    control = started()
    core = Core(rates)
    run_until(control, core, lambda c: c.state == SEARCH2, BAND1_END + 20 * 96)
    assert control.predicted2 == 121 and control.range[1] == 1
    codes = []

    def done(c):
        if c.state == SEARCH2 and c.timer == 0:
            codes.append((c.range[1], c.band[1]))
        return c.state != SEARCH2

    run_until(control, core, done, 300 * 128)
    return control, codes


def in_range(codes, rng=1):
    return [(rng, code) for code in codes]


def test_walk_steps_up_by_eight_then_by_one():
    # 40 edges below code 140 and 31 from it
    control, codes = walked(lambda rng, code: 40 if code < 140 else 31)
    assert codes == in_range([121, 129, 137, 145, 138, 139, 140])
    assert control.state == CLOSE2 and control.band[1] == 140


def test_walk_steps_down_by_eight_from_a_low_count():
    control, codes = walked(lambda rng, code: 31 if code >= 100 else 40)
    assert codes == in_range([121, 113, 105, 97, 98, 99, 100])
    assert control.state == CLOSE2 and control.band[1] == 100


def test_walk_counts_divn2_on_both_edges():
    # 180 edges in 96 cycles: the falling samples alone would alias them to 12, a false match at the first code,
    # and 32 counted twice would read 64
    control, codes = walked(lambda rng, code: 180 if code < 125 else 32)
    assert codes == in_range([121, 129, 122, 123, 124, 125])
    assert control.state == CLOSE2 and control.band[1] == 125


def test_walk_fails_off_tolerance():
    # 27 edges lie 5 below T2
    control, codes = walked(lambda rng, code: 40 if code < 125 else 27)
    assert codes == in_range([121, 129, 122, 123, 124, 125]) and control.state == FAIL and control.band[1] == 125


def test_walk_moves_up_a_range_from_the_top_of_the_bank():
    control, codes = walked(lambda rng, code: 40 if rng == 1 or code < 20 else 32)
    assert codes == in_range([121 + 8 * i for i in range(17)] + [255]) + in_range([0, 8, 16, 24, 17, 18, 19, 20], 2)
    assert control.state == CLOSE2 and control.range[1] == 2 and control.band[1] == 20


def test_walk_moves_down_a_range_from_the_bottom_of_the_bank():
    control, codes = walked(lambda rng, code: 20 if rng == 1 else (40 if code < 200 else 30))
    assert codes == (in_range([121 - 8 * i for i in range(16)] + [0])
                     + in_range([8 * i for i in range(26)] + list(range(193, 201)), 0))
    assert control.state == CLOSE2 and control.range[1] == 0 and control.band[1] == 200


def test_walk_never_moves_back():
    # ring 2 below its target in all of range 1 and above it from code 0 of range 2
    control, codes = walked(lambda rng, code: 40 if rng == 1 else 20)
    assert codes[-2:] == [(1, 255), (2, 0)] and control.state == FAIL


def test_walk_fails_past_the_fastest_range():
    control, codes = walked(lambda rng, code: 40)
    assert codes[-2:] == [(3, 248), (3, 255)] and {rng for rng, _ in codes} == {1, 2, 3} and control.state == FAIL


def test_walk_fails_below_the_slowest_range():
    control, codes = walked(lambda rng, code: 20)
    assert codes[-2:] == [(1, 0), (0, 0)] and control.state == FAIL


# channel writes

def test_channel_write_in_power_keeps_the_wait():
    control = started()
    core = Core(lambda outputs: (0, 0))
    clock(control, core, 100)
    clock(control, core, writes=[(CHANNEL, 9)])
    assert control.state == POWER and (control.n1, control.n2) == (14, 1)
    assert run_until(control, core, lambda c: c.state != POWER, HOLD) == HOLD - 101 and control.state == RANGE1


def test_channel_write_in_band1_starts_range1_again():
    control = started()
    core = Core(counts([NONE, lambda code: 100 + code // 2, NONE, NONE]))
    run_until(control, core, lambda c: c.state == BAND1 and c.index == 5, BAND1_END)
    clock(control, core, writes=[(CHANNEL, 9)])
    assert control.state == RANGE1 and control.range[0] == 0 and control.band[0] == 0 and control.n1 == 14


# refused writes

@pytest.mark.parametrize("value", [10, 84, 255])
def test_channel_out_of_range_is_refused(value):
    control = Control()
    core = Core(lambda outputs: (0, 0))
    clock(control, core, writes=[(CHANNEL, 3)])
    clock(control, core, writes=[(CHANNEL, value)])
    assert control.read(CHANNEL) == 3 and control.read(STATUS) & 0x40 and control.n1 == 12 and control.n2 == 1
    clock(control, core, writes=[(STATUS, 0)])
    assert not control.read(STATUS) & 0x40


def test_lockcfg_with_a_zero_field_is_refused():
    control = Control()
    core = Core(lambda outputs: (0, 0))
    for value in (0, 3 << 5, 31):
        clock(control, core, writes=[(LOCKCFG, value)])
        assert control.read(LOCKCFG) == 16 | 3 << 5 and control.read(STATUS) & 0x40
    clock(control, core, writes=[(LOCKCFG, 1 | 7 << 5)])
    assert control.read(LOCKCFG) == 1 | 7 << 5


# lock detection

def windows(detector, moves, window=16, count=3):
    """Runs one window a move, each with W / ratio + move divider edges; returns the lock and the loss of each."""
    length = 6 * window
    result = []
    detector.clock(True, 0, window, count)
    for move in moves:
        edges = length // detector.ratio + move
        for cycle in range(length):
            pulse = 1 if cycle < edges else 0
            _, _, lost, _, _ = detector.judge(pulse)
            detector.clock(True, pulse, window, count)
        result.append((detector.lock, lost))
    return result


def test_lock_after_three_stable_windows():
    assert windows(LockDetector(2), [0, 0, 0]) == [(False, False), (False, False), (True, False)]
    assert windows(LockDetector(2), [1, 0, 0, -1, 0, 0, 0]) == [(False, False)] * 6 + [(True, False)]


def test_loss_on_a_move_of_two():
    result = windows(LockDetector(2), [0, 0, 0, 0, -2, 0])
    assert result[3:] == [(True, False), (False, True), (False, False)]


@pytest.mark.parametrize("move", [1, -1])
def test_loss_on_two_moves_of_one_the_same_way(move):
    result = windows(LockDetector(2), [0, 0, 0, move, 0, -move, move, move, 0])
    assert result[2:] == [(True, False)] * 5 + [(False, True), (False, False)]


def test_moves_of_one_each_way_keep_lock():
    result = windows(LockDetector(3), [0, 0, 0, 1, -1, 1, -1, 0])
    assert result[2:] == [(True, False)] * 6


def test_divn2_detector_expects_a_third():
    # two divn2 edges in a window of 6 cycles make no move, and three make one
    assert windows(LockDetector(3), [0], window=1, count=1) == [(True, False)]
    assert windows(LockDetector(3), [1, 1], window=1, count=1) == [(False, False)] * 2
    assert windows(LockDetector(2), [0], window=1, count=1) == [(True, False)]


# drift tracking

def locked(band=(128, 128)):
    """Both loops locked from override, with the divider edges exactly on target."""
    control = Control()
    core = Core(lambda outputs: (0.5, 1 / 3))
    clock(control, core, 5, writes=[(BAND1_REGISTER, band[0]), (BAND2_REGISTER, band[1]), (RANGE_REGISTER, 0b1001),
                                    (CHANNEL, 5), (CTRL, ENABLE | START | OVERRIDE)])
    run_until(control, core, lambda c: c.state == LOCKED, HOLD + 20 * 96)
    assert control.range == [1, 2] and control.band == list(band) and control.locked
    return control, core


def test_override_locks_without_a_search():
    control = Control()
    core = Core(lambda outputs: (0.5, 1 / 3))
    clock(control, core, 2, writes=[(CHANNEL, 5), (CTRL, ENABLE | START | OVERRIDE)])
    states = set()
    run_until(control, core, lambda c: states.add(c.state) or c.state == LOCKED, HOLD + 20 * 96)
    assert states == {POWER, CLOSE1, 6, LOCKED} and SEARCH2 not in states


@pytest.mark.parametrize("monitor, ring, step", [((1, 0, 0, 0), 0, 1), ((0, 1, 0, 0), 0, -1),
                                                 ((0, 0, 1, 0), 1, 1), ((0, 0, 0, 1), 1, -1)])
def test_tracker_moves_a_band_after_256_cycles(monitor, ring, step):
    control, core = locked()
    clock(control, core, writes=[(CTRL, ENABLE | DRIFT)])
    # two monitor flops, then 256 cycles held
    clock(control, core, 257, monitor)
    assert control.band[ring] == 128
    clock(control, core, 1, monitor)
    assert control.band[ring] == 128 + step and control.band[1 - ring] == 128
    clock(control, core, 256, monitor)
    assert control.band[ring] == 128 + 2 * step


def test_tracker_waits_with_override_or_without_drift_en():
    for ctrl in (ENABLE, ENABLE | DRIFT | OVERRIDE):
        control, core = locked()
        clock(control, core, writes=[(CTRL, ctrl)])
        clock(control, core, 600, (1, 0, 0, 1))
        assert control.band == [128, 128]


def test_tracker_count_starts_again_on_a_break():
    control, core = locked()
    clock(control, core, writes=[(CTRL, ENABLE | DRIFT)])
    clock(control, core, 200, (1, 0, 0, 0))
    clock(control, core, 1, (0, 0, 0, 0))
    clock(control, core, 257, (1, 0, 0, 0))
    assert control.band[0] == 128
    clock(control, core, 2, (1, 0, 0, 0))
    assert control.band[0] == 129


@pytest.mark.parametrize("band, monitor", [((255, 128), (1, 0, 0, 0)), ((128, 0), (0, 0, 0, 1))])
def test_band_limit_at_an_end_band(band, monitor):
    control, core = locked(band)
    clock(control, core, writes=[(CTRL, ENABLE | DRIFT)])
    clock(control, core, 300, monitor)
    assert control.band == list(band) and control.read(STATUS) & 0x10
    clock(control, core, writes=[(CTRL, ENABLE | START)])
    assert not control.read(STATUS) & 0x10
