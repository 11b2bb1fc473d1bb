import math

import numpy as np
import pytest
from scipy import signal

from firmloop.errors import MeasurementError
from firmloop.loopgain import margin
from firmloop.model import (
    AMPLIFIER_MAX_DB,
    AMPLIFIER_MAX_DEG,
    Amplifier,
    Feedback,
    Loop,
    ModelError,
    OutputImpedance,
    PinFilter,
    PinLoad,
    PinPath,
    fit_amplifier,
    fit_feedback,
    fit_output,
    fit_pin,
    pin_record,
)
from firmloop.screen import overshoot_from_margin

FREQ = np.logspace(2, 10, 401)
DENSE = np.logspace(2, 11, 9001)


def feedback_with_pole(b0, pole_hz, req_ohm=1e3):
    return Feedback(b0, req_ohm, 1 / (2 * np.pi * req_ohm * pole_hz))


def typical_amplifier(fz_hz=400e6):
    return Amplifier(a0=2000, fp1_hz=30e3, fp2_hz=150e6, fz_hz=fz_hz)


def first_order(f, corner_hz):
    return 1 / (1 + 1j * f / corner_hz)


TYPICAL_FEEDBACK = feedback_with_pole(0.5, 300e6)


# KNOWN MARGINS

@pytest.mark.parametrize(
    "second_pole, crossover_khz, pm_deg",
    [(4e3, 5.73, 34.7), (2e4, 9.10, 65.1)],
)
def test_spec_loop_margins(second_pole, crossover_khz, pm_deg):
    loop = Loop(Amplifier(1000, 10, second_pole), feedback_with_pole(1.0, 1e6))
    result = loop.margin()
    assert result.crossover_hz / 1e3 == pytest.approx(crossover_khz, abs=0.01)
    assert result.pm_deg == pytest.approx(pm_deg, abs=0.1)
    assert result.conditional == 0


def test_margin_at_a_chosen_crossover_is_a_sum_of_arctangents():
    crossover, fp1, fp2, fz, fb = 50e6, 30e3, 150e6, -400e6, 300e6
    ratios = [crossover / corner for corner in (fp1, fp2, fb)]
    a0 = math.prod(math.hypot(1, x) for x in ratios) / math.hypot(1, crossover / fz) / 0.5
    loop = Loop(Amplifier(a0, fp1, fp2, fz), feedback_with_pole(0.5, fb))
    expected = 180 + math.degrees(math.atan(crossover / fz) - sum(math.atan(x) for x in ratios))
    result = loop.margin()
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-5)
    assert result.pm_deg == pytest.approx(expected, abs=0.01)


def test_zero_adds_margin_in_the_left_half_plane_and_takes_it_in_the_right():
    margins = {
        fz: Loop(typical_amplifier(fz), TYPICAL_FEEDBACK).margin().pm_deg
        for fz in (400e6, math.inf, -400e6)
    }
    assert margins[400e6] > margins[math.inf] + 3
    assert margins[-400e6] < margins[math.inf] - 3


def test_model_margin_agrees_with_margin_of_its_own_gain_on_a_test_grid():
    loop = Loop(typical_amplifier(), TYPICAL_FEEDBACK)
    reference = margin(DENSE, loop.gain(DENSE))
    result = loop.margin()
    assert result.crossover_hz == pytest.approx(reference.crossover_hz, rel=1e-4)
    assert result.pm_deg == pytest.approx(reference.pm_deg, abs=0.01)


def test_low_loop_gain_has_no_margin_grid():
    loop = Loop(Amplifier(15, 30e3, 150e6), TYPICAL_FEEDBACK)
    with pytest.raises(ModelError, match=r"\|T\(0\)\|"):
        loop.margin()


# CLOSED LOOP

