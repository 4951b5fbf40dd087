import math
from dataclasses import dataclass

import numpy as np

from model.linear import filter_impedance
from model.parameters import ModelError

# Reference profile, L(f) of the 32 MHz reference in dBc/Hz. The figures are the phase noise that one 2.4 GHz radio
# asks of the 40 MHz TCXO at its fast-clock input (Texas Instruments, CC3120 SimpleLink Wi-Fi network processor data
# sheet, SWAS034, external TCXO requirements: -125, -138.5 and -143 dBc/Hz at 1, 10 and 100 kHz), moved to 32 MHz by
# 20 log10(32 / 40). Past 100 kHz the profile is held at its last value, where a TCXO's floor usually lies lower.
REFERENCE_SOURCE_HZ = 40e6
REFERENCE_PROFILE = ((1e3, -125.0), (1e4, -138.5), (1e5, -143.0))

# Dividers and detectors are not simulated for noise. Each detector input edge is given this white time jitter, an
# estimate: about 25 gates between a clean edge and the detector, each near 40 fs from the kT/C of a 10 fF node
# over a 20 V/ns edge, added in power.
EDGE_JITTER = 0.2e-12

JITTER_BAND = (1e4, 8e6)


def reference_time(frequency, reference_hz=32e6):
    """One-sided density (s^2/Hz) of the reference edges' time error."""
    return 2 * reference_profile(frequency, reference_hz) / (2 * np.pi * reference_hz) ** 2


def reference_profile(frequency, reference_hz=32e6):
    """L(f) of the reference at frequency, as a ratio."""
    offsets = np.log10([point[0] for point in REFERENCE_PROFILE])
    levels = np.array([point[1] for point in REFERENCE_PROFILE]) + 20 * math.log10(reference_hz / REFERENCE_SOURCE_HZ)
    x = np.log10(np.asarray(frequency, dtype=float))
    # below the first point the profile keeps its first slope, above the last it stays flat
    slope = (levels[1] - levels[0]) / (offsets[1] - offsets[0])
    level = np.where(x < offsets[0], levels[0] + slope * (x - offsets[0]), np.interp(x, offsets, levels))
    return 10 ** (level / 10)


