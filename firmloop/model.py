import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares, minimize_scalar

from firmloop.errors import MeasurementError
from firmloop.loopgain import MAX_LOW_PHASE_DEG, MIN_LOW_GAIN, margin

# The model margin must agree with Tian's within 4 deg, so the amplifier fit, which carries the
# loop, may use at most half of that.
AMPLIFIER_MAX_DB = 0.5
AMPLIFIER_MAX_DEG = 2.0
# The input pair's Miller loading on the summing node grows with frequency, so the divider holds
# one pole only near the crossover. What it leaves out passes to the amplifier fit, and this bound
# only rejects a summing node that is not one pole at all.
FEEDBACK_MAX_DB = 1.0
FEEDBACK_MAX_DEG = 5.0
FEEDBACK_WINDOW_RATIO = 2.0   # residual window [center/2, 2 center]

# The tester reads the step at the pins, so the pin filter's error near the crossover passes
# into the reading as the amplifier's does into the margin.
PIN_MAX_DB = 0.2
PIN_MAX_DEG = 2.0

# The output impedance carries the loop from the light pin load to the heavy one, so it may use
# as much of the 4 deg as the amplifier fit.
OUTPUT_MAX_DB = 0.5
OUTPUT_MAX_DEG = 2.0

MIN_FIT_POINTS = 20
MIN_WINDOW_POINTS = 5
WINDOW_RATIO = 3.0            # residual window [center/3, 3 center]
# Full weight inside the residual window, and enough below it to pin a0 and fp1. Above it
# the weight falls as 1/f so that the poles the zero lumps together do not drag the fit.
# Points are also weighted by their share of log frequency, to make sweep density irrelevant.
BELOW_WEIGHT = 0.1
ABOVE_WEIGHT = 0.03
MAX_EVALUATIONS = 2000

GRID_POINTS_PER_DECADE = 200
GRID_BELOW = 100.0            # grid starts this far below the lowest corner
GRID_FLOOR = 1e-3             # |T| at the top of the grid
GRID_MAX_DECADES = 30

SETTLE_BAND = 1e-3
STEP_SPAN = 50.0              # slowest closed-loop time constants
STEP_START = 1e-2             # fastest closed-loop time constants
STEP_POINTS_PER_DECADE = 2000
OVERSHOOT_FLOOR = 1e-9        # smaller excursions are round-off or far-pole ringing
MAX_MODE_CONDITION = 1e6      # eigenvector condition beyond which the step takes expm


class ModelError(MeasurementError):
    pass


# AMPLIFIER AND FEEDBACK

@dataclass(frozen=True)
class Amplifier:
    """A(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), fz_hz < 0 for a right-half-plane zero."""
    a0: float
    fp1_hz: float
    fp2_hz: float
    fz_hz: float = math.inf

    def __post_init__(self):
        if not all(_positive(value) for value in (self.a0, self.fp1_hz, self.fp2_hz)):
            raise ModelError("a0, fp1 and fp2 must be finite and positive")
        if math.isnan(self.fz_hz) or self.fz_hz == 0:
            raise ModelError("fz must be nonzero, or infinite for no zero")

    def response(self, freq_hz):
        return np.exp(self.log_response(freq_hz))

    def log_response(self, freq_hz):
        """ln A(jw), with the phase continuous from 0 at DC."""
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return (np.log(self.a0) + np.log(1 + s / (2 * np.pi * self.fz_hz))
                - np.log(1 + s / (2 * np.pi * self.fp1_hz))
                - np.log(1 + s / (2 * np.pi * self.fp2_hz)))


@dataclass(frozen=True)
class Feedback:
    """b(s) = b0 / (1 + s Req Csum)."""
    b0: float
    req_ohm: float
    csum_f: float

    def __post_init__(self):
        if not 0 < self.b0 <= 1:
            raise ModelError(f"b0 = {self.b0} is outside (0, 1]")
        if not (_positive(self.req_ohm) and _positive(self.csum_f)):
            raise ModelError("Req and Csum must be finite and positive")

    @property
    def pole_hz(self):
        return 1 / (2 * np.pi * self.req_ohm * self.csum_f)

    def response(self, freq_hz):
        return np.exp(self.log_response(freq_hz))

    def log_response(self, freq_hz):
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return np.log(self.b0) - np.log(1 + s * self.req_ohm * self.csum_f)