@pytest.mark.parametrize("b0, ideal", [(1 / 3, -2.0), (0.5, -1.0)])
def test_closed_loop_dc_gain(b0, ideal):
    loop = Loop(typical_amplifier(), feedback_with_pole(b0, 300e6))
    t0 = 2000 * b0
    assert loop.ideal_gain == pytest.approx(ideal, rel=1e-12)
    assert loop.final_value(0.02) == pytest.approx(0.02 * ideal * t0 / (1 + t0), rel=1e-12)
    assert loop.closed_loop(np.array([1e-3]))[0] == pytest.approx(ideal * t0 / (1 + t0), rel=1e-9)
    assert loop.step(1e-5, size=0.02) == pytest.approx(loop.final_value(0.02), rel=1e-12)


def test_first_order_step_and_settling():
    a0, b0, fp1 = 2000, 0.5, 30e3
    tau = 1 / (2 * np.pi * fp1 * (1 + a0 * b0))
    far = 1e6 / (2 * np.pi * tau)
    loop = Loop(Amplifier(a0, fp1, far), feedback_with_pole(b0, far))
    time = np.linspace(0, 10 * tau, 101)
    expected = loop.final_value() * (1 - np.exp(-time / tau))
    np.testing.assert_allclose(loop.step(time), expected, atol=1e-5)
    assert loop.overshoot() == 0.0
    assert loop.settling_time() == pytest.approx(tau * math.log(1000), rel=1e-5)
    assert loop.settling_time(0.01) == pytest.approx(tau * math.log(100), rel=1e-5)


@pytest.mark.parametrize("fp2", [3e6, 1e7, 3e7])
def test_near_second_order_overshoot_matches_margin(fp2):
    # With T0 = 1e4 and fp1 far below fp2 the loop is an integrator and one pole to about 1e-4.
    loop = Loop(Amplifier(2e4, 1e3, fp2), feedback_with_pole(0.5, 1e13))
    pm = loop.margin().pm_deg
    assert 25 < pm < 75
    assert loop.overshoot() == pytest.approx(overshoot_from_margin(pm), abs=1e-3)


@pytest.mark.parametrize("fz", [400e6, -400e6, math.inf])
def test_step_matches_rational_transfer_function(fz):
    loop = Loop(typical_amplifier(fz), feedback_with_pole(1 / 3, 300e6))

    # Polynomials in s/w with w = 2 pi 100 MHz, so the coefficients stay near one
    w = 2 * np.pi * 100e6

    def factor(corner_hz):
        return np.array([w / (2 * np.pi * corner_hz), 1.0])

    numerator = np.array([2000 / 3]) if math.isinf(fz) else 2000 / 3 * factor(fz)
    denominator = np.polymul(np.polymul(factor(30e3), factor(150e6)), factor(300e6))
    closed = signal.lti(loop.ideal_gain * numerator, np.polyadd(denominator, numerator))
    scaled_time = np.linspace(0, 30, 3001)
    _, expected = signal.step(closed, T=scaled_time)
    np.testing.assert_allclose(loop.step(scaled_time / w), expected, atol=1e-9)


def test_overshoot_and_settling_of_a_typical_loop():
    loop = Loop(Amplifier(2000, 30e3, 60e6, -400e6), TYPICAL_FEEDBACK)
    overshoot = loop.overshoot()
    assert 0.01 < overshoot < 0.2
    time = np.linspace(0, 100e-9, 20001)
    response = loop.step(time, size=0.02)
    final = loop.final_value(0.02)
    assert (response.min() - final) / abs(final) == pytest.approx(-overshoot, abs=1e-5)
    settle = loop.settling_time()
    outside = np.abs(response - final) > 1e-3 * abs(final)
    assert time[np.flatnonzero(outside)[-1]] <= settle <= time[np.flatnonzero(outside)[-1] + 1]


def test_step_scales_with_size():
    loop = Loop(typical_amplifier(), TYPICAL_FEEDBACK)
    time = np.linspace(0, 50e-9, 51)
    np.testing.assert_allclose(loop.step(time, size=-0.3), -0.3 * loop.step(time), rtol=1e-12)


def test_unstable_loop_has_no_settling_time():
    loop = Loop(Amplifier(1e4, 10, 1e4), feedback_with_pole(0.5, 1e4))
    assert loop.margin().pm_deg < 0
    with pytest.raises(ModelError, match="unstable"):
        loop.settling_time()


