import math

import numpy as np

from firmloop.errors import MeasurementError

TOLERANCE = 0.05


class OperatingPointError(MeasurementError):
    pass


def check_outputs(outp, outn, vocm, tolerance=TOLERANCE):
    """Raise unless both outputs sit within tolerance of vocm."""
    values = {
        "outp": _single(outp, "outp"),
        "outn": _single(outn, "outn"),
        "vocm": _single(vocm, "vocm"),
    }
    tolerance = _single(tolerance, "tolerance")
    if tolerance <= 0:
        raise OperatingPointError(f"tolerance {tolerance} V is not positive")
    for name in ("outp", "outn"):
        offset = values[name] - values["vocm"]
        if abs(offset) > tolerance:
            raise OperatingPointError(
                f"{name} = {values[name]:.4g} V is {offset * 1e3:+.0f} mV from "
                f"vocm = {values['vocm']:.4g} V, limit {tolerance * 1e3:.0f} mV"
            )


def _single(value, name):
    if np.iscomplexobj(value):
        raise OperatingPointError(f"{name} is complex")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise OperatingPointError(f"{name} is not a number") from None
    if array.size != 1:
        raise OperatingPointError(f"{name} holds {array.size} values, expected one")
    number = float(array.item())
    if not math.isfinite(number):
        raise OperatingPointError(f"{name} is not finite")
    return number
