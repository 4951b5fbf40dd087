from model.control import CHANNEL, CTRL, FAIL, LOCKED, STATES, Control
from model.edge import channel
from model.plant import Plant

ENABLE, START = 1, 2
# a search from reset locks in about 12000 to 19000 cycles, its slowest path in about 60000
SEARCH_LIMIT = 60000
# lock held this long, each ring's mean frequency within TOLERANCE of its target (a neighbouring channel lies 1.2 %
# away)
HOLD_CYCLES = 288
TOLERANCE = 1e-3


def search(p, k, scales=(1.0, 1.0), limit=SEARCH_LIMIT, hold=HOLD_CYCLES):
    """Channel k from reset: the transcribed control logic on the plant at p, with each ring scaled by scales (a
    number, or one a coarse range) as Plant takes them. Returns the outcome: locked (lock held for hold cycles with
    both rings within TOLERANCE of their targets), the state it ended in and the one before, each ring's range and
    code, the cycles to lock and each ring's error in %."""
    plant = Plant(p, scales)
    control = Control()
    outputs = control.outputs(0)
    writes = [(CHANNEL, k - 75), (CTRL, ENABLE | START)]
    states = [control.state]

    def cycle():
        nonlocal outputs
        toggles = plant.falling(outputs)
        monitor = plant.rising()
        addr, wdata, we = (*writes.pop(0), 1) if writes else (0, 0, 0)
        control.falling(*toggles)
        outputs = control.rising(*monitor, addr, wdata, we, plant.levels()[1])
        if control.state != states[-1]:
            states.append(control.state)

    cycles = 0
    while cycles < limit and (writes or control.state not in (LOCKED, FAIL)):
        cycle()
        cycles += 1
    result = dict(k=k, state=STATES[control.state], before=STATES[states[-2]] if len(states) > 1 else "",
                  cycles=cycles, errors_pct=(None, None), locked=False,
                  **{name: outputs[name] for name in ("range1", "band1", "range2", "band2")})
    if control.state != LOCKED:
        return result

    loop = plant.loop
    since = loop.t, loop.phase[0], loop.phase[1]
    held = True
    for _ in range(hold):
        cycle()
        held = held and outputs["locked"] == 1
    span = loop.t - since[0]
    targets = channel(k)[2:]
    errors = [((loop.phase[i] - since[1 + i]) / span / targets[i] - 1) * 100 for i in (0, 1)]
    result.update(errors_pct=tuple(errors), locked=held and all(abs(error) < TOLERANCE * 100 for error in errors))
    return result


def failures(p, scales, channels=range(75, 85)):
    """The channels whose search from reset does not end locked on target, with their outcomes."""
    outcomes = [search(p, k, scales) for k in channels]
    return [outcome for outcome in outcomes if not outcome["locked"]], outcomes