def test_unity_feedback_has_no_step_to_settle():
    loop = Loop(Amplifier(1000, 10, 2e4), feedback_with_pole(1.0, 1e6))
    with pytest.raises(ModelError, match="zero"):
        loop.overshoot()


def test_negative_step_time_raises():
    with pytest.raises(ModelError):
        Loop(typical_amplifier(), TYPICAL_FEEDBACK).step([0.0, -1e-9])


# AMPLIFIER FIT

@pytest.mark.parametrize("fz", [400e6, -400e6, math.inf])
def test_amplifier_fit_recovers_parameters(fz):
    true = typical_amplifier(fz)
    center = Loop(true, TYPICAL_FEEDBACK).margin().crossover_hz
    fit = fit_amplifier(FREQ, true.response(FREQ), center)
    model = fit.amplifier
    assert model.a0 == pytest.approx(2000, rel=1e-6)
    assert model.fp1_hz == pytest.approx(30e3, rel=1e-6)
    assert model.fp2_hz == pytest.approx(150e6, rel=1e-6)
    assert center / model.fz_hz == pytest.approx(center / fz, abs=1e-6)
    assert fit.max_db < 1e-6
    assert fit.max_deg < 1e-6


@pytest.mark.parametrize("fz", [300e6, math.inf])
@pytest.mark.parametrize("b0", [1 / 3, 0.5])
def test_effective_zero_absorbs_a_third_pole(fz, b0):
    feedback = feedback_with_pole(b0, 300e6)
    true = typical_amplifier(fz)
    third = 10 * Loop(true, feedback).margin().crossover_hz

    def amplifier(f):
        return true.response(f) * first_order(f, third)

    reference = margin(DENSE, amplifier(DENSE) * feedback.response(DENSE))
    fit = fit_amplifier(FREQ, amplifier(FREQ), reference.crossover_hz)
    result = Loop(fit.amplifier, feedback).margin()
    assert result.pm_deg == pytest.approx(reference.pm_deg, abs=1.0)
    assert result.crossover_hz == pytest.approx(reference.crossover_hz, rel=0.02)
    assert fit.amplifier.a0 == pytest.approx(2000, rel=1e-3)


def typical_center():
    return Loop(typical_amplifier(), TYPICAL_FEEDBACK).margin().crossover_hz


def test_notch_at_crossover_is_refused():
    center = typical_center()
    s = 1j * FREQ / center
    notch = (1 + s**2) / (1 + s / 5 + s**2)
    with pytest.raises(ModelError, match="off by"):
        fit_amplifier(FREQ, typical_amplifier().response(FREQ) * notch, center)


def test_fourth_pole_at_crossover_is_refused():
    center = typical_center()
    data = (typical_amplifier().response(FREQ) * first_order(FREQ, 10 * center)
            * first_order(FREQ, center))
    with pytest.raises(ModelError, match="off by") as refusal:
        fit_amplifier(FREQ, data, center)
    assert f"{AMPLIFIER_MAX_DB:g} dB and {AMPLIFIER_MAX_DEG:g} deg" in str(refusal.value)


def test_swapped_amplifier_arguments_raise():
    data = typical_amplifier().response(FREQ)
    with pytest.raises(ModelError, match="complex"):
        fit_amplifier(data, FREQ, typical_center())


def test_feedback_data_given_as_amplifier_raises():
    with pytest.raises(ModelError, match=r"\|A\|"):
        fit_amplifier(FREQ, TYPICAL_FEEDBACK.response(FREQ), typical_center())


def test_negated_amplifier_raises():
    with pytest.raises(ModelError, match="phase"):
        fit_amplifier(FREQ, -typical_amplifier().response(FREQ), typical_center())


def test_amplifier_truncated_below_the_window_raises():
    center = typical_center()
    keep = FREQ < center / 2
    with pytest.raises(ModelError, match="span"):
        fit_amplifier(FREQ[keep], typical_amplifier().response(FREQ[keep]), center)


def test_too_few_amplifier_points_raise():
    freq = np.logspace(2, 10, 12)
    with pytest.raises(ModelError, match="points"):
        fit_amplifier(freq, typical_amplifier().response(freq), typical_center())