# TEST PINS

@dataclass(frozen=True)
class PinFilter:
    """p(s) = g0 / (1 + s tau), the test pin against its output."""
    gain: float
    tau_s: float

    def __post_init__(self):
        if not 0 < self.gain <= 1:
            raise ModelError(f"pin gain {self.gain} is outside (0, 1]")
        if not _positive(self.tau_s):
            raise ModelError(f"pin time constant {self.tau_s} s is not finite and positive")

    @property
    def pole_hz(self):
        return 1 / (2 * np.pi * self.tau_s)

    def response(self, freq_hz):
        return np.exp(self.log_response(freq_hz))

    def log_response(self, freq_hz):
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return np.log(self.gain) - np.log(1 + s * self.tau_s)


@dataclass(frozen=True)
class PinPath:
    """tau(C) = Rpin (C + C0): the switch and Riso in series, C the tester's load on the pin."""
    gain: float
    ohm: float
    parasitic_f: float

    def __post_init__(self):
        if not 0 < self.gain <= 1:
            raise ModelError(f"pin gain {self.gain} is outside (0, 1]")
        if not _positive(self.ohm):
            raise ModelError(f"pin resistance {self.ohm} Ohm is not finite and positive")
        if not (math.isfinite(self.parasitic_f) and self.parasitic_f >= 0):
            raise ModelError(f"pin parasitic {self.parasitic_f} F is not finite and not negative")

    @classmethod
    def from_filters(cls, low, high, low_load_f, high_load_f):
        """The path that gives these two filters at these two tester loads."""
        if not (_positive(low_load_f) and high_load_f > low_load_f and math.isfinite(high_load_f)):
            raise ModelError(f"pin loads {low_load_f} and {high_load_f} F must be positive and rising")
        ohm = (high.tau_s - low.tau_s) / (high_load_f - low_load_f)
        if not _positive(ohm):
            raise ModelError(
                f"pin time constant {high.tau_s:.4g} s at {high_load_f:.3g} F is not above "
                f"{low.tau_s:.4g} s at {low_load_f:.3g} F"
            )
        return cls(low.gain, ohm, max(low.tau_s / ohm - low_load_f, 0.0))

    def tau_s(self, load_f):
        return self.ohm * (load_f + self.parasitic_f)

    def admittance(self, freq_hz, load_f):
        """Y = s C' / (1 + s Rpin C'), C' = C + C0, the pin branch as its output sees it.

        The tester's 1 MOhm draws under a microamp and is left out.
        """
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        total = load_f + self.parasitic_f
        return s * total / (1 + s * self.ohm * total)

    def filter(self, load_f):
        if not (math.isfinite(load_f) and load_f >= 0):
            raise ModelError(f"pin load {load_f} F is not finite and not negative")
        return PinFilter(self.gain, self.tau_s(load_f))


# OUTPUT LOAD

@dataclass(frozen=True)
class OutputImpedance:
    """Zout(s) = r0 / (1 + s / w0), each output as its pin branch sees it near the crossover."""
    ohm: float
    pole_hz: float

    def __post_init__(self):
        if not (_positive(self.ohm) and _positive(self.pole_hz)):
            raise ModelError("output impedance and its pole must be finite and positive")

    @property
    def tau_s(self):
        return 1 / (2 * np.pi * self.pole_hz)

    def response(self, freq_hz):
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        return self.ohm / (1 + s * self.tau_s)


