import numpy as np
import pytest
from scipy.optimize import brentq

from firmloop.errors import MeasurementError
from firmloop.loopgain import (
    LoopResult,
    current_ratio,
    feedback_factor,
    gain_margin,
    loop_gain,
    margin,
    tian_margin,
    voltage_ratio,
    worst_loop,
)


# SMALL-SIGNAL NETWORKS

class Network:
    """Nodal admittance matrix at one complex frequency; node "0" is ground."""

    def __init__(self, nodes):
        self.index = {name: k for k, name in enumerate(nodes)}
        self.matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def admittance(self, a, b, y):
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p != "0" and q != "0":
                self.matrix[self.index[p], self.index[q]] += sign * y

    def transconductance(self, out, control, gm):
        # current gm * v(control) leaves node out towards ground
        self.matrix[self.index[out], self.index[control]] += gm

    def solve(self, currents):
        rhs = np.zeros(len(self.index), dtype=complex)
        for node, current in currents.items():
            rhs[self.index[node]] += current
        return dict(zip(self.index, np.linalg.solve(self.matrix, rhs)))

    def tian_run(self, vi, ii, d="d", l="l"):
        """v(l) and i(vtian) with vtian l d ac vi and itian 0 l ac ii inserted."""
        size = len(self.index)
        matrix = np.zeros((size + 1, size + 1), dtype=complex)
        matrix[:size, :size] = self.matrix
        rhs = np.zeros(size + 1, dtype=complex)
        # i(vtian) flows into l, through the source, and out into d
        matrix[self.index[l], size] += 1
        matrix[self.index[d], size] -= 1
        matrix[size, self.index[l]] = 1
        matrix[size, self.index[d]] = -1
        rhs[size] = vi
        rhs[self.index[l]] += ii
        solution = np.linalg.solve(matrix, rhs)
        return solution[self.index[l]], solution[size]


def probe(build, freq):
    """vx of the voltage run and ix of the current run over a sweep."""
    vx_v = np.empty(freq.size, dtype=complex)
    ix_i = np.empty(freq.size, dtype=complex)
    for k, f in enumerate(freq):
        network = build(2j * np.pi * f)
        vx_v[k], _ = network.tian_run(1, 0)
        _, ix_i[k] = network.tian_run(0, 1)
    return vx_v, ix_i


def amplifier_model(gain, zo, zl):
    """v(d) = -gain v(l) behind zo, load zl at l."""
    network = Network(["d", "l"])
    network.admittance("d", "0", 1 / zo)
    network.transconductance("d", "l", gain / zo)
    network.admittance("l", "0", 1 / zl)
    return network


def model_probe(gain, zo, zl):
    """Both Tian runs of the amplifier model at every point of a sweep."""
    gain, zo, zl = np.broadcast_arrays(*np.atleast_1d(gain, zo, zl))
    runs = np.empty((4, gain.size), dtype=complex)
    for k in range(gain.size):
        network = amplifier_model(gain[k], zo[k], zl[k])
        runs[0, k], runs[1, k] = network.tian_run(1, 0)
        runs[2, k], runs[3, k] = network.tian_run(0, 1)
    vx_v, ix_v, vx_i, ix_i = runs
    return vx_v, ix_v, vx_i, ix_i


def transistor_loop(s, feedforward=0.0, bridge=0.0):
    """Common-source stage at d, load at l, divider from l back to its gate g."""
    network = Network(["g", "d", "l"])
    network.admittance("g", "0", 1 / 10e3 + s * 50e-15)
    network.admittance("d", "0", 1 / 20e3 + s * 20e-15)
    network.admittance("l", "0", 1 / 5e3 + s * 2e-12)
    network.admittance("l", "g", 1 / 10e3)
    network.admittance("g", "d", feedforward)
    network.admittance("d", "l", bridge)
    network.transconductance("d", "g", 2e-3)
    return network


