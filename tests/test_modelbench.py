import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import modelbench  # noqa: E402
from model.parameters import PumpFit  # noqa: E402


def mismatch(pump):
    up, down = np.array(pump.up), np.array(pump.down)
    return (up - down) / ((up + down) / 2)


def test_spur_mismatch_raised_in_the_pumps_own_sign_and_kept_where_larger():
    volts = [0.4, 0.85, 1.3]
    pump = PumpFit(volts=volts, up=[20e-6, 20e-6, 20e-6], down=[19.99e-6, 20.01e-6, 19e-6], idle=[0, 0, 0])
    raised = modelbench.mismatched(pump, 0.03)
    assert mismatch(raised) == pytest.approx([0.03, -0.03, 1e-6 / 19.5e-6], rel=1e-9)
    assert raised.up == pump.up and raised.volts == volts
