import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import blocks  # noqa: E402
import spicerun  # noqa: E402
from rings import secant_code  # noqa: E402


def bank(code):
    return 1 / (1 / 300e6 - code * (1 / 300e6 - 1 / 540e6) / 255)


def test_channel_plan():
    assert spicerun.channel(80)[:2] == (28, 2)
    n1, n2, f1, f2 = spicerun.channel(75)
    assert (n1, n2) == (27, 3) and f1 == pytest.approx(432e6) and f2 == pytest.approx(400e6)
    assert spicerun.channel(84)[3] == pytest.approx(448e6)
    with pytest.raises(spicerun.BenchError):
        spicerun.channel(85)


def test_secant_code_finds_the_band():
    assert secant_code({0: bank(0), 255: bank(255)}, bank(200)) == 200
    assert secant_code({255: bank(255), 0: bank(0), 192: bank(192)}, bank(57)) == 57


def test_secant_code_refuses_a_falling_bank():
    with pytest.raises(spicerun.BenchError):
        secant_code({10: bank(20), 20: bank(10)}, bank(15))


def sweep_code(text, time):
    """The band code that the generated sources hold at time, read bit by bit from their points."""
    code = 0
    for line in text.replace("\n+ ", " ").splitlines():
        if line.startswith("vsweep"):
            bit = int(line.split()[0][len("vsweep"):])
            cells = line[line.index("pwl(") + 4:line.rindex(")")].split()
            times = [float(cell.rstrip("p")) * (1e-12 if cell.endswith("p") else 1) for cell in cells[0::2]]
            levels = [float(cell) for cell in cells[1::2]]
            assert times == sorted(times) and len(set(times)) == len(times)
            level = levels[max(i for i, t in enumerate(times) if t <= time)]
            code |= (level > 0.9) << bit
    return code


def test_band_sweep_counts_up_one_code_a_step():
    text = blocks.band_sweep_sources(1.8, 30e-9, 13e-9)
    assert text.count("vsweep") == 8
    for code in (0, 1, 2, 127, 128, 200, 255):
        assert sweep_code(text, 30e-9 + code * 13e-9 + 6.5e-9) == code
    # bit 0 switches 3 ps after the step and bit 7 38 ps after it
    assert sweep_code(text, 30e-9 + 128 * 13e-9 + 2e-12) == 127
    assert sweep_code(text, 30e-9 + 128 * 13e-9 + 150e-12) == 128


def test_band_sweep_part_starts_at_its_first_code():
    text = blocks.band_sweep_sources(1.8, 30e-9, 13e-9, first=192, codes=64)
    assert sweep_code(text, 0.0) == 192
    assert sweep_code(text, 30e-9 + 6.5e-9) == 192
    assert sweep_code(text, 30e-9 + 63 * 13e-9 + 6.5e-9) == 255
    assert sweep_code(text, 30e-9 + 70 * 13e-9) == 255


def test_sweep_parts_cover_every_code_once():
    measured = []
    for first in range(0, 256, blocks.SWEEP_CODES):
        start, codes, lead = blocks.sweep_span(first)
        measured += list(range(start, start + codes))[lead:]
    assert measured == list(range(256))
    assert blocks.sweep_span(0) == (0, blocks.SWEEP_CODES, 0)
    assert blocks.sweep_span(64)[0] == 64 - blocks.SWEEP_LEAD