def test_nan_in_amplifier_data_raises():
    data = typical_amplifier().response(FREQ)
    data[200] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        fit_amplifier(FREQ, data, typical_center())


def test_amplifier_frequency_not_rising_raises():
    freq = FREQ.copy()
    freq[[100, 101]] = freq[[101, 100]]
    with pytest.raises(ModelError, match="rising"):
        fit_amplifier(freq, typical_amplifier().response(FREQ), typical_center())


def test_fit_stopped_by_evaluation_limit_is_refused(monkeypatch):
    monkeypatch.setattr("firmloop.model.MAX_EVALUATIONS", 2)
    true = typical_amplifier()
    with pytest.raises(ModelError, match="converge"):
        fit_amplifier(FREQ, true.response(FREQ) * first_order(FREQ, 300e6), typical_center())


# FEEDBACK FIT

@pytest.mark.parametrize("b0", [1 / 3, 0.5])
def test_feedback_fit_recovers_divider_and_time_constant(b0):
    rin = 3e3
    tau = 1 / (2 * np.pi * 300e6)
    ratio = b0 / (1 + 2j * np.pi * FREQ * tau)
    fit = fit_feedback(FREQ, ratio, rin, typical_center())
    assert fit.feedback.b0 == pytest.approx(b0, rel=1e-9)
    assert fit.feedback.req_ohm == pytest.approx(rin * (1 - b0), rel=1e-9)
    assert fit.feedback.csum_f == pytest.approx(tau / (rin * (1 - b0)), rel=1e-6)
    assert fit.feedback.pole_hz == pytest.approx(300e6, rel=1e-6)
    assert fit.max_db < 1e-6
    assert fit.max_deg < 1e-6


def test_feedback_with_a_zero_near_crossover_is_refused():
    center = typical_center()
    ratio = TYPICAL_FEEDBACK.response(FREQ) / first_order(FREQ, 3 * center)
    with pytest.raises(ModelError, match="off by"):
        fit_feedback(FREQ, ratio, 2e3, center)


def test_amplifier_data_given_as_feedback_raises():
    with pytest.raises(ModelError, match=r"outside \(0, 1\)"):
        fit_feedback(FREQ, typical_amplifier().response(FREQ), 2e3, typical_center())


def test_negated_feedback_raises():
    with pytest.raises(ModelError, match="phase"):
        fit_feedback(FREQ, -TYPICAL_FEEDBACK.response(FREQ), 2e3, typical_center())


def test_nan_in_feedback_data_raises():
    ratio = TYPICAL_FEEDBACK.response(FREQ)
    ratio[0] = np.nan
    with pytest.raises(ModelError, match="non-finite"):
        fit_feedback(FREQ, ratio, 2e3, typical_center())


def test_feedback_frequency_not_rising_raises():
    freq = FREQ[::-1]
    with pytest.raises(ModelError, match="rising"):
        fit_feedback(freq, TYPICAL_FEEDBACK.response(FREQ), 2e3, typical_center())


def test_feedback_lengths_differ_raise():
    with pytest.raises(ModelError):
        fit_feedback(FREQ, TYPICAL_FEEDBACK.response(FREQ[:-1]), 2e3, typical_center())


# TEST PINS

def second_order_loop(pin=None):
    # T0 = 1e4 with fp1 far below fp2, so the loop is an integrator and one pole.
    return Loop(Amplifier(2e4, 1e3, 1e7), feedback_with_pole(0.5, 1e13), pin)


def pin_step_by_scipy(loop, tau, time):
    """The closed loop times g0 / (1 + s tau), as polynomials in s/w with w = 2 pi 10 MHz."""
    w = 2 * np.pi * 10e6

    def factor(corner_hz):
        return np.array([w / (2 * np.pi * corner_hz), 1.0])

    numerator = np.array([loop.amplifier.a0 * loop.feedback.b0])
    denominator = np.polymul(np.polymul(factor(loop.amplifier.fp1_hz), factor(loop.amplifier.fp2_hz)),
                             factor(loop.feedback.pole_hz))
    closed = signal.lti(loop.ideal_gain * loop.pin.gain * numerator,
                        np.polymul(np.polyadd(denominator, numerator), [w * tau, 1.0]))
    _, response = signal.step(closed, T=time * w)
    return response


