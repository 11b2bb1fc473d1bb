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
    Reading,
    model_reading,
    nearest,
    read_table,
    refer,
    rise_time,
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
        ratio = 1 + 0.08 * step
        result[code] = dict(BASE, fp2_hz=BASE["fp2_hz"] * ratio**fp2_power, fz_hz=BASE["fz_hz"] * ratio**0.5)
    return result


# The slow process crosses over lower with p2 a little lower, the fast one the other way.
PROCESSES = {
    "ss": dict(BASE, fp1_hz=BASE["fp1_hz"] * 0.8, fp2_hz=BASE["fp2_hz"] * 0.9),
    "ff": dict(BASE, fp1_hz=BASE["fp1_hz"] * 1.25, fp2_hz=BASE["fp2_hz"] * 1.1),
}


# No correction at 1 pF, and one at 20 pF
CALIBRATION = [(1.0, 0.0, 1.0), (20.0, 0.004, 1.05)]


def write(path, code_sets=None, calibration=CALIBRATION):
    write_table(path, code_sets or sets(), PIN, PROCESSES, calibration, 60.0, 1, "made by the tests")


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "trim_table.toml"
    write(path)
    return read_table(path)


# CODES

def test_code_zero_is_the_untrimmed_sink_and_the_range_runs_from_code_4_to_code_3():
    assert sink_ratio(0) == 1.0
    assert sink_ratio(4) == pytest.approx(0.68)
    assert sink_ratio(7) == pytest.approx(0.92)
    assert sink_ratio(3) == pytest.approx(1.24)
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
    assert table.processes["ss"]["fp1_hz"] == pytest.approx(PROCESSES["ss"]["fp1_hz"], rel=1e-12)


def test_table_keeps_a_zero_at_infinity(tmp_path):
    moved = sets()
    moved[0]["fz_hz"] = math.inf
    path = tmp_path / "trim_table.toml"
    write(path, moved)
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
    lambda text: text.split("[[process]]")[0],
    lambda text: text.replace('name = "ff"', 'name = "ss"'),
    lambda text: text.replace('name = "ff"', 'name = "sf"'),
    lambda text: text.split("[[calibration]]")[0],
    lambda text: text.replace("load_pf = 20.0", "load_pf = 0.5"),
    lambda text: text.replace("rise_ratio = 1.05", "rise_ratio = 0.0"),
    lambda text: text + "[[code\n",
])
def test_a_garbled_table_fails(tmp_path, change):
    path = tmp_path / "trim_table.toml"
    write(path)
    path.write_text(change(path.read_text()))
    with pytest.raises(TrimError):
        read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TrimError):
        read_table(tmp_path / "none.toml")


def test_calibration_moves_a_reading_on_a_line_between_loads(table):
    reading = Reading(0.1, 5e-9)
    assert table.calibrated(reading, 1e-12) == Reading(0.1, 5e-9)
    middle = table.calibrated(reading, 10.5e-12)
    assert middle.overshoot == pytest.approx(0.102)
    assert middle.rise_s == pytest.approx(5e-9 * 1.025)
    with pytest.raises(TrimError):
        table.calibrated(reading, 25e-12)


# FAMILY

def test_family_passes_through_every_code_and_both_processes(table):
    family = table.family()
    for code, step in STEPS.items():
        assert family.place(step) == pytest.approx(coordinates(table.sets[code]), rel=1e-12)
    assert family.place(0.0, 1.0) == pytest.approx(coordinates(PROCESSES["ss"]), rel=1e-12)
    assert family.place(0.0, -1.0) == pytest.approx(coordinates(PROCESSES["ff"]), rel=1e-12)


def test_family_continues_past_the_ends_on_the_end_segments(table):
    family = table.family()
    top, below = family.place(3), family.place(2)
    past = family.place(5)
    assert past["fp2_hz"] == pytest.approx(top["fp2_hz"] + 2 * (top["fp2_hz"] - below["fp2_hz"]), rel=1e-12)
    with pytest.raises(TrimError):
        family.place(3 + 4 + 7 + 0.5)
    with pytest.raises(TrimError):
        family.place(0.0, 2.5)


def test_more_sink_current_gives_more_margin_and_less_overshoot(table):
    family = table.family()
    margins = [family.margin(step) for step in range(-4, 4)]
    readings = [family.reading(step, 1e-12).overshoot for step in range(-4, 4)]
    assert margins == sorted(margins)
    assert readings == sorted(readings, reverse=True)