def gm_return_ratio(s):
    """Bode return ratio of the transconductor with the probe closed, d and l one node."""
    network = Network(["g", "d"])
    network.admittance("g", "0", 1 / 10e3 + s * 50e-15)
    network.admittance("d", "0", 1 / 20e3 + s * 20e-15)
    network.admittance("d", "0", 1 / 5e3 + s * 2e-12)
    network.admittance("d", "g", 1 / 10e3)
    # the transconductor is driven by a unit test voltage instead of v(g)
    voltages = network.solve({"d": -2e-3})
    return -voltages["g"]


def two_port(build, s):
    """y parameters of the network seen from d and l with the probe removed."""
    y = np.empty((2, 2), dtype=complex)
    for column, driven in enumerate(("d", "l")):
        network = build(s)
        size = len(network.index)
        matrix = np.zeros((size + 2, size + 2), dtype=complex)
        matrix[:size, :size] = network.matrix
        rhs = np.zeros(size + 2, dtype=complex)
        for row, port in enumerate(("d", "l")):
            matrix[network.index[port], size + row] = -1
            matrix[size + row, network.index[port]] = 1
            rhs[size + row] = 1.0 if port == driven else 0.0
        solution = np.linalg.solve(matrix, rhs)
        y[:, column] = solution[size:]
    return y


def spec_loop(freq, second_pole):
    s = 2j * np.pi * freq
    return 1000 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * second_pole))
                   * (1 + s / (2 * np.pi * 1e6)))


def pole_zero_phase(freq, poles=(), zeros=()):
    phase = sum(np.arctan(freq / z) for z in zeros) - sum(np.arctan(freq / p) for p in poles)
    return np.degrees(phase)


SWEEP = np.logspace(0, 8, 801)


# TIAN FORMULA AGAINST NETWORKS

def test_unilateral_probe_returns_loaded_gain():
    freq = np.logspace(2, 9, 29)
    s = 2j * np.pi * freq
    gain = 300 / (1 + s / (2 * np.pi * 1e5))
    zo = 1 / (1 / 4e3 + s * 0.3e-12)
    zl = 1 / (1 / 6e3 + s * 1.5e-12)
    vx_v, _, _, ix_i = model_probe(gain, zo, zl)
    expected = gain * zl / (zl + zo)
    np.testing.assert_allclose(loop_gain(vx_v, ix_i), expected, rtol=1e-9)


def test_voltage_and_current_ratios_of_the_unilateral_model():
    gain, zo, zl = 80.0 - 20j, 3e3 + 500j, 7e3 - 2e3j
    vx_v, _, _, ix_i = model_probe(gain, zo, zl)
    assert voltage_ratio(vx_v)[0] == pytest.approx(gain + zo / zl, rel=1e-12)
    assert current_ratio(ix_i)[0] == pytest.approx(zl * (1 + gain) / zo, rel=1e-12)


def test_loop_gain_closes_to_one_plus_vx_minus_ix():
    vx_v, ix_i = probe(transistor_loop, np.logspace(3, 9, 13))
    loop = loop_gain(vx_v, ix_i)
    np.testing.assert_allclose(1 / (1 + loop), 1 + vx_v - ix_i, rtol=1e-9)


def test_loop_without_feedforward_equals_return_ratio_of_transconductor():
    freq = np.logspace(3, 10, 29)
    vx_v, ix_i = probe(transistor_loop, freq)
    expected = np.array([gm_return_ratio(2j * np.pi * f) for f in freq])
    np.testing.assert_allclose(loop_gain(vx_v, ix_i), expected, rtol=1e-9)


def test_feedforward_loop_matches_two_port_return_ratio():
    freq = np.logspace(3, 10, 29)

    def build(s):
        return transistor_loop(s, feedforward=1 / 30e3 + s * 40e-15)

    vx_v, ix_i = probe(build, freq)
    measured = loop_gain(vx_v, ix_i)
    expected = []
    for f in freq:
        y = two_port(build, 2j * np.pi * f)
        assert abs(y[1, 0]) > 1e-6
        expected.append((y[0, 1] - y[1, 0]) / (y[0, 0] + y[1, 1] + 2 * y[1, 0]))
    np.testing.assert_allclose(measured, expected, rtol=1e-9)

    # the local loop through the feed-forward path is not part of T
    gm_alone = np.array([gm_return_ratio(2j * np.pi * f) for f in freq])
    assert np.max(np.abs(measured / gm_alone - 1)) > 0.1