@pytest.mark.parametrize("tau", [0.3e-9, 3e-9, 10e-9])
def test_pin_step_and_overshoot_match_scipy(tau):
    loop = second_order_loop(PinFilter(0.999, tau))
    time = np.linspace(0, 300e-9, 30001)
    expected = pin_step_by_scipy(loop, tau, time)
    np.testing.assert_allclose(loop.step(time, at_pins=True), expected, atol=1e-8)
    final = loop.final_value(at_pins=True)
    assert loop.step(5e-6, at_pins=True) == pytest.approx(final, rel=1e-9)
    dense_overshoot = (expected.min() - final) / final
    assert loop.overshoot(at_pins=True) == pytest.approx(dense_overshoot, abs=1e-6)


def test_pin_pole_hides_overshoot():
    bare = second_order_loop().overshoot()
    readings = [second_order_loop(PinFilter(1.0, tau)).overshoot(at_pins=True)
                for tau in (1e-12, 3e-9, 10e-9)]
    assert readings[0] == pytest.approx(bare, abs=1e-6)
    assert bare > readings[1] > readings[2]


def test_pin_filter_leaves_the_margin_and_the_output_alone():
    bare = second_order_loop()
    pinned = second_order_loop(PinFilter(0.99, 5e-9))
    assert pinned.margin().pm_deg == bare.margin().pm_deg
    assert pinned.overshoot() == bare.overshoot()
    assert pinned.final_value(at_pins=True) == pytest.approx(0.99 * bare.final_value(), rel=1e-12)


def test_loop_without_pin_filter_cannot_read_the_pins():
    with pytest.raises(ModelError, match="no pin filter"):
        second_order_loop().overshoot(at_pins=True)


@pytest.mark.parametrize("tau", [-1e-9, 0.0, math.nan, math.inf])
def test_pin_time_constant_must_be_finite_and_positive(tau):
    with pytest.raises(ModelError, match="time constant"):
        PinFilter(0.999, tau)


@pytest.mark.parametrize("gain", [0.0, 1.01, math.nan])
def test_pin_gain_must_be_a_fraction(gain):
    with pytest.raises(ModelError, match="gain"):
        PinFilter(gain, 1e-9)


# PIN FIT

@pytest.mark.parametrize("tau", [0.25e-9, 2.5e-9])
def test_pin_fit_recovers_gain_and_time_constant(tau):
    ratio = PinFilter(0.9996, tau).response(FREQ)
    fit = fit_pin(FREQ, ratio, typical_center())
    assert fit.pin.gain == pytest.approx(0.9996, rel=1e-9)
    assert fit.pin.tau_s == pytest.approx(tau, rel=1e-6)
    assert fit.max_db < 1e-6
    assert fit.max_deg < 1e-6


def test_second_pin_pole_near_crossover_is_refused():
    center = typical_center()
    ratio = PinFilter(1.0, 1 / (2 * np.pi * center)).response(FREQ) * first_order(FREQ, center)
    with pytest.raises(ModelError, match="off by"):
        fit_pin(FREQ, ratio, center)


def test_nan_in_pin_ratio_raises():
    ratio = PinFilter(1.0, 1e-9).response(FREQ)
    ratio[150] = np.nan
    with pytest.raises(ModelError, match="non-finite"):
        fit_pin(FREQ, ratio, typical_center())


def test_negated_pin_ratio_raises():
    with pytest.raises(ModelError, match="phase"):
        fit_pin(FREQ, -PinFilter(1.0, 1e-9).response(FREQ), typical_center())


def test_pin_ratio_above_one_raises():
    with pytest.raises(ModelError, match=r"outside \(0, 1\]"):
        fit_pin(FREQ, 2 * PinFilter(1.0, 1e-9).response(FREQ), typical_center())