@dataclass(frozen=True)
class PinLoad:
    """The amplifier moved from the tester load of its fit to another one.

    Each output drives its pin branch Y(C) through Zout, so A(C) = A(C_fit) F(C_fit) / F(C) with
    F = 1 + Zout Y. The factor has three real poles and three real zeros, and is one at DC.
    """
    output: OutputImpedance
    path: PinPath
    fit_load_f: float
    load_f: float

    def __post_init__(self):
        for value in (self.fit_load_f, self.load_f):
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"pin load {value} F is not finite and not negative")
            if value + self.path.parasitic_f <= 0:
                raise ModelError("the pin branch drives no capacitance")

    def response(self, freq_hz):
        def factor(load_f):
            return 1 + self.output.response(freq_hz) * self.path.admittance(freq_hz, load_f)
        return factor(self.fit_load_f) / factor(self.load_f)

    def sections(self):
        """(zero, pole) time constants of first-order sections whose product is the factor."""
        zeros = [*self._roots(self.fit_load_f), self.path.tau_s(self.load_f)]
        poles = [*self._roots(self.load_f), self.path.tau_s(self.fit_load_f)]
        return list(zip(sorted(zeros), sorted(poles)))

    def _roots(self, load_f):
        # F(C) (1 + s tau0)(1 + s Rpin C') = 1 + s (tau0 + Rpin C' + r0 C') + s^2 tau0 Rpin C', whose
        # roots are always real.
        total = load_f + self.path.parasitic_f
        tau0, pin = self.output.tau_s, self.path.ohm * total
        first, second = tau0 + pin + self.output.ohm * total, tau0 * pin
        root = math.sqrt(max(first**2 - 4 * second, 0.0))
        large = (first + root) / 2
        return [large, second / large]


# LOOP