def test_admittance_across_the_cut_leaves_loop_gain_unchanged():
    freq = np.logspace(3, 10, 15)
    plain = loop_gain(*probe(transistor_loop, freq))
    bridged = loop_gain(*probe(lambda s: transistor_loop(s, bridge=1 / 700 + s * 3e-12), freq))
    np.testing.assert_allclose(bridged, plain, rtol=1e-9)


# KNOWN MARGINS

@pytest.mark.parametrize(
    "second_pole, crossover_khz, pm_deg",
    [(4e3, 5.73, 34.7), (2e4, 9.10, 65.1)],
)
def test_spec_loop_margins_from_loop_gain(second_pole, crossover_khz, pm_deg):
    result = margin(SWEEP, spec_loop(SWEEP, second_pole))
    assert result.crossover_hz / 1e3 == pytest.approx(crossover_khz, abs=0.01)
    assert result.pm_deg == pytest.approx(pm_deg, abs=0.1)
    assert result.conditional == 0


@pytest.mark.parametrize(
    "second_pole, crossover_khz, pm_deg",
    [(4e3, 5.73, 34.7), (2e4, 9.10, 65.1)],
)
def test_spec_loop_margins_through_unilateral_probe(second_pole, crossover_khz, pm_deg):
    s = 2j * np.pi * SWEEP
    zo = 1 / (1 / 2e3 + s * 1e-12)
    zl = 1 / (1 / 10e3 + s * 5e-9)
    gain = spec_loop(SWEEP, second_pole) * (zl + zo) / zl
    vx_v, _, _, ix_i = model_probe(gain, zo, zl)
    result = tian_margin(SWEEP, vx_v, ix_i)
    assert result.crossover_hz / 1e3 == pytest.approx(crossover_khz, abs=0.01)
    assert result.pm_deg == pytest.approx(pm_deg, abs=0.1)


@pytest.mark.parametrize(
    "second_pole, crossover_khz, pm_deg",
    [(4e3, 5.73, 34.7), (2e4, 9.10, 65.1)],
)
def test_spec_loop_margins_through_bilateral_probe(second_pole, crossover_khz, pm_deg):
    s = 2j * np.pi * SWEEP
    loop = spec_loop(SWEEP, second_pole)
    y11 = 1 / 2e3 + s * 1e-12
    y22 = 1 / 10e3 + s * 5e-9
    y21 = -1 / 200e3 - s * 0.2e-12
    y12 = y21 + loop * (y11 + y22 + 2 * y21)
    vx_v = np.empty(SWEEP.size, dtype=complex)
    ix_i = np.empty(SWEEP.size, dtype=complex)
    for k in range(SWEEP.size):
        network = Network(["d", "l"])
        network.matrix[:] = [[y11[k], y12[k]], [y21[k], y22[k]]]
        vx_v[k], _ = network.tian_run(1, 0)
        _, ix_i[k] = network.tian_run(0, 1)
    result = tian_margin(SWEEP, vx_v, ix_i)
    assert result.crossover_hz / 1e3 == pytest.approx(crossover_khz, abs=0.01)
    assert result.pm_deg == pytest.approx(pm_deg, abs=0.1)


def test_crossover_lies_on_unity_of_interpolated_gain():
    loop = spec_loop(SWEEP, 4e3)
    result = margin(SWEEP, loop)
    gain = np.interp(np.log(result.crossover_hz), np.log(SWEEP), np.log(np.abs(loop)))
    assert abs(gain) < 1e-6