def test_truncated_pin_ratio_raises():
    keep = FREQ < typical_center()
    with pytest.raises(ModelError, match="span"):
        fit_pin(FREQ[keep], PinFilter(1.0, 1e-9).response(FREQ[keep]), typical_center())


# PIN PATH AND LOAD

def test_pin_path_from_two_loads():
    ohm, parasitic = 250.0, 60e-15
    low = PinFilter(0.9997, ohm * (1e-12 + parasitic))
    high = PinFilter(0.9997, ohm * (10e-12 + parasitic))
    path = PinPath.from_filters(low, high, 1e-12, 10e-12)
    assert path.ohm == pytest.approx(ohm, rel=1e-12)
    assert path.parasitic_f == pytest.approx(parasitic, rel=1e-9)
    assert path.filter(5e-12).tau_s == pytest.approx(ohm * (5e-12 + parasitic), rel=1e-12)


def test_pin_path_with_falling_time_constant_raises():
    with pytest.raises(ModelError, match="not above"):
        PinPath.from_filters(PinFilter(1.0, 2e-9), PinFilter(1.0, 1e-9), 1e-12, 10e-12)


def test_pin_path_with_loads_out_of_order_raises():
    with pytest.raises(ModelError, match="rising"):
        PinPath.from_filters(PinFilter(1.0, 1e-9), PinFilter(1.0, 2e-9), 10e-12, 1e-12)


# STEP BY MODES

@pytest.mark.parametrize("fz", [400e6, -400e6, math.inf])
def test_step_by_modes_matches_the_matrix_exponential(monkeypatch, fz):
    loop = Loop(typical_amplifier(fz), TYPICAL_FEEDBACK, PinFilter(0.999, 2e-9))
    time = np.linspace(0, 100e-9, 501)
    by_modes = loop.step(time, at_pins=True)
    monkeypatch.setattr("firmloop.model.MAX_MODE_CONDITION", 0.0)
    np.testing.assert_allclose(by_modes, loop.step(time, at_pins=True), rtol=0, atol=1e-12)


def test_critically_damped_loop_steps_as_its_transfer_function():
    # An integrator and one pole with the crossover at a quarter of the pole: the closed loop has
    # two nearly equal real poles, where the modes are least independent.
    fp2 = 4 * 0.5 * 2e4 * 1e3
    loop = Loop(Amplifier(2e4, 1e3, fp2), feedback_with_pole(0.5, 1e13))
    w = 2 * np.pi * fp2
    denominator = np.polymul(np.polymul([w / (2 * np.pi * 1e3), 1.0], [1.0, 1.0]), [fp2 / 1e13, 1.0])
    closed = signal.lti([loop.ideal_gain * 1e4], np.polyadd(denominator, [1e4]))
    scaled_time = np.linspace(0, 40, 2001)
    _, expected = signal.step(closed, T=scaled_time)
    np.testing.assert_allclose(loop.step(scaled_time / w), expected, atol=1e-9)
    assert loop.overshoot() < 1e-3


# OUTPUT LOAD

TYPICAL_PATH = PinPath(0.9997, 250.0, 60e-15)
TYPICAL_OUTPUT = OutputImpedance(350.0, 130e6)


def thevenin_amplifier(load_f, path=TYPICAL_PATH, output=TYPICAL_OUTPUT, fz_hz=400e6):
    """An open-circuit amplifier behind Zout, loaded by the pin branch at load_f."""
    unloaded = typical_amplifier(fz_hz).response(FREQ)
    return unloaded / (1 + output.response(FREQ) * path.admittance(FREQ, load_f))


def test_pin_load_moves_a_thevenin_amplifier_exactly():
    load = PinLoad(TYPICAL_OUTPUT, TYPICAL_PATH, 1e-12, 15e-12)
    np.testing.assert_allclose(thevenin_amplifier(1e-12) * load.response(FREQ), thevenin_amplifier(15e-12),
                               rtol=1e-12)


