import measure
from spicerun import BenchError, VMID, parallel, simulate

# a ring's start-up from the operating point, left out of every frequency and count
RING_SETTLE = 15e-9


def ring_run(corner, ring, name, params, temp=None, names=("v(ring_out)",)):
    _, folder = simulate(corner, name, f"ring{ring}.sp", params, temp)
    return measure.read_wrdata(folder / "ring.dat", list(names))


def ring_frequency(corner, ring, code, vctrl=VMID, temp=None):
    name = f"ring{ring}_{code}_v{vctrl:.3f}" + ("" if temp is None else f"_t{temp:g}")
    data = ring_run(corner, ring, name, dict(code=code, vctrl=vctrl), temp)
    t = data["time"]
    return measure.window_frequencies(t, data["v(ring_out)"], corner.vdd / 2, [RING_SETTLE],
                                      (t[-1] - RING_SETTLE) * (1 - 1e-9), 0)[0]


def secant_code(seen, target):
    """The code where 1/f, drawn straight through the two measured codes nearest the target, meets 1/target."""
    (code_a, f_a), (code_b, f_b) = sorted(seen.items(), key=lambda item: abs(1 / item[1] - 1 / target))[:2]
    slope = (1 / f_b - 1 / f_a) / (code_b - code_a)
    if slope >= 0:
        raise BenchError(f"frequency does not rise from code {min(code_a, code_b)} to {max(code_a, code_b)}")
    return int(round(code_a + (1 / target - 1 / f_a) / slope))


def band_search(corner, ring, target, vctrl, workers=1, frequency=None):
    """The code whose frequency at vctrl lies nearest the target. The bank adds capacitance as the code falls, so 1/f
    is close to linear in the code: the first guess interpolates 1/f between the end bands, and each later guess
    extends the line through the two codes nearest the target, kept inside the bracket. Each guess is run with the
    codes on either side of it, side by side on up to workers, so that the bracket mostly closes by the second
    guess. frequency(code, vctrl), if given, replaces the ring bench's run."""
    def run_codes(codes):
        measure_code = frequency or (lambda code, volts: ring_frequency(corner, ring, code, volts))
        seen.update(zip(codes, parallel([lambda code=code: measure_code(code, vctrl) for code in codes], workers)))

    seen = {}
    run_codes([0, 255])
    if not seen[0] <= target <= seen[255]:
        raise BenchError(f"ring {ring} spans {seen[0] / 1e6:.1f} to {seen[255] / 1e6:.1f} MHz at {vctrl:.3f} V, "
                         f"not {target / 1e6:.3f} MHz")
    for _ in range(8):
        low = max(code for code, f in seen.items() if f <= target)
        high = min(code for code, f in seen.items() if f > target)
        if high < low:
            raise BenchError(f"ring {ring} is not monotonic near {target / 1e6:.3f} MHz")
        if high - low == 1:
            break
        guess = min(max(secant_code(seen, target), low + 1), high - 1)
        run_codes([code for code in (guess - 1, guess, guess + 1) if low < code < high])
    else:
        raise BenchError(f"ring {ring}: band search did not bracket {target / 1e6:.3f} MHz in 8 rounds")
    nearest = low if target - seen[low] <= seen[high] - target else high
    return nearest, seen[nearest]


FIT_VOLTS = [0.4, 0.625, 0.85, 1.075, 1.3]


def curve_jobs(corner, code1, code2, known):
    """Jobs that give both rings' frequency at their preset bands against FIT_VOLTS, ring 1's first. known maps
    (ring, vctrl) to a frequency already measured, which is not run again."""
    cases = [(ring, code, v) for ring, code in ((1, code1), (2, code2)) for v in FIT_VOLTS]
    return [lambda case=case: known.get((case[0], round(case[2], 6))) or ring_frequency(corner, *case)
            for case in cases]
