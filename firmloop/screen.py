import math

from scipy.optimize import brentq

from firmloop.errors import MeasurementError


class ScreenError(MeasurementError):
    pass


# SECOND-ORDER LOOP  L(s) = wn^2 / (s (s + 2 zeta wn))

def margin_from_damping(zeta):
    # sqrt(1 + 4 zeta^4) - 2 zeta^2 is rewritten as its reciprocal conjugate
    # so that large damping does not cancel to zero.
    root = math.sqrt(1 + 4 * zeta**4)
    return math.degrees(math.atan(2 * zeta * math.sqrt(root + 2 * zeta**2)))


def overshoot_from_damping(zeta):
    if zeta >= 1:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def damping_from_margin(pm_deg):
    pm_deg = float(pm_deg)
    if not 0 < pm_deg < 90:
        raise ScreenError(f"phase margin {pm_deg} deg is outside (0, 90) deg")
    high = 1.0
    while margin_from_damping(high) < pm_deg:
        high *= 2
    return brentq(
        lambda zeta: margin_from_damping(zeta) - pm_deg, 0.0, high, xtol=1e-15, rtol=1e-15
    )


def damping_from_overshoot(overshoot):
    overshoot = float(overshoot)
    if not 0 < overshoot < 1:
        raise ScreenError(f"overshoot {overshoot} is outside (0, 1)")
    return brentq(
        lambda zeta: overshoot_from_damping(zeta) - overshoot, 1e-12, 1 - 1e-12,
        xtol=1e-15, rtol=1e-15,
    )


def overshoot_from_margin(pm_deg):
    """Fractional step overshoot of the loop with this phase margin; zero above 76.35 deg."""
    return overshoot_from_damping(damping_from_margin(pm_deg))


def margin_from_overshoot(overshoot):
    """Phase margin in degrees of the loop whose step overshoots by this fraction."""
    return margin_from_damping(damping_from_overshoot(overshoot))


def margin_slope(overshoot):
    """dPM/d(overshoot) in degrees per unit overshoot, by central difference."""
    overshoot = float(overshoot)
    # The mapping is solved to 1e-15, so a step of 1e-5 leaves the difference exact to about
    # eight digits.
    step = 1e-5
    if not step < overshoot < 1 - step:
        raise ScreenError(f"overshoot {overshoot} is outside ({step:g}, {1 - step:g})")
    return (margin_from_overshoot(overshoot + step) - margin_from_overshoot(overshoot - step)) / (
        2 * step
    )
