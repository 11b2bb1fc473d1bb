import math

import pytest

from firmloop.modelbench import coordinates
from firmloop.trim import (
    PARAMETER_KEYS,
    STEPS,
    Family,
    TrimError,
    choose,
    code_at,
    model_reading,
    nearest,
    read_table,
    refer,
    sink_ratio,
    step_of,
    write_table,
)

# A test-mode loop with 1 pF pins, as the model bench fits one at ss_hot on the schematic
BASE = {
    "a0": 1340.0, "fp1_hz": 52.45e3, "fp2_hz": 88.52e6, "fz_hz": 533.6e6, "b0": 0.5028,
    "req_ohm": 3013.0, "csum_f": 337.3e-15, "pin_gain": 0.9992,
}
PIN = {"pin_ohm": 316.4, "pin_parasitic_f": 115.9e-15, "zout_ohm": 443.0, "zout_hz": 108.1e6,
       "dc_pin_ohm": 250.0}


def sets(fp2_power=0.8):
    """Codes that move p2 and the zero with the sink current, as the trim does."""
    result = {}
    for code, step in STEPS.items():
        ratio = 1 + 0.1 * step
        result[code] = dict(BASE, fp2_hz=BASE["fp2_hz"] * ratio**fp2_power, fz_hz=BASE["fz_hz"] * ratio**0.5)
    return result


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "trim_table.toml"
    write_table(path, sets(), PIN, 60.0, 1, "made by the tests")
    return read_table(path)


# CODES

def test_code_zero_is_the_untrimmed_sink_and_the_range_runs_from_code_4_to_code_3():
    assert sink_ratio(0) == 1.0
    assert sink_ratio(4) == pytest.approx(0.6)
    assert sink_ratio(7) == pytest.approx(0.9)
    assert sink_ratio(3) == pytest.approx(1.3)
    assert [code_at(step) for step in range(-4, 4)] == [4, 5, 6, 7, 0, 1, 2, 3]


@pytest.mark.parametrize("code", [8, -1, 1.5, "1"])
def test_a_code_outside_the_register_fails(code):
    with pytest.raises(TrimError):
        step_of(code)


def test_a_step_outside_the_range_fails():
    with pytest.raises(TrimError):
        code_at(4)


# CHOICE

def test_nearest_takes_the_margin_nearest_the_target_in_either_order():
    margins = {7: 57.0, 0: 59.4, 1: 61.0}
    assert nearest(margins, 60.0, 51.0) == 0
    assert nearest(dict(reversed(margins.items())), 60.0, 51.0) == 0


def test_nearest_breaks_a_tie_toward_the_larger_margin():
    assert nearest({0: 59.0, 1: 61.0}, 60.0, 51.0) == 1
    assert nearest({1: 61.0, 0: 59.0}, 60.0, 51.0) == 1


def test_nearest_keeps_above_the_limit():
    # 50.5 lies nearer the target than nothing, but below the limit
    assert nearest({4: 50.5, 5: 52.0}, 60.0, 51.0) == 5
    assert nearest({4: 49.0, 5: 50.0}, 60.0, 51.0) == 5


def test_nearest_refuses_a_margin_that_is_not_finite():
    with pytest.raises(TrimError):
        nearest({0: math.nan, 1: 60.0}, 60.0, 51.0)
    with pytest.raises(TrimError):
        nearest({}, 60.0, 51.0)


# TABLE

def test_table_reads_back_what_was_written(table):
    assert table.target_deg == 60.0
    assert table.referral_error_steps == 1
    assert set(table.sets) == set(STEPS)
    assert table.sets[3]["fp2_hz"] == pytest.approx(sets()[3]["fp2_hz"], rel=1e-12)
    assert table.pin == pytest.approx(PIN)


def test_table_keeps_a_zero_at_infinity(tmp_path):
    moved = sets()
    moved[0]["fz_hz"] = math.inf
    path = tmp_path / "trim_table.toml"
    write_table(path, moved, PIN, 60.0, 1, "zero at infinity")
    assert read_table(path).sets[0]["fz_hz"] == math.inf


