import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from firmloop.errors import MeasurementError
from firmloop.screen import ScreenError, margin_from_damping, margin_from_overshoot

LOAD_RANGE_PF = (1.0, 20.0)
EDGE_TOLERANCE_PF = 1e-6  # a record's load within this of a band edge sits on the edge
LIMIT_AGREEMENT_DEG = 0.1  # limit_deg against limit_overshoot_pct, for the rounding of both
NO_OVERSHOOT_DEG = margin_from_damping(1.0)  # 76.35 deg, critical damping
BAND_KEYS = ("load_min_pf", "load_max_pf", "guard_deg", "limit_deg", "limit_overshoot_pct",
             "good_under_floor")


class LimitsError(MeasurementError):
    pass


@dataclass(frozen=True)
class Band:
    load_min_pf: float
    load_max_pf: float
    guard_deg: float
    limit_deg: float
    limit_overshoot_pct: float
    good_under_floor: int

    @property
    def limit_overshoot(self):
        return self.limit_overshoot_pct / 100

    @property
    def closed(self):
        """No readable overshoot reaches the limit, so the screen does not hold at these loads."""
        return self.limit_overshoot_pct == 0

    @property
    def name(self):
        return f"{self.load_min_pf:g} to {self.load_max_pf:g} pF"


@dataclass(frozen=True)
class Limits:
    path: Path
    pin_path_max_ohm: float
    bands: tuple

    def band_at(self, load_pf):
        """The band that holds this pin load. A load on a shared edge belongs to the lower band."""
        load_pf = float(load_pf)
        for band in self.bands:
            if band.load_min_pf - EDGE_TOLERANCE_PF <= load_pf <= band.load_max_pf + EDGE_TOLERANCE_PF:
                return band
        raise LimitsError(
            f"{self.path}: a pin load of {load_pf:g} pF lies outside every band "
            f"({self.bands[0].load_min_pf:g} to {self.bands[-1].load_max_pf:g} pF)"
        )


# READING THE TABLE

def read_limits(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise LimitsError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LimitsError(f"{path}: cannot read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: not TOML: {error}") from None

    pin_path = number(table, "pin_path_max_ohm", path)
    if pin_path <= 0:
        raise LimitsError(f"{path}: pin_path_max_ohm {pin_path:g} is not positive")
    entries = table.get("band")
    if not isinstance(entries, list) or not entries:
        raise LimitsError(f"{path}: no [[band]] table")
    bands = tuple(read_band(entry, index, path) for index, entry in enumerate(entries, start=1))
    check_coverage(bands, path)
    return Limits(path, pin_path, bands)


def read_band(entry, index, path):
    where = f"{path}: band {index}"
    if not isinstance(entry, dict):
        raise LimitsError(f"{where} is not a table")
    missing = [key for key in BAND_KEYS if key not in entry]
    if missing:
        raise LimitsError(f"{where} has no {', '.join(missing)}")

    values = {key: number(entry, key, where) for key in BAND_KEYS[:-1]}
    good = entry["good_under_floor"]
    if isinstance(good, bool) or not isinstance(good, int) or good < 0:
        raise LimitsError(f"{where}: good_under_floor {good!r} is not a count")
    band = Band(**values, good_under_floor=good)

    if not band.load_min_pf < band.load_max_pf:
        raise LimitsError(f"{where}: load_min_pf {band.load_min_pf:g} is not under "
                          f"load_max_pf {band.load_max_pf:g}")
    if not 0 < band.limit_deg < 90:
        raise LimitsError(f"{where}: limit_deg {band.limit_deg:g} is outside (0, 90)")
    # A limit at or above the margin of a step with no overshoot passes no reading. The table
    # writes it as an overshoot of zero, and the band stays in the table as one where the screen
    # does not hold.
    if band.limit_overshoot_pct == 0:
        if band.limit_deg < NO_OVERSHOOT_DEG - LIMIT_AGREEMENT_DEG:
            raise LimitsError(f"{where}: a limit_overshoot_pct of 0 needs a limit_deg of "
                              f"{NO_OVERSHOOT_DEG:.2f} deg or more, not {band.limit_deg:g}")
        return band
    try:
        mapped = margin_from_overshoot(band.limit_overshoot)
    except ScreenError as error:
        raise LimitsError(f"{where}: limit_overshoot_pct: {error}") from None
    if abs(mapped - band.limit_deg) > LIMIT_AGREEMENT_DEG:
        raise LimitsError(
            f"{where}: limit_overshoot_pct {band.limit_overshoot_pct:g} maps to {mapped:.3f} deg, "
            f"not the limit_deg of {band.limit_deg:g}"
        )
    return band


def number(table, key, where):
    if key not in table:
        raise LimitsError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{where}: {key} {value!r} is not a finite number")
    return float(value)


def check_coverage(bands, path):
    low, high = LOAD_RANGE_PF
    if bands[0].load_min_pf != low:
        raise LimitsError(f"{path}: the first band starts at {bands[0].load_min_pf:g} pF, "
                          f"not {low:g} pF")
    for below, above in zip(bands, bands[1:]):
        if above.load_min_pf != below.load_max_pf:
            raise LimitsError(f"{path}: the band from {above.load_min_pf:g} pF does not join the "
                              f"one that ends at {below.load_max_pf:g} pF")
    if bands[-1].load_max_pf != high:
        raise LimitsError(f"{path}: the last band ends at {bands[-1].load_max_pf:g} pF, "
                          f"not {high:g} pF")