@dataclass(frozen=True)
class Loop:
    amplifier: Amplifier
    feedback: Feedback
    pin: PinFilter | None = None
    load: PinLoad | None = None

    def gain(self, freq_hz):
        gain = self.amplifier.response(freq_hz) * self.feedback.response(freq_hz)
        return gain if self.load is None else gain * self.load.response(freq_hz)

    @property
    def dc_gain(self):
        return self.amplifier.a0 * self.feedback.b0

    @property
    def ideal_gain(self):
        return -(1 - self.feedback.b0) / self.feedback.b0

    def margin(self):
        return margin(*self._margin_grid())

    def closed_loop(self, freq_hz):
        loop = self.gain(freq_hz)
        return self.ideal_gain * loop / (1 + loop)

    def final_value(self, size=1.0, at_pins=False):
        value = size * self.ideal_gain * self.dc_gain / (1 + self.dc_gain)
        return value * self._pin(at_pins).gain if at_pins else value

    def step(self, time_s, size=1.0, at_pins=False):
        """Output, or test pin, for an input step of this size at t = 0, from rest."""
        time_s = np.asarray(time_s, dtype=float)
        if not np.all(np.isfinite(time_s)) or np.any(time_s < 0):
            raise ModelError("step times must be finite and not negative")
        state, input_, output = self._state_space(at_pins)
        values, vectors = np.linalg.eig(state)

        # Sum of the modes, y(t) = sum r (exp(p t) - 1) / p, which costs a few operations a
        # sample where a matrix exponential costs hundreds. Nearly repeated poles make the modes
        # ill-conditioned, and a pole at the origin has no such form, so those take the
        # augmented exponential, which is exact at any time.
        if np.all(values != 0) and np.linalg.cond(vectors) <= MAX_MODE_CONDITION:
            residues = (output @ vectors) * np.linalg.solve(vectors, input_.astype(complex))
            flat = time_s.reshape(-1, 1)
            response = (np.expm1(values * flat) / values) @ residues
            return size * response.real.reshape(time_s.shape)

        order = input_.size
        augmented = np.zeros((order + 1, order + 1))
        augmented[:order, :order] = state
        augmented[:order, order] = input_
        flow = expm(augmented * time_s.reshape(-1, 1, 1))
        return size * (flow[:, :order, order] @ output).reshape(time_s.shape)

    def overshoot(self, at_pins=False):
        """Fractional overshoot of the step, 0 when it never passes the final value."""
        final = self._settling_final(at_pins)
        time = self._step_grid(at_pins)

        def excess(t):
            return np.sign(final) * (self.step(t, at_pins=at_pins) - final)

        sampled = excess(time)
        k = int(np.argmax(sampled))
        if sampled[k] <= OVERSHOOT_FLOOR * abs(final):
            return 0.0
        low, high = time[max(k - 1, 0)], time[min(k + 1, time.size - 1)]
        peak = minimize_scalar(lambda t: -excess(t), bounds=(low, high), method="bounded",
                               options={"xatol": 1e-9 * (high - low)})
        return max(float(sampled[k]), float(-peak.fun)) / abs(final)

    def settling_time(self, band=SETTLE_BAND):
        """Last time the step is outside final +- band |final|."""
        if not 0 < band < 1:
            raise ModelError(f"settling band {band} is outside (0, 1)")
        final = self._settling_final()
        limit = band * abs(final)
        time = self._step_grid()
        outside = np.abs(self.step(time) - final) > limit
        if outside[-1]:
            raise ModelError(f"step has not settled to {band:g} at {time[-1]:.4g} s")
        k = int(np.flatnonzero(outside)[-1])
        return brentq(lambda t: abs(self.step(t) - final) - limit, time[k], time[k + 1],
                      xtol=1e-15 * time[k + 1], rtol=1e-12)

    def closed_loop_poles(self):
        """Closed-loop poles in rad/s."""
        return np.linalg.eigvals(self._state_space()[0])

    def _pin(self, at_pins):
        if at_pins and self.pin is None:
            raise ModelError("the loop has no pin filter to read the test pins through")
        return self.pin

    # Grids
    def _margin_grid(self):
        if self.dc_gain <= MIN_LOW_GAIN:
            raise ModelError(f"|T(0)| = {self.dc_gain:.3g}, need more than {MIN_LOW_GAIN:g}")
        amplifier = self.amplifier
        corners = [amplifier.fp1_hz, amplifier.fp2_hz, abs(amplifier.fz_hz), self.feedback.pole_hz]
        if self.load is not None:
            corners += [1 / (2 * np.pi * tau) for section in self.load.sections() for tau in section]
        corners = [corner for corner in corners if math.isfinite(corner)]
        low = min(corners) / GRID_BELOW
        high = max(corners) * GRID_BELOW
        for _ in range(GRID_MAX_DECADES):
            if abs(self.gain(high)) < GRID_FLOOR:
                break
            high *= 10
        else:
            raise ModelError(f"|T| is still above {GRID_FLOOR:g} at {high:.4g} Hz")
        count = int(np.ceil(GRID_POINTS_PER_DECADE * np.log10(high / low))) + 1
        freq = np.geomspace(low, high, count)
        return freq, self.gain(freq)

    def _step_grid(self, at_pins=False):
        poles = np.linalg.eigvals(self._state_space(at_pins)[0])
        rates = -poles.real
        if np.any(rates <= 0):
            raise ModelError("closed loop is unstable")
        start = STEP_START / np.max(np.abs(poles))
        stop = STEP_SPAN / np.min(rates)
        count = int(np.ceil(STEP_POINTS_PER_DECADE * np.log10(stop / start))) + 1
        return np.concatenate(([0.0], np.geomspace(start, stop, count)))

    def _settling_final(self, at_pins=False):
        final = self.final_value(at_pins=at_pins)
        if final == 0:
            raise ModelError("closed-loop gain is zero at b0 = 1")
        return final

    def _state_space(self, at_pins=False):
        # The states follow the blocks (summing node, first-pole node, second-pole node, and
        # the test pin when read there) rather than a companion form, whose coefficients span
        # too many decades in s at these frequencies. The output takes k of the first-pole node
        # and 1 - k of the second, which places the zero.
        amplifier, feedback = self.amplifier, self.feedback
        wp1 = 2 * np.pi * amplifier.fp1_hz
        wp2 = 2 * np.pi * amplifier.fp2_hz
        wb = 2 * np.pi * feedback.pole_hz
        k = amplifier.fp2_hz / amplifier.fz_hz
        b0 = feedback.b0
        sections = [] if self.load is None else self.load.sections()
        order = 3 + len(sections) + (1 if at_pins else 0)
        state = np.zeros((order, order))
        state[1, :3] = [-wp1 * amplifier.a0, -wp1, 0.0]
        state[2, :3] = [0.0, wp2, -wp2]
        output = np.zeros(order)
        output[1:3] = [k, 1 - k]

        # Load sections, each (1 + s z) / (1 + s p) as the input less a lag of it
        for index, (zero, pole) in enumerate(sections, start=3):
            state[index] = output / pole
            state[index, index] -= 1 / pole
            output = zero / pole * output
            output[index] += 1 - zero / pole

        state[0] = wb * b0 * output
        state[0, 0] -= wb
        input_ = np.zeros(order)
        input_[0] = wb * (1 - b0)
        if not at_pins:
            return state, input_, output

        # Pin node
        pin = self._pin(at_pins)
        wt = 1 / pin.tau_s
        state[-1] = wt * pin.gain * output
        state[-1, -1] -= wt
        pins = np.zeros(order)
        pins[-1] = 1.0
        return state, input_, pins