def test_pin_load_sections_multiply_to_its_response():
    load = PinLoad(TYPICAL_OUTPUT, TYPICAL_PATH, 1e-12, 20e-12)
    s = 2j * np.pi * FREQ
    product = np.prod([(1 + s * zero) / (1 + s * pole) for zero, pole in load.sections()], axis=0)
    np.testing.assert_allclose(product, load.response(FREQ), rtol=1e-10)
    assert len(load.sections()) == 3


def test_pin_load_at_its_own_load_changes_nothing():
    base = Loop(typical_amplifier(), TYPICAL_FEEDBACK, PinFilter(0.9997, 0.3e-9))
    same = Loop(base.amplifier, base.feedback, base.pin, PinLoad(TYPICAL_OUTPUT, TYPICAL_PATH, 1e-12, 1e-12))
    assert same.margin().pm_deg == pytest.approx(base.margin().pm_deg, abs=1e-3)
    time = np.linspace(0, 60e-9, 301)
    np.testing.assert_allclose(same.step(time, at_pins=True), base.step(time, at_pins=True), atol=1e-10)


@pytest.mark.parametrize("load_f", [5e-12, 20e-12])
def test_loaded_margin_is_the_margin_of_the_moved_gain(load_f):
    load = PinLoad(TYPICAL_OUTPUT, TYPICAL_PATH, 1e-12, load_f)
    loop = Loop(typical_amplifier(), TYPICAL_FEEDBACK, None, load)
    reference = margin(DENSE, typical_amplifier().response(DENSE) * TYPICAL_FEEDBACK.response(DENSE)
                       * load.response(DENSE))
    result = loop.margin()
    assert result.pm_deg == pytest.approx(reference.pm_deg, abs=0.01)
    assert result.crossover_hz == pytest.approx(reference.crossover_hz, rel=1e-4)


def test_heavier_pin_load_lowers_the_crossover_and_its_doublet_takes_margin_first():
    def loaded(load_f):
        return Loop(typical_amplifier(), TYPICAL_FEEDBACK, None,
                    PinLoad(TYPICAL_OUTPUT, TYPICAL_PATH, 1e-12, load_f)).margin()
    light, middle, heavy = loaded(1e-12), loaded(5e-12), loaded(20e-12)
    assert light.crossover_hz > middle.crossover_hz > heavy.crossover_hz
    assert middle.pm_deg < light.pm_deg - 1


def test_loaded_step_matches_the_rational_transfer_function():
    load = PinLoad(TYPICAL_OUTPUT, TYPICAL_PATH, 1e-12, 10e-12)
    pin = TYPICAL_PATH.filter(10e-12)
    amplifier, feedback = typical_amplifier(), feedback_with_pole(0.5, 300e6)
    loop = Loop(amplifier, feedback, pin, load)

    # Polynomials in s/w with w = 2 pi 100 MHz
    w = 2 * np.pi * 100e6

    def factor(tau):
        return np.array([w * tau, 1.0])

    def corner(hz):
        return factor(1 / (2 * np.pi * hz))

    zeros = [tau for tau, _ in load.sections()]
    poles = [tau for _, tau in load.sections()]
    forward = 2000 * np.polymul(corner(amplifier.fz_hz), np.polymul(np.polymul(*map(factor, zeros[:2])),
                                                                       factor(zeros[2])))
    lags = np.polymul(np.polymul(corner(amplifier.fp1_hz), corner(amplifier.fp2_hz)),
                      np.polymul(np.polymul(*map(factor, poles[:2])), factor(poles[2])))
    loop_denominator = np.polymul(lags, corner(feedback.pole_hz))
    closed = np.polyadd(loop_denominator, 0.5 * forward)
    numerator = -(1 - 0.5) * forward
    at_pins = signal.lti(pin.gain * numerator, np.polymul(closed, factor(pin.tau_s)))
    scaled_time = np.linspace(0, 40, 4001)
    _, expected = signal.step(at_pins, T=scaled_time)
    np.testing.assert_allclose(loop.step(scaled_time / w, at_pins=True), expected, atol=1e-8)


def test_pin_load_without_capacitance_raises():
    with pytest.raises(ModelError, match="no capacitance"):
        PinLoad(TYPICAL_OUTPUT, PinPath(1.0, 250.0, 0.0), 0.0, 1e-12)


