import math
import runpy
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from firmloop.entry import NAMES, enter_test_mode
from firmloop.errors import MeasurementError
from firmloop.post import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "entry"
GENERATOR = runpy.run_path(str(CASES / "make_entry_cases.py"))
DEFAULTS = GENERATOR["DEFAULTS"]
START = GENERATOR["EDGE"] + GENERATOR["DELAY"]
STEP = 0.15
VOCM_BAND = 50e-3


def run(monkeypatch, capsys, folder, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(["entry", *argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def run_case(monkeypatch, capsys, tmp_path, case, step=STEP):
    """Posts a committed record under the name that the bench writes."""
    shutil.copy(CASES / case / GENERATOR["RECORD"], tmp_path / "entry.dat")
    return run(monkeypatch, capsys, tmp_path, "--step", str(step))


def figures(out):
    values = {}
    for line in out.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        assert name not in values, name
        values[name] = float(number)
    return values


def measure(stop=600e-9, **changes):
    """Entry figures of the generator's waveforms on a uniform 0.05 ns grid."""
    time = np.linspace(0, stop, round(stop / 0.05e-9) + 1)
    record = GENERATOR["signals"](time, **changes)
    return enter_test_mode(*(record[name] for name in NAMES), STEP)


def exponential_exit(amplitude, tau, band):
    """Seconds after the edge at which amplitude * exp(-t / tau) falls to band."""
    return GENERATOR["DELAY"] + tau * math.log(amplitude / band)


def last_crossing(function, start, stop, band):
    """Last time in [start, stop] at which |function| falls to band, from the continuous form."""
    times = np.linspace(start, stop, 200001)
    outside = np.flatnonzero(np.abs(function(times)) > band)
    j = outside[-1]
    side = np.sign(function(times[j]))
    return brentq(lambda t: function(np.array([t]))[0] - side * band, times[j], times[j + 1],
                  xtol=1e-15)


# KNOWN ANSWERS

def test_exponential_record_matches_the_closed_form(monkeypatch, capsys, tmp_path):
    code, out, err = run_case(monkeypatch, capsys, tmp_path, "exponential")
    assert code == 0, err
    values = figures(out)

    # outn, with the longer time constant, returns and settles last
    offset = DEFAULTS["offset"]
    entry = exponential_exit(DEFAULTS["dip"][1], DEFAULTS["tau"][1], VOCM_BAND + offset)
    assert values["entry_ns"] == pytest.approx(entry * 1e9, abs=0.02)
    outputs = exponential_exit(DEFAULTS["dip"][1], DEFAULTS["tau"][1], 1e-3)
    assert values["settle_outputs_ns"] == pytest.approx(outputs * 1e9, abs=0.02)

    # tstp starts lower and so settles last; the pin difference decays from the normal-mode one
    final = GENERATOR["pin_final"](DEFAULTS)
    pins = exponential_exit(final - DEFAULTS["pin_normal"][0], DEFAULTS["pin_tau"][0], 1e-3)
    assert values["settle_pins_ns"] == pytest.approx(pins * 1e9, abs=0.02)
    difference = abs(DEFAULTS["pin_normal"][0] - DEFAULTS["pin_normal"][1])
    settled = exponential_exit(difference, DEFAULTS["pin_tau"][0], 1e-3 * STEP)
    assert values["settle_diff_ns"] == pytest.approx(settled * 1e9, abs=0.02)
    assert values["wait_ns"] == values["settle_pins_ns"]

    kick = DEFAULTS["vocm_kick"]
    bottom = 0.9 + kick + offset
    assert values["dip_v"] == pytest.approx(bottom - sum(DEFAULTS["dip"]) / 2, abs=1e-6)
    assert values["out_min_v"] == pytest.approx(bottom - max(DEFAULTS["dip"]), abs=1e-6)
    assert values["peak_v"] == pytest.approx(0.9 + offset, abs=1e-6)
    assert values["out_max_v"] == pytest.approx(0.9 + offset, abs=1e-6)
    assert values["pin_normal_mv"] == pytest.approx(3.0, abs=1e-6)
    assert values["vocm_move_mv"] == pytest.approx(abs(kick) * 1e3, abs=1e-6)
    assert values["cm_error_mv"] == pytest.approx(offset * 1e3, abs=1e-6)


def test_ringing_return_is_timed_to_the_last_exit(monkeypatch, capsys, tmp_path):
    code, out, err = run_case(monkeypatch, capsys, tmp_path, "ringing")
    assert code == 0, err
    values = figures(out)

    case = {**DEFAULTS, "tau": (30e-9, 28e-9), "ringing": 80e-9}
    edge = GENERATOR["EDGE"]
    entries = []
    for side in (0, 1):
        def away(t, side=side):
            return GENERATOR["output_return"](t, case, side)

        entries.append(last_crossing(away, START, START + 300e-9, VOCM_BAND) - edge)
    # The overshoot of about 85 mV above vocm half a period after the dip leaves the band again,
    # so the first return near 20 ns is not the answer.
    assert max(entries) > 40e-9
    assert values["entry_ns"] == pytest.approx(max(entries) * 1e9, abs=0.05)
    assert values["peak_v"] > 0.9 + VOCM_BAND


@pytest.mark.parametrize("tau", [6e-9, 12e-9, 24e-9])
def test_return_scales_with_the_time_constant(tau):
    # a factor of two in the time constant moves the return by far more than the tolerance
    result = measure(tau=(tau, tau / 2))
    expected = exponential_exit(DEFAULTS["dip"][0], tau, VOCM_BAND + DEFAULTS["offset"])
    assert result.entry_time == pytest.approx(expected, abs=0.01e-9)
    assert result.edge == pytest.approx(GENERATOR["EDGE"], abs=1e-15)


def test_return_is_judged_against_vocm_as_it_moves():
    # vocm moves by 40 mV with a 20 ns tail, which the outputs follow; against a fixed 0.9 V the
    # return would read 3 ns late
    result = measure(vocm_tau=20e-9)
    expected = exponential_exit(DEFAULTS["dip"][1], DEFAULTS["tau"][1],
                                VOCM_BAND + DEFAULTS["offset"])
    assert result.entry_time == pytest.approx(expected, abs=0.01e-9)


def test_outputs_that_stay_in_the_band_return_at_once():
    result = measure(dip=(0.02, 0.03))
    assert result.entry_time == 0.0
    assert result.dip == pytest.approx(0.9 + DEFAULTS["vocm_kick"] + DEFAULTS["offset"] - 0.025)


def test_difference_band_is_the_readable_floor_of_the_step():
    time = np.linspace(0, 600e-9, 12001)
    record = GENERATOR["signals"](time)
    values = [record[name] for name in NAMES]
    wide = enter_test_mode(*values, 2 * STEP)
    narrow = enter_test_mode(*values, STEP)
    assert narrow.difference_settle - wide.difference_settle == pytest.approx(
        DEFAULTS["pin_tau"][0] * math.log(2), abs=0.01e-9)


# WORST OF EACH PAIR

def swapped(pair):
    return pair[::-1]


def test_later_output_sets_the_return_in_either_order():
    forward = measure()
    backward = measure(dip=swapped(DEFAULTS["dip"]), tau=swapped(DEFAULTS["tau"]))
    assert backward.entry_time == pytest.approx(forward.entry_time, abs=1e-15)
    assert backward.outputs_settle == pytest.approx(forward.outputs_settle, abs=1e-15)
    assert backward.lowest == pytest.approx(forward.lowest, abs=1e-15)
    early = measure(tau=(DEFAULTS["tau"][1], DEFAULTS["tau"][1]))
    assert early.entry_time > measure(tau=(DEFAULTS["tau"][0], DEFAULTS["tau"][0])).entry_time


def test_later_pin_and_higher_normal_level_in_either_order():
    forward = measure(pin_normal=(2e-3, 0.1), pin_tau=(20e-9, 25e-9))
    backward = measure(pin_normal=(0.1, 2e-3), pin_tau=(25e-9, 20e-9))
    assert forward.pins_settle == pytest.approx(backward.pins_settle, abs=1e-15)
    assert forward.pin_normal == pytest.approx(0.1) and backward.pin_normal == pytest.approx(0.1)
    assert forward.pins_settle > measure(pin_normal=(2e-3, 0.1)).pins_settle


@pytest.mark.parametrize("changes, last", [
    ({"tau": (12e-9, 40e-9)}, "outputs_settle"),
    ({}, "pins_settle"),
    ({"pin_normal": (2e-3, 0.3)}, "difference_settle"),
])
def test_wait_is_set_by_whatever_settles_last(changes, last):
    result = measure(**changes)
    parts = ("outputs_settle", "pins_settle", "difference_settle")
    assert max(parts, key=lambda part: getattr(result, part)) == last
    assert result.wait == getattr(result, last)


# REFUSED RECORDS

@pytest.mark.parametrize("case, message", [
    ("never_returns", "outn ends -298 mV from vocm, beyond 50 mV, so the output does not return"),
    ("cut_short", "record ends 150 ns after the mode edge"),
    ("slow_pins", "tstn at the end of the record moves"),
    ("garbled", "unparsable number"),
])
def test_refused_record_prints_no_figure(monkeypatch, capsys, tmp_path, case, message):
    code, out, err = run_case(monkeypatch, capsys, tmp_path, case)
    assert code == 1
    assert out == ""
    assert message in err


def test_missing_record_fails(monkeypatch, capsys, tmp_path):
    code, out, err = run(monkeypatch, capsys, tmp_path, "--step", str(STEP))
    assert code == 1
    assert out == ""
    assert "entry.dat: no such file" in err


def test_record_without_the_mode_pin_fails(monkeypatch, capsys, tmp_path):
    lines = (CASES / "exponential" / GENERATOR["RECORD"]).read_text().splitlines()
    trimmed = [" ".join(line.split()[:6]) for line in lines]
    (tmp_path / "entry.dat").write_text("\n".join(trimmed) + "\n")
    code, out, err = run(monkeypatch, capsys, tmp_path, "--step", str(STEP))
    assert code == 1
    assert out == ""
    assert "missing vector mode" in err


def uniform_record(**changes):
    time = np.linspace(0, 600e-9, 12001)
    return GENERATOR["signals"](time, **changes)


@pytest.mark.parametrize("mode, message", [
    (lambda t: np.zeros_like(t), "mode pin swings 0 V"),
    (lambda t: np.full_like(t, 1.8), "mode pin swings 0 V"),
    (lambda t: 1.8 - GENERATOR["mode"](t), "mode pin is high at the start"),
    (lambda t: GENERATOR["mode"](t) * (t < 400e-9), "mode pin is low at the end"),
    (lambda t: GENERATOR["mode"](t) * ((t < 300e-9) | (t > 310e-9)), "crosses half its swing 3"),
])
def test_mode_pin_must_rise_once(mode, message):
    record = uniform_record()
    record["mode"] = mode(record["time"])
    with pytest.raises(MeasurementError, match=message):
        enter_test_mode(*(record[name] for name in NAMES), STEP)


def test_pin_switch_that_stays_open_is_refused():
    record = uniform_record()
    record["tstn"] = np.full_like(record["time"], 3e-3)
    with pytest.raises(MeasurementError, match="tstn ends -899 mV from outn, so its switch did not"):
        enter_test_mode(*(record[name] for name in NAMES), STEP)


def test_outputs_off_vocm_before_the_edge_are_refused():
    with pytest.raises(MeasurementError, match="outp sits \\+80 mV from vocm before the mode edge"):
        measure(offset=80e-3)


def test_outputs_moving_before_the_edge_are_refused():
    record = uniform_record()
    record["outp"] = record["outp"] + 2e-3 * np.sin(2 * np.pi * record["time"] / 200e-9)
    with pytest.raises(MeasurementError, match="outp before the mode edge moves"):
        enter_test_mode(*(record[name] for name in NAMES), STEP)


def test_edge_too_early_for_the_normal_mode_window_is_refused():
    record = uniform_record()
    shifted = {name: np.interp(record["time"] + 70e-9, record["time"], values)
               for name, values in record.items() if name != "time"}
    with pytest.raises(MeasurementError, match="less than 50 ns of normal mode"):
        enter_test_mode(record["time"], *(shifted[name] for name in NAMES[1:]), STEP)


@pytest.mark.parametrize("step", [0.0, -0.15, float("nan")])
def test_step_must_be_a_positive_number(step):
    record = uniform_record()
    with pytest.raises(MeasurementError):
        enter_test_mode(*(record[name] for name in NAMES), step)


# RECORDS AND BENCH

def test_committed_records_match_their_generator(tmp_path):
    GENERATOR["write_cases"](tmp_path)
    record = GENERATOR["RECORD"]
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob(record))
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob(record))
    assert written == committed
    for relative in written:
        fresh = (tmp_path / relative).read_text().splitlines()
        kept = (CASES / relative).read_text().splitlines()
        assert len(fresh) == len(kept), relative
        assert fresh[0] == kept[0], relative
        assert all(same_fields(first, second) for first, second in zip(fresh, kept)), relative


def same_fields(first, second):
    """Equal numbers to eight digits, and equal text where a garbled record holds it."""
    for a, b in zip(first.split(), second.split(), strict=True):
        try:
            if float(a) != pytest.approx(float(b), rel=1e-8, abs=1e-15):
                return False
        except ValueError:
            if a != b:
                return False
    return True


def test_bench_writes_the_vectors_that_the_post_reads():
    deck = (ROOT / "benches" / "entry.sp").read_text().splitlines()
    lines = [line.split() for line in deck if line.startswith("wrdata ")]
    assert len(lines) == 1
    assert lines[0][1] == "entry.dat"
    assert ["time"] + lines[0][2:] == NAMES