def test_last_unity_crossing_sets_the_margin():
    def dipping_loop(freq):
        s = 2j * np.pi * freq
        return (1000 * (1 + s / (2 * np.pi * 2e4)) ** 2
                / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 1e6)) ** 3))

    loop = dipping_loop(SWEEP)
    assert np.count_nonzero(np.diff(np.abs(loop) >= 1)) == 3

    result = margin(SWEEP, loop)
    exact = brentq(lambda f: abs(dipping_loop(f)) - 1, 1e6, 1e8)
    assert result.crossover_hz == pytest.approx(exact, rel=1e-3)
    phase = pole_zero_phase(result.crossover_hz, poles=(10, 1e6, 1e6, 1e6), zeros=(2e4, 2e4))
    assert result.pm_deg == pytest.approx(180 + phase, abs=0.2)
    assert result.conditional == 0


def test_conditionally_stable_loop_counts_both_crossings():
    freq = np.logspace(-2, 9, 1101)
    s = 2j * np.pi * freq
    loop = (1e9 * (1 + s / (2 * np.pi * 1e3)) ** 2
            / ((1 + s / (2 * np.pi * 10)) ** 3 * (1 + s / (2 * np.pi * 1e7)) ** 2))
    result = margin(freq, loop)
    assert result.crossover_hz == pytest.approx(1e6, rel=0.05)
    assert result.pm_deg > 60
    assert result.conditional == 2


def test_phase_dip_where_gain_is_below_unity_is_not_conditional():
    freq = np.logspace(0, 8, 801)
    x = np.log10(freq)
    log_gain = np.interp(x, [0, 2, 3, 4, 5, 6, 8], [3, 2, -0.5, -0.5, 1, 0, -2])
    phase = np.interp(x, [0, 2, 3, 3.5, 4, 5, 6, 8], [0, -90, -150, -200, -150, -100, -120, -200])
    loop = 10**log_gain * np.exp(1j * np.radians(phase))
    result = margin(freq, loop)
    assert result.crossover_hz == pytest.approx(1e6, rel=1e-6)
    assert result.pm_deg == pytest.approx(60.0, abs=1e-6)
    assert result.conditional == 0

    raised = 10 ** (log_gain + 1.0) * np.exp(1j * np.radians(phase))
    assert margin(freq, raised).conditional == 2


def test_phase_past_minus_180_above_crossover_is_not_conditional():
    freq = np.logspace(0, 9, 901)
    loop = spec_loop(freq, 4e3)
    assert np.degrees(np.angle(loop[-1])) > 0
    assert margin(freq, loop).conditional == 0


def test_unstable_loop_gives_negative_margin():
    freq = np.logspace(0, 8, 801)
    s = 2j * np.pi * freq
    loop = 1e4 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 1e4)) ** 3)
    result = margin(freq, loop)
    phase = pole_zero_phase(result.crossover_hz, poles=(10, 1e4, 1e4, 1e4))
    assert result.pm_deg == pytest.approx(180 + phase, abs=0.2)
    assert result.pm_deg < -20
    assert result.conditional == 1


def test_phase_beyond_minus_360_wraps_margin_and_still_counts_crossing():
    freq = np.logspace(0, 8, 801)
    x = np.log10(freq)
    log_gain = np.interp(x, [0, 6, 8], [3, 0, -2])
    phase = np.interp(x, [0, 6, 8], [0, -400, -500])
    result = margin(freq, 10**log_gain * np.exp(1j * np.radians(phase)))
    assert result.pm_deg == pytest.approx(140.0, abs=1e-6)
    assert result.conditional == 1


# GAIN MARGIN

@pytest.mark.parametrize("second_pole", [4e3, 2e4])
def test_three_pole_gain_margin_in_closed_form(second_pole):
    # (1 + jx/a)(1 + jx/b)(1 + jx/c) is real where x^2 = ab + bc + ca, and there it equals
    # 1 - (ab + bc + ca)(a + b + c) / abc
    a, b, c = 10, second_pole, 1e6
    pairs = a * b + b * c + c * a
    expected_db = 20 * np.log10(pairs * (a + b + c) / (a * b * c) - 1) - 20 * np.log10(1000)
    result = gain_margin(SWEEP, spec_loop(SWEEP, second_pole))
    assert result.phase_crossover_hz == pytest.approx(np.sqrt(pairs), rel=1e-4)
    assert result.gm_db == pytest.approx(expected_db, abs=0.01)
    assert result.phase_crossover_hz > margin(SWEEP, spec_loop(SWEEP, second_pole)).crossover_hz