@pytest.mark.parametrize("ohm, pole", [(0.0, 1e8), (300.0, -1e8), (math.nan, 1e8), (300.0, math.inf)])
def test_output_impedance_must_be_finite_and_positive(ohm, pole):
    with pytest.raises(ModelError, match="output impedance"):
        OutputImpedance(ohm, pole)


# OUTPUT FIT

@pytest.mark.parametrize("ohm, pole", [(300.0, 150e6), (450.0, 90e6)])
def test_output_fit_recovers_the_impedance_from_two_loads(ohm, pole):
    output = OutputImpedance(ohm, pole)
    ratio = (thevenin_amplifier(20e-12, output=output) / thevenin_amplifier(1e-12, output=output))
    fit = fit_output(FREQ, ratio, TYPICAL_PATH, 1e-12, 20e-12, 30e6)
    assert fit.output.ohm == pytest.approx(ohm, rel=1e-6)
    assert fit.output.pole_hz == pytest.approx(pole, rel=1e-6)
    assert fit.max_deg < 1e-6


def test_output_with_a_second_pole_near_the_crossover_is_refused():
    s = 2j * np.pi * FREQ
    zout = TYPICAL_OUTPUT.response(FREQ) / (1 + s / (2 * np.pi * 30e6)) ** 2

    def loaded(load_f):
        return 1 / (1 + zout * TYPICAL_PATH.admittance(FREQ, load_f))

    with pytest.raises(ModelError, match="output fit is off"):
        fit_output(FREQ, loaded(20e-12) / loaded(1e-12), TYPICAL_PATH, 1e-12, 20e-12, 30e6)


def test_output_fit_with_no_load_change_raises():
    with pytest.raises(ModelError, match="does not change"):
        fit_output(FREQ, np.ones_like(FREQ, dtype=complex), TYPICAL_PATH, 1e-12, 20e-12, 30e6)


def test_output_fit_of_a_garbled_ratio_raises():
    ratio = thevenin_amplifier(20e-12) / thevenin_amplifier(1e-12)
    ratio[200] = np.nan
    with pytest.raises(ModelError, match="non-finite"):
        fit_output(FREQ, ratio, TYPICAL_PATH, 1e-12, 20e-12, 30e6)


def test_pin_admittance_is_a_capacitor_below_its_pole_and_the_resistor_above():
    low, high = np.array([1e4]), np.array([1e12])
    total = 5e-12 + TYPICAL_PATH.parasitic_f
    assert TYPICAL_PATH.admittance(low, 5e-12)[0] == pytest.approx(2j * np.pi * 1e4 * total, rel=1e-4)
    assert TYPICAL_PATH.admittance(high, 5e-12)[0].real == pytest.approx(1 / TYPICAL_PATH.ohm, rel=1e-3)


# TESTER'S RECORD

def test_pin_record_read_as_a_tester_gives_the_overshoot_at_the_pins():
    from firmloop.reading import read_pins

    loop = Loop(Amplifier(2000, 30e3, 60e6, -400e6), TYPICAL_FEEDBACK, PinFilter(0.999, 2e-9))
    time, vtst, vin = pin_record(loop, -0.15, 25e-9, 225e-9, 0.05e-9)
    reading = read_pins(time, vtst, vin, 25e-9)
    assert reading.overshoot == pytest.approx(loop.overshoot(at_pins=True), abs=1e-4)
    assert reading.expected == pytest.approx(0.15)
    assert reading.step_error == pytest.approx(loop.final_value(-0.15, at_pins=True) / 0.15 - 1, abs=1e-6)
    assert vtst[time <= 25e-9] == pytest.approx(0.0)


@pytest.mark.parametrize("edge, stop, sample", [(0.0, 1e-7, 1e-11), (2e-7, 1e-7, 1e-11), (1e-8, 1e-7, 0.0)])
def test_pin_record_needs_its_edge_inside_it(edge, stop, sample):
    with pytest.raises(ModelError, match="edge"):
        pin_record(second_order_loop(PinFilter(1.0, 1e-9)), 0.1, edge, stop, sample)