@pytest.mark.parametrize("change", [
    lambda text: text.replace("code = 5\n", "code = 0\n"),           # a code twice
    lambda text: text.replace("code = 5\n", "code = 9\n"),           # no such code
    lambda text: text.replace("referral_error_steps = 1", "referral_error_steps = -1"),
    lambda text: text.replace("referral_error_steps = 1", "referral_error_steps = 0.5"),
    lambda text: text.replace("target_deg = 60", "target_deg = nan"),
    lambda text: text.replace("dc_pin_ohm", "dc_path_ohm"),
    lambda text: text.replace("fp2_hz", "fp2", 1),
    lambda text: text.replace("pin_ohm = ", "pin_ohm = -", 1),
    lambda text: text.split("[[code]]")[0],
    lambda text: text + "[[code\n",
])
def test_a_garbled_table_fails(tmp_path, change):
    path = tmp_path / "trim_table.toml"
    write_table(path, sets(), PIN, 60.0, 1, "made by the tests")
    path.write_text(change(path.read_text()))
    with pytest.raises(TrimError):
        read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TrimError):
        read_table(tmp_path / "none.toml")


# FAMILY

def test_family_passes_through_every_code(table):
    family = table.family()
    for code, step in STEPS.items():
        assert family.place(step) == pytest.approx(coordinates(table.sets[code]), rel=1e-12)


def test_family_continues_past_the_ends_on_the_end_segments(table):
    family = table.family()
    top, below = family.place(3), family.place(2)
    past = family.place(5)
    assert past["fp2_hz"] == pytest.approx(top["fp2_hz"] + 2 * (top["fp2_hz"] - below["fp2_hz"]), rel=1e-12)
    with pytest.raises(TrimError):
        family.place(3 + 4 + 7 + 0.5)


def test_more_sink_current_gives_more_margin_and_less_overshoot(table):
    family = table.family()
    margins = [family.margin(step) for step in range(-4, 4)]
    readings = [family.overshoot(step, 1e-12) for step in range(-4, 4)]
    assert margins == sorted(margins)
    assert readings == sorted(readings, reverse=True)


def test_a_longer_pin_path_at_dc_lengthens_the_modelled_path(table):
    assert table.family().own["pin_ohm"] == pytest.approx(PIN["pin_ohm"])
    assert table.family(pin_dc_ohm=500.0).own["pin_ohm"] == pytest.approx(2 * PIN["pin_ohm"])
    with pytest.raises(TrimError):
        table.family(pin_dc_ohm=0.0)


def test_model_reading_takes_the_overshoot_at_the_pins(table):
    loop = table.family().loop(0.0, 10e-12)
    assert model_reading(loop).overshoot == pytest.approx(loop.overshoot(at_pins=True), rel=0.02)


# REFERRAL

@pytest.mark.parametrize("load_pf", [1, 10, 20])
def test_referral_finds_the_member_that_made_the_reading(table, load_pf):
    family = table.family()
    reading = family.overshoot(-1.3, load_pf * 1e-12)
    referral = refer(family, reading, load_pf * 1e-12)
    assert referral.beyond is None
    assert referral.position == pytest.approx(-1.3, abs=2e-3)
    assert referral.margin_deg == pytest.approx(family.margin(-1.3), abs=0.01)


def test_referral_uses_the_die_own_pin_path(table):
    # The same reading at 10 pF from a die with a longer path is a different die.
    slow = table.family(pin_dc_ohm=325.0)
    reading = slow.overshoot(1.0, 10e-12)
    assert refer(slow, reading, 10e-12).position == pytest.approx(1.0, abs=2e-3)
    assert abs(refer(table.family(), reading, 10e-12).position - 1.0) > 0.2


def test_a_reading_that_several_members_give_fails(table):
    # A path twice as long puts a pole near the crossover at 20 pF, whose reading then falls and
    # rises again along the family.
    slow = table.family(pin_dc_ohm=500.0)
    with pytest.raises(TrimError, match="places along the family"):
        refer(slow, slow.overshoot(1.0, 20e-12), 20e-12)


def test_a_reading_past_the_family_is_held_at_its_end_with_the_reason(table):
    family = table.family()
    weak = refer(family, 0.6, 1e-12)
    assert weak.position == family.reach[0] and "more" in weak.beyond
    strong = refer(family, 0.0, 1e-12)
    assert strong.position == family.reach[1] and "less" in strong.beyond


@pytest.mark.parametrize("overshoot", [-0.01, 1.0, math.nan])
def test_a_reading_outside_zero_to_one_fails(table, overshoot):
    with pytest.raises(TrimError):
        refer(table.family(), overshoot, 1e-12)


def test_choice_brings_the_die_nearest_the_target(table):
    family = table.family()
    referral = refer(family, family.overshoot(-3.0, 1e-12), 1e-12)
    code, margins = choose(family, referral, 51.0)
    assert set(margins) == set(STEPS)
    assert abs(margins[code] - 60.0) == min(abs(value - 60.0) for value in margins.values())
    assert margins[code] == pytest.approx(family.margin(-3.0 + step_of(code)), abs=0.02)