# TESTER'S RECORD

def pin_record(loop, step_v, edge_s, stop_s, sample_s):
    """Time, test-pin and input records of an input step of step_v at edge_s, from rest, sampled
    as a transient run is, so that a tester's reading can be taken from them."""
    if not (_positive(sample_s) and 0 < edge_s < stop_s and math.isfinite(stop_s)):
        raise ModelError("the record needs a positive sample, and its edge inside it")
    time = np.arange(0.0, stop_s + sample_s / 2, sample_s)
    vin = np.where(time > edge_s, step_v, 0.0)
    vtst = loop.step(np.clip(time - edge_s, 0.0, None), size=step_v, at_pins=True)
    return time, vtst, vin


# FITS

@dataclass(frozen=True)
class AmplifierFit:
    amplifier: Amplifier
    max_db: float
    max_deg: float


@dataclass(frozen=True)
class FeedbackFit:
    feedback: Feedback
    max_db: float
    max_deg: float


def fit_amplifier(freq_hz, response, center_hz):
    """Two poles and a signed zero fitted to A(jw) with the inverting sign removed."""
    freq, log_data, weight, window = _fit_data(freq_hz, response, center_hz, "amplifier")
    magnitude = np.exp(log_data.real)
    phase_deg = np.degrees(log_data.imag)

    # Initial guess
    a0 = magnitude[0]
    if a0 <= MIN_LOW_GAIN:
        raise ModelError(f"|A| = {a0:.3g} at {freq[0]:.4g} Hz, need more than {MIN_LOW_GAIN:g}")
    fp1 = _first_crossing(freq, np.log(magnitude / a0), -0.5 * np.log(2))
    if fp1 is None:
        raise ModelError("amplifier gain never falls 3 dB")
    fp2 = _first_crossing(freq, phase_deg, -135.0)
    if fp2 is None or fp2 <= fp1:
        fp2 = freq[-1]

    # Zero fitted as center/fz so that it can pass through infinity
    def model(x):
        amplifier = Amplifier(math.exp(x[0]), math.exp(x[1]), math.exp(x[2]),
                              _zero(float(x[3]), center_hz))
        return amplifier, amplifier.log_response(freq)

    def residual(x):
        return _weighted_error(model(x)[1], log_data, weight)

    # Where the zero cancels the second pole, the fit would push fp2 out of sight, so it is
    # held inside the sweep.
    top = math.log(freq[-1])
    x0 = [math.log(a0), math.log(fp1), min(math.log(fp2), top), 0.0]
    bounds = ([-np.inf, -np.inf, -np.inf, -np.inf], [np.inf, np.inf, top, np.inf])
    result = _solve(residual, x0, "amplifier", bounds)
    amplifier, log_model = model(result.x)
    if amplifier.fp2_hz < amplifier.fp1_hz:
        amplifier = Amplifier(amplifier.a0, amplifier.fp2_hz, amplifier.fp1_hz, amplifier.fz_hz)
    max_db, max_deg = _window_error(log_model, log_data, window, center_hz, "amplifier",
                                    AMPLIFIER_MAX_DB, AMPLIFIER_MAX_DEG)
    return AmplifierFit(amplifier, max_db, max_deg)


