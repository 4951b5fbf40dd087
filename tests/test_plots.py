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
