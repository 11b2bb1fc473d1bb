import numpy as np
import pytest

from firmloop.errors import MeasurementError
from firmloop.startup import startup_time

VOCM = 0.9
T0 = 1e-6


def start(time, delay, tau, final=VOCM):
    rising = np.clip(time - T0 - delay, 0, None)
    return final * (1 - np.exp(-rising / tau))


def record(delay=0.3e-6, tau_p=0.4e-6, tau_n=0.55e-6, stop=10e-6, final=VOCM):
    time = np.linspace(0, stop, 2001)
    return time, start(time, delay, tau_p, final), start(time, delay, tau_n, final)


def test_startup_time_of_exponential_outputs():
    time, outp, outn = record()
    # the slower output reaches 5 mV from its final value last
    expected = 0.3e-6 + 0.55e-6 * np.log(VOCM / 5e-3)
    assert startup_time(time, outp, outn, VOCM, T0) == pytest.approx(expected, abs=5e-9)


def test_startup_time_is_set_by_either_output():
    time, outp, outn = record()
    forward = startup_time(time, outp, outn, VOCM, T0)
    assert startup_time(time, outn, outp, VOCM, T0) == pytest.approx(forward, rel=1e-12)


def test_vocm_may_be_a_record():
    time, outp, outn = record()
    scalar = startup_time(time, outp, outn, VOCM, T0)
    assert startup_time(time, outp, outn, np.full(time.size, VOCM), T0) == pytest.approx(scalar)


def test_outputs_latched_at_ground_raise():
    time, outp, outn = record(final=0.0)
    with pytest.raises(MeasurementError, match="latched"):
        startup_time(time, outp, outn, VOCM, T0)


def test_outputs_latched_to_opposite_rails_raise():
    time, outp, _ = record(final=1.8)
    with pytest.raises(MeasurementError, match="latched"):
        startup_time(time, outp, np.zeros(time.size), VOCM, T0)


def test_outputs_still_moving_at_the_end_raise():
    time, outp, outn = record(tau_n=3e-6)
    with pytest.raises(MeasurementError, match="moves"):
        startup_time(time, outp, outn, VOCM, T0)


@pytest.mark.parametrize("ramp", [-1e-6, 9.9e-6, np.nan])
def test_ramp_start_outside_the_record_raises(ramp):
    time, outp, outn = record()
    with pytest.raises(MeasurementError):
        startup_time(time, outp, outn, VOCM, ramp)


def test_nan_in_outputs_raises():
    time, outp, outn = record()
    outn[1000] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        startup_time(time, outp, outn, VOCM, T0)


def test_outputs_already_settled_at_ramp_start_raise():
    time = np.linspace(0, 10e-6, 2001)
    flat = np.full(time.size, VOCM)
    with pytest.raises(MeasurementError, match="never leaves"):
        startup_time(time, flat, flat, VOCM, T0)