def fit_feedback(freq_hz, ratio, rin_ohm, center_hz):
    """b0 from the lowest frequency and Req Csum fitted near the crossover."""
    if not _positive(rin_ohm):
        raise ModelError(f"Rin = {rin_ohm} is not finite and positive")
    freq, log_data, weight, window = _fit_data(freq_hz, ratio, center_hz, "feedback",
                                               FEEDBACK_WINDOW_RATIO)
    b0 = float(np.exp(log_data[0].real))
    if not 0 < b0 < 1:
        raise ModelError(f"feedback ratio {b0:.4g} at {freq[0]:.4g} Hz is outside (0, 1)")
    req = rin_ohm * (1 - b0)

    # Time constant scaled by the center frequency
    scale = 2 * np.pi * center_hz
    lag = -np.interp(np.log(center_hz), np.log(freq), log_data.imag)
    x0 = [math.log(max(math.tan(min(lag, 1.5)), 1e-3))]

    def model(x):
        tau = math.exp(x[0]) / scale
        feedback = Feedback(b0, req, tau / req)
        return feedback, feedback.log_response(freq)

    def residual(x):
        return _weighted_error(model(x)[1], log_data, weight)

    result = _solve(residual, x0, "feedback")
    feedback, log_model = model(result.x)
    max_db, max_deg = _window_error(log_model, log_data, window, center_hz, "feedback",
                                    FEEDBACK_MAX_DB, FEEDBACK_MAX_DEG)
    return FeedbackFit(feedback, max_db, max_deg)


@dataclass(frozen=True)
class PinFit:
    pin: PinFilter
    max_db: float
    max_deg: float


def fit_pin(freq_hz, ratio, center_hz):
    """g0 from the lowest frequency and tau fitted near the crossover, to the pin over the output."""
    freq, log_data, weight, window = _fit_data(freq_hz, ratio, center_hz, "pin")
    gain = float(np.exp(log_data[0].real))
    if not 0 < gain <= 1:
        raise ModelError(f"pin ratio {gain:.6g} at {freq[0]:.4g} Hz is outside (0, 1]")

    # Time constant scaled by the center frequency
    scale = 2 * np.pi * center_hz
    lag = -np.interp(np.log(center_hz), np.log(freq), log_data.imag)
    x0 = [math.log(max(math.tan(min(max(lag, 0.0), 1.5)), 1e-3))]

    def model(x):
        pin = PinFilter(gain, math.exp(x[0]) / scale)
        return pin, pin.log_response(freq)

    def residual(x):
        return _weighted_error(model(x)[1], log_data, weight)

    result = _solve(residual, x0, "pin")
    pin, log_model = model(result.x)
    max_db, max_deg = _window_error(log_model, log_data, window, center_hz, "pin",
                                    PIN_MAX_DB, PIN_MAX_DEG)
    return PinFit(pin, max_db, max_deg)


@dataclass(frozen=True)
class OutputFit:
    output: OutputImpedance
    max_db: float
    max_deg: float


def fit_output(freq_hz, ratio, path, light_f, heavy_f, center_hz):
    """Zout fitted near the crossover to A(C_heavy) / A(C_light), from two open-loop runs."""
    freq, log_data, weight, window = _fit_data(freq_hz, ratio, center_hz, "output")

    # Initial guess from the ratio at the center, r = F(light) / F(heavy)
    k = int(np.argmin(np.abs(np.log(freq / center_hz))))
    inverse = np.exp(-log_data[k])
    light = path.admittance(freq[k], light_f)
    heavy = path.admittance(freq[k], heavy_f)
    guess = abs((inverse - 1) / (heavy - inverse * light))
    if not _positive(guess):
        raise ModelError(f"the heavy pin load does not change the amplifier near {center_hz:.4g} Hz")
    scale = 3 * center_hz

    def model(x):
        output = OutputImpedance(guess * math.exp(x[0]), scale * math.exp(x[1]))
        return output, np.log(PinLoad(output, path, light_f, heavy_f).response(freq))

    def residual(x):
        return _weighted_error(model(x)[1], log_data, weight)

    result = _solve(residual, [0.0, 0.0], "output")
    output, log_model = model(result.x)
    max_db, max_deg = _window_error(log_model, log_data, window, center_hz, "output",
                                    OUTPUT_MAX_DB, OUTPUT_MAX_DEG)
    return OutputFit(output, max_db, max_deg)


