import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import plots  # noqa: E402


def test_curve_table_reads_each_source(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("# L(f)\noffset_hz stages bias total\n10000 -50 -30 -29.96\n1e6 -101.6 -112 -101.2\n")
    offsets, columns = plots.read_curve(path)
    assert offsets == pytest.approx([1e4, 1e6])
    assert columns["bias"] == pytest.approx([-30, -112])
    assert columns["total"][1] == pytest.approx(-101.2)
    assert set(columns) == {"stages", "bias", "total"}


@pytest.mark.parametrize("text", ["", "offset_hz total\n", "offset_hz total\n1e4 -30\n1e6 x\n",
                                  "offset_hz total\n1e4 -30 -31\n1e6 -99 -98\n", "frequency total\n1e4 -30\n1e6 -99\n"])
def test_garbled_curve_table_fails(tmp_path, text):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        plots.read_curve(path)


def test_missing_curve_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        plots.read_curve(tmp_path / "none.txt")


def test_phase_noise_plot_needs_every_source(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    names = ["ring1", "ring2", "bias", "pumps", "reference", "edges", "sum", "edge_model"]
    rows = "".join(f"{f:g} " + " ".join(str(-100 - i) for i in range(len(names))) + "\n" for f in (1e4, 1e5, 1e6))
    (folder / "phase_noise_curve.txt").write_text("# output L(f) at channel 75; estimate\noffset_hz "
                                                  + " ".join(names) + "\n" + rows)
    plots.phase_noise(tmp_path, "tt", tmp_path / "out.png", "test run")
    assert (tmp_path / "out.png").stat().st_size > 1000
    (folder / "phase_noise_curve.txt").write_text("# output\noffset_hz " + " ".join(names[:-1]) + "\n"
                                                  + "".join(f"{f:g} " + " ".join("-100" for _ in names[:-1])
                                                            + "\n" for f in (1e4, 1e6)))
    with pytest.raises(measure.MeasureError):
        plots.phase_noise(tmp_path, "tt", tmp_path / "out.png", "test run")