def test_two_pole_loop_has_no_gain_margin():
    s = 2j * np.pi * SWEEP
    loop = 1000 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 1e5)))
    assert margin(SWEEP, loop).pm_deg > 80
    with pytest.raises(MeasurementError, match="does not reach -180 deg"):
        gain_margin(SWEEP, loop)


def test_gain_margin_of_conditionally_stable_loop_lies_above_the_crossover():
    def conditional_loop(freq):
        s = 2j * np.pi * freq
        return (1e9 * (1 + s / (2 * np.pi * 1e3)) ** 2
                / ((1 + s / (2 * np.pi * 10)) ** 3 * (1 + s / (2 * np.pi * 1e7)) ** 2))

    freq = np.logspace(-2, 9, 1101)
    loop = conditional_loop(freq)
    crossover = margin(freq, loop).crossover_hz
    exact = brentq(
        lambda f: pole_zero_phase(f, poles=(10, 10, 10, 1e7, 1e7), zeros=(1e3, 1e3)) + 180,
        crossover, 1e9,
    )
    result = gain_margin(freq, loop)
    assert result.phase_crossover_hz == pytest.approx(exact, rel=1e-3)
    assert result.gm_db == pytest.approx(-20 * np.log10(abs(conditional_loop(exact))), abs=0.01)


def test_gain_margin_beyond_minus_360_takes_the_next_odd_multiple():
    freq = np.logspace(0, 8, 801)
    x = np.log10(freq)
    log_gain = np.interp(x, [0, 6, 8], [3, 0, -2])
    phase = np.interp(x, [0, 6, 8], [0, -400, -600])
    result = gain_margin(freq, 10**log_gain * np.exp(1j * np.radians(phase)))
    assert result.phase_crossover_hz == pytest.approx(10**7.4, rel=1e-6)
    assert result.gm_db == pytest.approx(28.0, abs=1e-6)


def test_unstable_loop_has_no_gain_margin():
    freq = np.logspace(0, 8, 801)
    s = 2j * np.pi * freq
    loop = 1e4 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 1e4)) ** 3)
    with pytest.raises(MeasurementError, match="unstable"):
        gain_margin(freq, loop)


def test_phase_jump_above_the_crossover_raises():
    freq = np.logspace(0, 8, 81)
    x = np.log10(freq)
    log_gain = np.interp(x, [0, 6, 8], [3, 0, -2])
    phase = np.interp(x, [0, 6, 8], [0, -100, -150])
    phase[x >= 7] -= 100
    loop = 10**log_gain * np.exp(1j * np.radians(phase))
    assert margin(freq, loop).pm_deg == pytest.approx(80.0, abs=1e-6)
    with pytest.raises(MeasurementError, match="coarse"):
        gain_margin(freq, loop)


def test_gain_margin_checks_the_loop_like_the_phase_margin():
    with pytest.raises(MeasurementError, match="phase"):
        gain_margin(SWEEP, -spec_loop(SWEEP, 2e4))


# REFUSALS

def test_nan_in_loop_gain_raises():
    loop = spec_loop(SWEEP, 2e4)
    loop[400] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        margin(SWEEP, loop)


def test_nan_in_frequency_raises():
    freq = SWEEP.copy()
    freq[10] = np.nan
    with pytest.raises(MeasurementError):
        margin(freq, spec_loop(SWEEP, 2e4))


def test_frequency_not_rising_raises():
    freq = SWEEP.copy()
    freq[[100, 101]] = freq[[101, 100]]
    with pytest.raises(MeasurementError, match="rise"):
        margin(freq, spec_loop(SWEEP, 2e4))


