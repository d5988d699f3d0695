"""The model bench's fit and comparison, and the model itself on its delay bench."""

import math
from pathlib import Path

import pytest

from olocomparator import icarus
from olocomparator.modelbench import ModelError, SOURCES, delay_law, error_pct, law, sigma

PARAMETERS = {"T0_NS": 9.0, "TAU_NS": 0.8, "V1_MV": 1.0, "VOS_MV": 3.0, "E_PJ": 1.8, "VDD": 1.8}


def test_delay_law_known_answer():
    t50 = 9.0 - 0.8 * math.log(50)
    assert delay_law(9.0, t50) == pytest.approx((9.0, 0.8))
    assert law(9.0, 0.8, 1.0, 5.0) == pytest.approx(9.0 - 0.8 * math.log(5))
    assert law(9.0, 0.8, 1.0, -5.0) == law(9.0, 0.8, 1.0, 5.0)


@pytest.mark.parametrize("t_low, t_high", [(5.87, 9.0), (9.0, 9.0), (9.0, -1.0)])
def test_delay_law_refused(t_low, t_high):
    with pytest.raises(ModelError):
        delay_law(t_low, t_high)


def test_sigma_and_error():
    assert sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    assert sigma([3.0, 1.0, 2.0]) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        sigma([2.0])
    assert error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert error_pct(20.0, 10.0) == pytest.approx(100.0)
    with pytest.raises(ModelError):
        error_pct(9.0, 0.0)


def test_model_follows_its_law(tmp_path):
    printed = dict(icarus.run(SOURCES, "model_delay", PARAMETERS, tmp_path, "model_delay"))
    assert printed["model_tcq_1mv_ns"] == pytest.approx(9.0, abs=2e-3)
    assert printed["model_tcq_5mv_ns"] == pytest.approx(9.0 - 0.8 * math.log(5), abs=2e-3)
    assert printed["model_tcq_50mv_ns"] == pytest.approx(9.0 - 0.8 * math.log(50), abs=2e-3)


def test_model_refuses_missing_figure(tmp_path):
    given = {key: value for key, value in PARAMETERS.items() if key != "TAU_NS"}
    with pytest.raises(icarus.IcarusError):
        icarus.run(SOURCES, "model_delay", given, tmp_path, "model_delay")
