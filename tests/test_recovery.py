import runpy
from pathlib import Path

import numpy as np
import pytest

from firmloop.errors import MeasurementError
from firmloop.post import main
from firmloop.recovery import recover, track_phases

ROOT = Path(__file__).resolve().parents[1]
CASES = runpy.run_path(str(ROOT / "tests" / "cases" / "make_recovery_cases.py"))
LEVELS = "0.8,0.4,0.2"


@pytest.fixture(scope="module")
def cases():
    return ROOT / "tests" / "cases"


def run(monkeypatch, capsys, folder, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(["recovery", *argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    values = {}
    for line in out.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        assert name not in values, name
        values[name] = float(number)
    return values


def record(level=0.4, recovery=20e-9, stop=400e-9):
    """One track phase from 200 to 330 ns on a fine uniform grid."""
    time = np.linspace(0, stop, int(stop / 0.05e-9) + 1)
    start, end = 200e-9, 330e-9
    clock = np.where((time >= start) & (time < end), 1.8, 0.0)
    tau = recovery / np.log(1e3)
    after = np.clip(time - start, 0, None)
    sampled = np.where(time >= start, level * (1 - np.exp(-after / tau)), 0.0)
    return time, np.full_like(time, level), sampled, clock


# KNOWN ANSWERS

def test_recovery_matches_the_closed_form(monkeypatch, capsys, cases):
    code, out, err = run(monkeypatch, capsys, cases / "recovery", "--levels", LEVELS)
    assert code == 0, err
    values = figures(out)
    for tag, recovery in zip(("800mv", "400mv", "200mv"), CASES["RECOVERIES"]):
        assert values[f"recovery_ns_{tag}"] == pytest.approx(recovery * 1e9, abs=0.05)
        assert values[f"switch_recovery_ns_{tag}"] == pytest.approx(
            CASES["SWITCH_RECOVERY"] * 1e9, abs=0.1)
    assert values["recovery_ns"] == pytest.approx(30, abs=0.05)
    assert values["held_v_800mv"] == pytest.approx(0.792, rel=1e-9)
    assert values["held_v_200mv"] == pytest.approx(0.198, rel=1e-9)


def test_recovery_is_timed_from_the_clock_edge_to_the_last_band_exit():
    # A factor of two in the time constant, or a start at the wrong clock edge, moves it by
    # far more than the tolerance.
    for recovery in (10e-9, 40e-9, 80e-9):
        (result,) = recover(*record(recovery=recovery), [0.4])
        assert result.recovery_time == pytest.approx(recovery, abs=0.05e-9)
        assert result.start == pytest.approx(200e-9, abs=0.05e-9)
        assert result.end == pytest.approx(330e-9, abs=0.05e-9)


def test_band_is_a_tenth_of_a_percent_of_the_held_level():
    time, held, sampled, clock = record(recovery=20e-9)
    (wide,) = recover(time, held, sampled, clock, [0.4], band=2e-3)
    tau = 20e-9 / np.log(1e3)
    assert wide.recovery_time == pytest.approx(tau * np.log(500), abs=0.05e-9)


def test_negative_levels_measure_alike(monkeypatch, capsys, cases):
    code, out, err = run(monkeypatch, capsys, cases / "recovery_negative", "--levels=-0.8,-0.4,-0.2")
    assert code == 0, err
    values = figures(out)
    assert values["recovery_ns"] == pytest.approx(30, abs=0.05)
    assert values["held_v_800mv"] == pytest.approx(-0.792, rel=1e-9)


def test_clock_edges_are_read_at_half_the_swing():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0]) * 1e-9
    clock = np.array([0, 0, 1.8, 1.8, 0.9, 0, 0])
    ((start, end),) = track_phases(time, clock)
    assert start == pytest.approx(1.5e-9)
    assert end == pytest.approx(4e-9)


# WORST OF THE LEVELS

@pytest.mark.parametrize("case, worst_tag", [("recovery", "800mv"), ("recovery_reversed", "200mv")])
def test_worst_level_is_picked_in_either_order(monkeypatch, capsys, cases, case, worst_tag):
    code, out, err = run(monkeypatch, capsys, cases / case, "--levels", LEVELS)
    assert code == 0, err
    values = figures(out)
    assert values["recovery_ns"] == pytest.approx(30, abs=0.05)
    assert values[f"recovery_ns_{worst_tag}"] == values["recovery_ns"]
    assert values["recovery_ns_400mv"] == pytest.approx(20, abs=0.05)


# REFUSED RECORDS

@pytest.mark.parametrize("case, argv, message", [
    ("recovery_negative", ["--levels", LEVELS], "not within 5% of the expected 0.8"),
    ("recovery", ["--levels=-0.8,-0.4,-0.2"], "not within 5% of the expected -0.8"),
    ("recovery_slow", ["--levels", LEVELS], "does not settle before 6.7e-07"),
    ("recovery_late", ["--levels", LEVELS], "enters its band 5 ns before the phase ends"),
    ("recovery_short", ["--levels", LEVELS], "record ends inside the track phase"),
    ("recovery_two_phases", ["--levels", LEVELS], "2 track phases in the record for 3 levels"),
    ("recovery_unreset", ["--levels", LEVELS], "capacitors were not reset"),
    ("recovery_garbled", ["--levels", LEVELS], "unparsable number"),
    ("recovery", ["--levels", "0.8,0.4"], "3 track phases in the record for 2 levels"),
    ("recovery", ["--levels", "0.8,0.4,-0.4"], "repeat a magnitude"),
])
def test_refused_record_prints_no_figure(monkeypatch, capsys, cases, case, argv, message):
    code, out, err = run(monkeypatch, capsys, cases / case, *argv)
    assert code == 1
    assert out == ""
    assert message in err


def test_missing_record_fails(monkeypatch, capsys, tmp_path):
    code, out, err = run(monkeypatch, capsys, tmp_path, "--levels", LEVELS)
    assert code == 1
    assert out == ""
    assert "sample.dat: no such file" in err


def test_record_missing_a_vector_fails(monkeypatch, capsys, tmp_path, cases):
    lines = (cases / "recovery" / "sample.dat").read_text().splitlines()
    trimmed = [" ".join(line.split()[:5]) for line in lines]
    (tmp_path / "sample.dat").write_text("\n".join(trimmed) + "\n")
    code, out, err = run(monkeypatch, capsys, tmp_path, "--levels", LEVELS)
    assert code == 1
    assert out == ""
    assert "missing vector ideal_sampled" in err


def test_clock_high_at_the_start_is_refused():
    time, held, sampled, clock = record()
    clock[:10] = 1.8
    with pytest.raises(MeasurementError, match="clock is high at the start"):
        recover(time, held, sampled, clock, [0.4])


def test_flat_clock_is_refused():
    time, held, sampled, _ = record()
    with pytest.raises(MeasurementError, match="clock swings"):
        recover(time, held, sampled, np.zeros_like(time), [0.4])


def test_moving_held_level_is_refused():
    time, held, sampled, clock = record(level=0.2)
    held = held + 4e-3 * time / time[-1]
    with pytest.raises(MeasurementError, match="held level before"):
        recover(time, held, sampled, clock, [0.2])


# CONVERTER SWITCH NETLIST

def test_sampler_is_kit_devices_with_junctions():
    kit = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}
    devices = []
    for line in (ROOT / "benches" / "sampler.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith(("*", ".")):
            continue
        devices.append(words)
        assert words[0].startswith("x"), words
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        assert model in kit, words
        assert "m" not in settings and "mult" not in settings, words
        if "fet" in model:
            assert {"ad", "as", "pd", "ps"} <= settings.keys(), words
    assert any("sky130_fd_pr__cap_mim_m3_1" in words for words in devices)