def test_too_few_points_raise():
    freq = np.logspace(0, 8, 5)
    with pytest.raises(MeasurementError, match="points"):
        margin(freq, spec_loop(freq, 2e4))


def test_low_gain_at_lowest_frequency_raises():
    freq = np.logspace(3, 8, 501)
    with pytest.raises(MeasurementError, match=r"\|T\|"):
        margin(freq, spec_loop(freq, 2e4) / 100)


def test_negated_loop_gain_raises():
    with pytest.raises(MeasurementError, match="phase"):
        margin(SWEEP, -spec_loop(SWEEP, 2e4))


def test_loop_still_above_unity_at_the_top_raises():
    freq = np.logspace(0, 3, 301)
    with pytest.raises(MeasurementError, match="above 1"):
        margin(freq, spec_loop(freq, 2e4))


def test_sweep_too_coarse_to_unwrap_raises():
    freq = np.logspace(0, 7, 71)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 1.1e3
    loop = 1e6 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (100 * w0) + (s / w0) ** 2))
    with pytest.raises(MeasurementError, match="coarse"):
        margin(freq, loop)


def test_swapped_tian_runs_raise():
    s = 2j * np.pi * SWEEP
    zo, zl = 2e3, 1 / (1 / 10e3 + s * 5e-9)
    gain = spec_loop(SWEEP, 2e4) * (zl + zo) / zl
    vx_v, ix_v, vx_i, ix_i = model_probe(gain, zo, zl)
    tian_margin(SWEEP, vx_v, ix_i)
    with pytest.raises(MeasurementError):
        tian_margin(SWEEP, vx_i, ix_v)


def test_zero_vx_raises():
    vx_v = np.full(SWEEP.size, 1e-3 + 0j)
    vx_v[3] = 0
    with pytest.raises(MeasurementError, match="zero"):
        loop_gain(vx_v, np.full(SWEEP.size, 0.999 + 0j))


def test_runs_of_different_length_raise():
    with pytest.raises(MeasurementError):
        loop_gain(np.full(10, 1e-3 + 0j), np.full(11, 0.999 + 0j))


# WORST OF SEVERAL LOOPS

def test_worst_loop_takes_smallest_margin_and_most_crossings_in_either_order():
    steady = LoopResult(crossover_hz=50e6, pm_deg=62.0, conditional=2)
    weak = LoopResult(crossover_hz=80e6, pm_deg=41.0, conditional=0)
    for results in ([steady, weak], [weak, steady]):
        worst = worst_loop(results)
        assert worst.pm_deg == 41.0
        assert worst.crossover_hz == 80e6
        assert worst.conditional == 2


def test_worst_of_no_loops_raises():
    with pytest.raises(MeasurementError):
        worst_loop([])


# FEEDBACK FACTOR

def test_feedback_factor_is_taken_at_lowest_frequency():
    freq = np.logspace(3, 9, 61)
    vx = 1e-3 / (1 + 1j * freq / 1e8)
    vfb = 0.5 * vx * (1 + 1j * freq / 3e7)
    assert feedback_factor(freq, vfb, vx) == pytest.approx(0.5, rel=1e-6)


def test_reversed_feedback_sense_raises():
    freq = np.logspace(3, 9, 61)
    vx = np.full(freq.size, 1e-3 + 0j)
    with pytest.raises(MeasurementError, match="reversed"):
        feedback_factor(freq, -0.5 * vx, vx)


@pytest.mark.parametrize("where", ["vfb", "vx"])
def test_nan_in_feedback_data_raises(where):
    freq = np.logspace(3, 9, 61)
    vectors = {"vfb": np.full(freq.size, 0.5e-3 + 0j), "vx": np.full(freq.size, 1e-3 + 0j)}
    vectors[where][0] = np.nan
    with pytest.raises(MeasurementError):
        feedback_factor(freq, vectors["vfb"], vectors["vx"])


def test_zero_vx_in_feedback_factor_raises():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError):
        feedback_factor(freq, np.full(freq.size, 0.5e-3 + 0j), np.zeros(freq.size, dtype=complex))
