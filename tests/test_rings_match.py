import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import rings_match  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.edge import channel  # noqa: E402
from model.parameters import load  # noqa: E402
from model.plant import Plant, PlantError  # noqa: E402
from model.search import failures, search  # noqa: E402
from spicerun import BenchError  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "tables_tt.json"


def traces(f1, f2, stop=100e-9, step=5e-12, vdd=1.8):
    t = np.arange(0, stop, step)
    return {"time": t, "v(ring1_out)": vdd / 2 * (1 + np.sin(2 * np.pi * f1 * t)),
            "v(ring2_out)": vdd / 2 * (1 + np.sin(2 * np.pi * f2 * t))}


# the deck's frequencies

def test_frequencies_of_known_clocks_in_ring_order():
    f1, f2 = rings_match.frequencies(traces(440e6, 462e6), 1.8)
    assert f1 == pytest.approx(440e6, rel=1e-5) and f2 == pytest.approx(462e6, rel=1e-5)
    assert (f2 / f1 - 1) * 100 == pytest.approx(5.0, abs=1e-3)
    swapped = rings_match.frequencies(traces(462e6, 440e6), 1.8)
    assert (swapped[1] / swapped[0] - 1) * 100 == pytest.approx(-4.762, abs=1e-3)


def test_frequencies_after_the_settling_only():
    data = traces(440e6, 440e6)
    late = data["time"] >= rings_match.SETTLE
    # ring 2 runs at twice the rate before the settling time, which must not count
    data["v(ring2_out)"] = np.where(late, data["v(ring2_out)"], 0.9 * (1 + np.sin(2 * np.pi * 880e6 * data["time"])))
    f1, f2 = rings_match.frequencies(data, 1.8)
    assert f2 / f1 == pytest.approx(1, abs=2e-3)


def test_frequencies_fail_without_a_ring():
    data = traces(440e6, 440e6)
    del data["v(ring2_out)"]
    with pytest.raises(KeyError):
        rings_match.frequencies(data, 1.8)
    data = traces(440e6, 440e6, stop=rings_match.SETTLE + 2e-9)
    with pytest.raises(MeasureError):
        rings_match.frequencies(data, 1.8)


def test_tables_of_a_missing_or_wrong_corner_fail(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="no plant tables"):
        rings_match.tables("nokit_corner")
    monkeypatch.setattr(rings_match, "TABLES", tmp_path)
    values = json.loads(TABLES.read_text())
    (tmp_path / "tables_ss_hot.json").write_text(json.dumps(values))
    with pytest.raises(BenchError, match="parameters of tt"):
        rings_match.tables("ss_hot")
    (tmp_path / "tables_tt.json").write_text("{garbled")
    with pytest.raises((BenchError, ValueError)):
        rings_match.tables("tt")


# ring 2 scaled by range in the plant

def test_a_scale_a_range_moves_only_its_range():
    p = load(TABLES)
    plain, scaled = Plant(p), Plant(p, (1.0, [1.0, 1.0, 1.05, 0.97]))
    vmid = plain.vmid
    assert scaled.ring(2, 2, 128)(vmid) == pytest.approx(1.05 * plain.ring(2, 2, 128)(vmid), rel=1e-12)
    assert scaled.ring(2, 3, 128)(vmid) == pytest.approx(0.97 * plain.ring(2, 3, 128)(vmid), rel=1e-12)
    assert scaled.ring(2, 1, 128)(vmid) == pytest.approx(plain.ring(2, 1, 128)(vmid), rel=1e-12)
    assert scaled.ring(1, 2, 128)(vmid) == pytest.approx(plain.ring(1, 2, 128)(vmid), rel=1e-12)
    with pytest.raises(PlantError):
        Plant(p, (1.0, [1.0, 1.0])).ring(2, 3, 128)


# the search on the plant

def test_search_locks_on_target_and_misses_an_unreachable_ring():
    p = load(TABLES)
    outcome = search(p, 80)
    assert outcome["locked"] and outcome["state"] == "LOCKED"
    assert all(abs(error) < 0.1 for error in outcome["errors_pct"])
    # ring 2 5 % slower than its target at the top of its fastest range
    plant = Plant(p)
    slow = 0.95 * channel(80)[3] / max(plant.ring(2, rng, 255)(plant.vmid) for rng in range(4))
    failed = search(p, 80, (1.0, slow))
    assert not failed["locked"] and failed["state"] == "FAIL" and failed["before"] == "SEARCH2"
    assert (failed["range2"], failed["band2"]) == (3, 255)
    missed, outcomes = failures(p, (1.0, slow), channels=(80,))
    assert missed == outcomes and len(missed) == 1


@pytest.mark.parametrize("scale", [0.93, 1.07])
def test_search_holds_ring2_apart_from_ring1(scale):
    missed, _ = failures(load(TABLES), (1.0, [scale] * 4), channels=(77, 83))
    assert missed == []
