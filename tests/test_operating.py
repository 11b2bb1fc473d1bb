import numpy as np
import pytest

from firmloop.errors import MeasurementError
from firmloop.operating import check_outputs


def test_outputs_near_vocm_pass():
    check_outputs(0.93, 0.87, 0.9)
    check_outputs(np.array([0.949]), np.array([0.851]), np.array([0.9]))


@pytest.mark.parametrize("outp, outn", [(0.96, 0.9), (0.9, 0.84), (0.0, 1.8), (1.8, 0.0)])
def test_output_away_from_vocm_raises(outp, outn):
    with pytest.raises(MeasurementError, match="from vocm"):
        check_outputs(outp, outn, 0.9)


def test_tolerance_is_adjustable():
    check_outputs(0.97, 0.9, 0.9, tolerance=0.08)
    with pytest.raises(MeasurementError):
        check_outputs(0.93, 0.9, 0.9, tolerance=0.02)


@pytest.mark.parametrize("value", [np.nan, np.inf, "0.9x", np.array([0.9, 0.9]), 0.9 + 0.1j])
def test_garbled_values_raise(value):
    with pytest.raises(MeasurementError):
        check_outputs(value, 0.9, 0.9)