# HELPERS

def _fit_data(freq_hz, response, center_hz, what, ratio=WINDOW_RATIO):
    if np.iscomplexobj(freq_hz):
        raise ModelError(f"{what} frequency is complex; arguments may be swapped")
    freq = np.asarray(freq_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise ModelError(f"{what}: {freq.size} frequencies for {response.size} points")
    if freq.size < MIN_FIT_POINTS:
        raise ModelError(f"{what}: {freq.size} points, need {MIN_FIT_POINTS}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ModelError(f"{what} data holds a non-finite value")
    if np.any(freq <= 0) or not np.all(np.diff(freq) > 0):
        raise ModelError(f"{what} frequency is not positive and rising strictly")
    if np.any(response == 0):
        raise ModelError(f"{what} response is zero at some frequency")
    if not _positive(center_hz):
        raise ModelError(f"center {center_hz} Hz is not finite and positive")

    log_data = np.log(np.abs(response)) + 1j * np.unwrap(np.angle(response))
    low_phase = math.degrees(log_data[0].imag)
    if abs(low_phase) > MAX_LOW_PHASE_DEG:
        raise ModelError(
            f"{what} phase is {low_phase:.1f} deg at {freq[0]:.4g} Hz; the sign may be reversed"
        )
    low, high = center_hz / ratio, center_hz * ratio
    if freq[0] > low or freq[-1] < high:
        raise ModelError(
            f"{what} data span {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
            f"need {low:.4g} to {high:.4g} Hz around the crossover"
        )
    window = (freq >= low) & (freq <= high)
    if np.count_nonzero(window) < MIN_WINDOW_POINTS:
        raise ModelError(
            f"{what}: {np.count_nonzero(window)} points from {low:.4g} to {high:.4g} Hz, "
            f"need {MIN_WINDOW_POINTS}"
        )
    weight = np.where(freq < low, BELOW_WEIGHT, 1.0)
    weight = np.where(freq > high, ABOVE_WEIGHT * high / freq, weight)
    weight = weight * np.sqrt(np.gradient(np.log(freq)))
    return freq, log_data, weight, window


def _solve(residual, x0, what, bounds=(-np.inf, np.inf)):
    result = least_squares(residual, x0, bounds=bounds, max_nfev=MAX_EVALUATIONS)
    if result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise ModelError(f"{what} fit did not converge: {result.message}")
    return result


def _weighted_error(log_model, log_data, weight):
    error = log_model - log_data
    return np.concatenate((weight * error.real, weight * error.imag))


def _window_error(log_model, log_data, window, center_hz, what, bound_db, bound_deg):
    """Largest error inside the window, refused beyond its bounds."""
    error = (log_model - log_data)[window]
    max_db = float(np.max(np.abs(error.real)) * 20 / np.log(10))
    max_deg = float(np.degrees(np.max(np.abs(error.imag))))
    if max_db > bound_db or max_deg > bound_deg:
        raise ModelError(
            f"{what} fit is off by {max_db:.2f} dB and {max_deg:.2f} deg near {center_hz:.4g} Hz, "
            f"limits {bound_db:g} dB and {bound_deg:g} deg"
        )
    return max_db, max_deg


def _positive(value):
    return math.isfinite(value) and value > 0


def _zero(reciprocal, center_hz):
    return math.inf if reciprocal == 0 else center_hz / reciprocal


def _first_crossing(freq, values, level):
    below = np.flatnonzero(values <= level)
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    log_freq = np.interp(level, [values[k], values[k - 1]], np.log(freq[[k, k - 1]]))
    return float(np.exp(log_freq))