def log_interpolator(frequency, density, name):
    """A density tabulated against frequency, straight on log scales between the points and carried on past each
    end with the slope of the end's last decade. Below the table it rises no faster than 1/f, the steepest of a
    device's own noise, because a steeper end slope (a filtered bias path's, above its pole) would not go on."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.size != density.size:
        raise ModelError(f"{name}: a density needs three or more points, one a frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{name}: frequencies must be positive and rise")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ModelError(f"{name}: a density is not a positive number")
    x, y = np.log10(frequency), np.log10(density)
    low = max(int(np.searchsorted(x, x[0] + 1)), 1)
    high = min(int(np.searchsorted(x, x[-1] - 1)), x.size - 2)
    slopes = (max((y[low] - y[0]) / (x[low] - x[0]), -1.0), (y[-1] - y[high]) / (x[-1] - x[high]))

    def at(f):
        u = np.log10(np.maximum(np.asarray(f, dtype=float), 1e-30))
        v = np.interp(u, x, y)
        v = np.where(u < x[0], y[0] + slopes[0] * (u - x[0]), v)
        v = np.where(u > x[-1], y[-1] + slopes[1] * (u - x[-1]), v)
        return 10 ** v
    return at


def synthesize(density, step, count, rng):
    """count samples, step apart, of a real Gaussian sequence whose one-sided density is density(f), with no DC
    part. Each bin gets a complex Gaussian whose mean square gives the bin its share of the density."""
    if count < 16 or step <= 0:
        raise ModelError("a noise sequence needs 16 or more samples and a positive step")
    frequency = np.fft.rfftfreq(count, step)
    levels = np.zeros(frequency.size)
    levels[1:] = density(frequency[1:])
    if not np.all(np.isfinite(levels)) or np.any(levels < 0):
        raise ModelError("a noise density is not a non-negative number")
    # x[n] = sum_k X_k exp(2 pi i k n / N) / N; a bin of one-sided density S holds S df of variance, df = 1 / (N step)
    scale = np.sqrt(levels * count / (4 * step))
    bins = scale * (rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size))
    if count % 2 == 0:
        bins[-1] = scale[-1] * math.sqrt(2) * rng.standard_normal()
    return np.fft.irfft(bins, n=count)


def one_sided_psd(samples, step, segment):
    """Welch estimate (Hann window, half-overlapped segments of segment samples, each detrended by a straight
    line) of a sequence's one-sided density, with its frequencies. Bin 0 is dropped."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < segment or segment < 16:
        raise ModelError(f"{samples.size} samples are too few for segments of {segment}")
    if not np.all(np.isfinite(samples)):
        raise ModelError("a sequence holds NaN or infinite values")
    window = np.hanning(segment)
    norm = np.sum(window ** 2)
    x = np.arange(segment)
    starts = range(0, samples.size - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = samples[start:start + segment]
        piece = piece - np.polyval(np.polyfit(x, piece, 1), x)
        total += np.abs(np.fft.rfft(piece * window)) ** 2
    psd = 2 * step * total / (norm * len(starts))
    psd[-1] /= 2 if segment % 2 == 0 else 1
    frequency = np.fft.rfftfreq(segment, step)
    return frequency[1:], psd[1:]


def band_power(frequency, density, band=JITTER_BAND):
    """The integral of a density over band, straight between points on linear scales."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if frequency.size < 2 or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ModelError(f"the density does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.interp(f, frequency, density)
    return float(np.sum((s[1:] + s[:-1]) / 2 * np.diff(f)))


def rms_jitter(frequency, time_density, band=JITTER_BAND):
    """rms time jitter (s) from a one-sided density of time error (s^2/Hz)."""
    return math.sqrt(band_power(frequency, time_density, band))


@dataclass
class Sources:
    """Noise of one channel's loops, each part a one-sided density tabulated against frequency.
    rings: each ring's free-running frequency noise (Hz^2/Hz), a list of (name, frequency, density).
    controls: the noise current into each ring's control node (A^2/Hz), a list of (name, frequency, density); it
    reaches the ring as volts through the loop filter (filters: R, CA and the node's whole shunt capacitance), then
    as frequency through the ring's gain (Hz/V) and its lag (s).
    edge: white time jitter (s rms) of every detector input edge. The reference follows reference_time."""
    rings: dict
    controls: dict
    filters: dict
    gain: dict
    lag: dict
    edge: float = EDGE_JITTER

    def ring_density(self, ring, parts=None):
        """Frequency noise (Hz^2/Hz) of ring as a function of frequency, from its own parts and its control
        node's, or from those named in parts alone."""
        own = [log_interpolator(f, s, f"ring {ring} {name}") for name, f, s in self.rings[ring]
               if parts is None or name in parts]
        control = [log_interpolator(f, s, f"control {ring} {name}") for name, f, s in self.controls[ring]
                   if parts is None or name in parts]
        r, ca, shunt = self.filters[ring]
        gain, lag = self.gain[ring], self.lag[ring]

        def density(frequency):
            frequency = np.asarray(frequency, dtype=float)
            total = np.zeros_like(frequency)
            for part in own:
                total = total + part(frequency)
            if control:
                current = sum(part(frequency) for part in control)
                impedance = filter_impedance(2j * np.pi * frequency, r, ca, shunt)
                sensed = np.abs(impedance) ** 2 / (1 + (2 * np.pi * frequency * lag) ** 2)
                total = total + gain ** 2 * sensed * current
            return total
        return density


class Noise:
    """Seeded noise of one run: each ring's excess phase (cycles) and the reference's time error on a grid of step
    seconds up to duration, straight between grid points, and the white jitter of each detector input edge by its
    count. Every part has its own stream of the seed."""

    STREAMS = ("ring1", "ring2", "reference", "ref2", "div1", "ref3", "div2")

    def __init__(self, sources, duration, seed, step=5e-9, rings=(1, 2), reference=True, edges=True):
        self.step = step
        count = int(math.ceil(duration / step)) + 2
        count += count % 2
        streams = dict(zip(self.STREAMS, np.random.SeedSequence(seed).spawn(len(self.STREAMS))))
        self.phases = {}
        for ring in (1, 2):
            if ring in rings:
                frequency = synthesize(sources.ring_density(ring), step, count,
                                       np.random.default_rng(streams[f"ring{ring}"]))
                phase = np.concatenate(([0.0], np.cumsum(frequency[:-1]) * step))
            else:
                phase = np.zeros(count)
            self.phases[ring] = phase.tolist()
        self.time = (synthesize(reference_time, step, count, np.random.default_rng(streams["reference"]))
                     if reference else np.zeros(count)).tolist()
        edge_count = int(duration * 16.1e6) + 16
        self.edges = {name: (np.random.default_rng(streams[name]).standard_normal(edge_count) * sources.edge
                             if edges else np.zeros(edge_count)).tolist()
                      for name in ("ref2", "div1", "ref3", "div2")}
        self.limit = (count - 1) * step

    def _at(self, values, t):
        if not 0 <= t < self.limit:
            raise ModelError(f"noise asked for at {t:g} s, outside its 0 to {self.limit:g} s")
        x = t / self.step
        k = int(x)
        return values[k] + (values[k + 1] - values[k]) * (x - k)

    def phase(self, ring, t):
        return self._at(self.phases[ring], t)

    def reference(self, t):
        return self._at(self.time, t)

    def edge(self, name, index):
        values = self.edges[name]
        if not 0 <= index < len(values):
            raise ModelError(f"edge {index} of {name} lies past the noise drawn for the run")
        return values[index]


def gated(frequency, white, flicker, duty):
    """A pump's noise current seen at its output when it conducts duty of the time: white noise scales with the
    duty, flicker, slower than the gating, with its square."""
    frequency = np.asarray(frequency, dtype=float)
    if not 0 < duty <= 1:
        raise ModelError(f"pump duty {duty!r} lies outside 0 to 1")
    return duty * white + duty ** 2 * flicker / frequency