def test_the_slow_process_rises_slower(table):
    family = table.family()
    rises = [family.reading(0.0, 1e-12, process).rise_s for process in (-1.0, 0.0, 1.0)]
    assert rises == sorted(rises)
    assert rises[2] / rises[0] > 1.2


def test_a_longer_pin_path_at_dc_lengthens_the_modelled_path(table):
    assert table.family().own["pin_ohm"] == pytest.approx(PIN["pin_ohm"])
    assert table.family(pin_dc_ohm=500.0).own["pin_ohm"] == pytest.approx(2 * PIN["pin_ohm"])
    with pytest.raises(TrimError):
        table.family(pin_dc_ohm=0.0)


# READING

def test_rise_time_of_a_ramp():
    # A 10 ns ramp from 0.2 V to 0.35 V after an edge at 20 ns takes 8 ns from 10 to 90%.
    time = [0.0, 20e-9, 30e-9, 60e-9]
    vtst = [0.2, 0.2, 0.35, 0.35]
    assert rise_time(time, vtst, 20e-9, 0.2, 0.35) == pytest.approx(8e-9, rel=1e-9)
    # a falling step reads the same
    assert rise_time(time, [0.35, 0.35, 0.2, 0.2], 20e-9, 0.35, 0.2) == pytest.approx(8e-9, rel=1e-9)


def test_rise_time_needs_a_step_that_crosses():
    time = [0.0, 20e-9, 30e-9, 60e-9]
    with pytest.raises(TrimError):
        rise_time(time, [0.2, 0.2, 0.25, 0.25], 20e-9, 0.2, 0.35)
    with pytest.raises(TrimError):
        rise_time(time, [0.2] * 4, 20e-9, 0.2, 0.2)


def test_model_reading_takes_the_overshoot_at_the_pins(table):
    loop = table.family().loop(0.0, 10e-12)
    assert model_reading(loop).overshoot == pytest.approx(loop.overshoot(at_pins=True), rel=0.02)


# REFERRAL

@pytest.mark.parametrize("load_pf", [1, 10, 20])
@pytest.mark.parametrize("position, process", [(-1.3, 0.0), (0.7, 0.6), (-2.0, -0.8)])
def test_referral_finds_the_member_that_made_the_reading(table, load_pf, position, process):
    family = table.family()
    reading = table.calibrated(family.reading(position, load_pf * 1e-12, process), load_pf * 1e-12)
    referral = refer(family, reading, load_pf * 1e-12)
    assert referral.beyond is None
    assert referral.position == pytest.approx(position, abs=0.02)
    assert referral.process == pytest.approx(process, abs=0.01)
    assert referral.margin_deg == pytest.approx(family.margin(position, process), abs=0.05)


def test_referral_uses_the_die_own_pin_path(table):
    # The same reading at 10 pF from a die with a longer path is a different die.
    slow = table.family(pin_dc_ohm=325.0)
    reading = table.calibrated(slow.reading(1.0, 10e-12), 10e-12)
    assert refer(slow, reading, 10e-12).position == pytest.approx(1.0, abs=0.02)
    referral = refer(table.family(), reading, 10e-12)
    assert abs(referral.position - 1.0) + abs(referral.process) > 0.1


def test_a_reading_past_the_family_is_held_at_its_edge_with_the_reason(table):
    family = table.family()
    typical = family.reading(0.0, 1e-12)
    referral = refer(family, Reading(0.6, typical.rise_s), 1e-12)
    assert referral.beyond is not None and "past the family" in referral.beyond


@pytest.mark.parametrize("overshoot, rise", [(-0.01, 5e-9), (1.0, 5e-9), (math.nan, 5e-9), (0.1, 0.0),
                                             (0.1, math.inf)])
def test_a_reading_outside_its_range_fails(table, overshoot, rise):
    with pytest.raises(TrimError):
        refer(table.family(), Reading(overshoot, rise), 1e-12)


def test_choice_brings_the_die_nearest_the_target(table):
    family = table.family()
    referral = refer(family, table.calibrated(family.reading(-3.0, 1e-12, 0.5), 1e-12), 1e-12)
    code, margins = choose(family, referral, 51.0)
    assert set(margins) == set(STEPS)
    assert abs(margins[code] - 60.0) == min(abs(value - 60.0) for value in margins.values())
    assert margins[code] == pytest.approx(family.margin(-3.0 + step_of(code), 0.5), abs=0.05)
