import re
import runpy
from pathlib import Path

import numpy as np
import pytest

from firmloop import trimbench
from firmloop.errors import MeasurementError
from firmloop.modelbench import ROOT, BenchError
from firmloop.trim import STEPS, write_table
from firmloop.trimbench import coded, deck, guard, guard_lines, main, plain_bench

MAKE_CASES = runpy.run_path(str(Path(__file__).resolve().parent / "cases" / "make_cases.py"))
CELLS = ["bias", "input_stage", "output_stage", "cmfb", "core", "feedback", "test_mux"]

# A test-mode loop with 1 pF pins at the tester's condition, moved along the codes as the trim does
BASE = {
    "a0": 1701.0, "fp1_hz": 55.0e3, "fp2_hz": 101.1e6, "fz_hz": 930.7e6, "b0": 0.5024,
    "req_ohm": 2513.0, "csum_f": 337.2e-15, "pin_gain": 0.9997,
}
PIN = {"pin_ohm": 226.6, "pin_parasitic_f": 52.9e-15, "zout_ohm": 382.6, "zout_hz": 122.9e6,
       "dc_pin_ohm": 235.3}


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n.temp 125\n.param vdd=1.62\n")
    netlist.write_text("".join(f"* {cell}\n.subckt {cell} a b\n.ends {cell}\n" for cell in CELLS))
    table = tmp_path / "trim_table.toml"
    sets = {code: dict(BASE, fp2_hz=BASE["fp2_hz"] * (1 + 0.08 * step) ** 1.4)
            for code, step in STEPS.items()}
    processes = {"ss": dict(BASE, fp1_hz=BASE["fp1_hz"] * 0.8), "ff": dict(BASE, fp1_hz=BASE["fp1_hz"] * 1.25)}
    write_table(table, sets, PIN, processes, [(1.0, 0.0, 1.0), (20.0, 0.0, 1.0)], 60.0, 1, "made by the tests")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv(trimbench.TABLE_ENV, str(table))
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    (tmp_path / "run").mkdir()
    return tmp_path


def deck_lines(bench, code=0, cpin="1p", tester=False):
    return deck(plain_bench(bench), code, cpin, tester).splitlines()


# DECKS

def test_tester_deck_overrides_the_header_after_it(signoff_env):
    lines = deck_lines("screen", tester=True)
    assert lines[1:5] == [f".include {signoff_env / 'header.spice'}", ".temp 27", ".param vdd=1.8",
                          f".include {signoff_env / 'cells.spice'}"]


def test_corner_deck_keeps_the_header_condition(signoff_env):
    lines = deck_lines("settle", code=3)
    assert lines[1:3] == [f".include {signoff_env / 'header.spice'}", f".include {signoff_env / 'cells.spice'}"]
    assert not any(line.startswith((".temp", ".param vdd")) for line in lines)


@pytest.mark.parametrize("code", [0, 3, 4])
def test_code_and_pin_load_follow_the_fixture(signoff_env, code):
    lines = deck_lines("loop_test", code, "10p")
    fixture = lines.index(f".include {ROOT}/benches/fixture.spice")
    assert lines[fixture + 1:fixture + 3] == [".param cpin=10p", f".param code={code}"]


@pytest.mark.parametrize("bench", ["pin_path", "screen", "loop_test", "settle"])
def test_decks_include_no_listed_cell(signoff_env, bench):
    text = "\n".join(deck_lines(bench))
    included = re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE)
    assert not [path for path in included if Path(path).parent == ROOT / "circuits" and Path(path).stem in CELLS]
    assert "$ROOT" not in text


@pytest.mark.parametrize("bench, top", [("screen", "benches/driver_cut.spice"),
                                        ("settle", "circuits/driver.spice"),
                                        ("pin_path", "circuits/driver.spice")])
def test_decks_keep_the_level_above_and_drop_their_title(signoff_env, bench, top):
    lines = deck_lines(bench)
    assert f".include {ROOT}/{top}" in lines
    title = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[0]
    assert title not in lines
    assert lines[0].startswith(f"{bench} at code 0")


def test_deck_without_the_fixture_fails(signoff_env, tmp_path):
    plain = tmp_path / "plain.sp"
    plain.write_text("a deck\n.include $ROOT/circuits/driver.spice\n.end\n")
    with pytest.raises(BenchError, match="fixture"):
        deck(trimbench.Bench("plain", plain, None), 0, "1p")


def test_deck_refuses_a_code_outside_the_register(signoff_env):
    with pytest.raises(MeasurementError):
        deck_lines("screen", code=8)


def test_decks_need_the_run_netlist(signoff_env, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        deck_lines("screen")


def test_benches_come_with_their_posts_from_the_configuration():
    screen = plain_bench("screen")
    assert screen.deck == ROOT / "benches" / "screen.sp"
    assert screen.post.edge == pytest.approx(100e-9)
    assert screen.post.limits == Path("runs/screen_limits.toml")
    assert plain_bench("loop_test").post.beta == [0.5]
    assert plain_bench("pin_path").post is None
    with pytest.raises(BenchError):
        plain_bench("model")


# GUARD

def test_guard_of_one_code():
    assert guard([0], 1) == [7, 0, 1]
    assert guard([0], 0) == [0]


@pytest.mark.parametrize("codes, expected", [
    ([7, 1], [6, 7, 0, 1, 2]),
    ([5, 1], [4, 5, 6, 0, 1, 2]),   # three steps apart, the gap between them left out
])
def test_guard_of_unequal_codes_in_both_orders(codes, expected):
    assert guard(codes, 1) == expected
    assert guard(codes[::-1], 1) == expected


@pytest.mark.parametrize("codes, error, expected", [
    ([4], 1, [4, 5]),
    ([3], 1, [2, 3]),
    ([4, 3], 2, [4, 5, 6, 1, 2, 3]),
    ([0], 9, [4, 5, 6, 7, 0, 1, 2, 3]),
])
def test_guard_stops_at_the_range_ends(codes, error, expected):
    assert guard(codes, error) == expected


@pytest.mark.parametrize("codes, error", [([], 1), ([0], -1), ([0], 0.5), ([8], 1)])
def test_guard_refuses_what_it_cannot_take(codes, error):
    with pytest.raises(MeasurementError):
        guard(codes, error)


# PRINTED LINES

def test_code_goes_before_the_unit():
    assert coded("pm_test_deg", 3) == "pm_test_code3_deg"
    assert coded("settle_ns", 7) == "settle_code7_ns"


def test_guard_lines_give_every_code_under_the_row_name_and_its_own():
    results = {7: {"pm_test_deg": 58.8, "settle_ns": 25.0}, 0: {"pm_test_deg": 60.9, "settle_ns": 26.0}}
    assert guard_lines(results) == [
        ("pm_test_deg", 58.8), ("pm_test_code7_deg", 58.8), ("pm_test_deg", 60.9), ("pm_test_code0_deg", 60.9),
        ("settle_ns", 25.0), ("settle_code7_ns", 25.0), ("settle_ns", 26.0), ("settle_code0_ns", 26.0),
    ]


def test_a_figure_missing_at_one_code_leaves_its_row_without_values():
    results = {7: {"pm_test_deg": 58.8, "settle_ns": 25.0}, 0: {"pm_test_deg": 60.9}}
    lines = guard_lines(results)
    assert [name for name, _ in lines if name.startswith("settle")] == ["settle_code7_ns"]
    assert ("pm_test_deg", 60.9) in lines


# WHOLE BENCH
# ngspice is replaced by records written from closed-form waveforms.

def write_settle(folder):
    edges = (200e-9, 450e-9)
    time = MAKE_CASES["step_grid"](edges[1] + 250e-9)
    response, edge = MAKE_CASES["edge_response"], MAKE_CASES["input_edge"]
    vout = -0.25 + response(time, edges[0], 0.5, 0.6, 30e6) - response(time, edges[1], 0.5, 0.6, 30e6)
    vin = -0.125 + edge(time, edges[0], 0.25) - edge(time, edges[1], 0.25)
    MAKE_CASES["write_wrdata"](folder / "step.dat", ["time", "vout", "vin", "idd"],
                               [time, vout, vin, np.full_like(time, 0.65e-3)])


def fake_simulate(pin_ohm=240.0, skip=(), garble=None):
    decks = {}

    def simulate(folder, name, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(text)
        decks[folder.relative_to(folder.parents[1]).as_posix()] = text
        if name in skip:
            return
        if name == "pin_path":
            (folder / "pin_path.log").write_text(f"rpin_p_ohm = {pin_ohm}\nrpin_ohm = {pin_ohm}\n")
        elif name == "screen":
            load = re.search(r"^\.param cpin=(\d+)p$", text, re.MULTILINE).group(1)
            MAKE_CASES["write_screen"](folder, load=float(load))
        elif name == "loop_test":
            MAKE_CASES["write_loop"](folder, "", 2e4)
        elif name == "settle":
            write_settle(folder)
        if garble and name in garble:
            MAKE_CASES["garble"](folder / garble[name], 300, 1, "4.9e-0x")

    return simulate, decks


def run_bench(monkeypatch, capsys, **fake):
    simulate, decks = fake_simulate(**fake)
    monkeypatch.setattr(trimbench, "simulate", simulate)
    status = main()
    out, err = capsys.readouterr()
    return status, out, err, decks


def printed(out):
    values = {}
    for line in out.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values.setdefault(name, []).append(float(number))
    return values


def test_bench_prints_the_codes_and_every_guarded_code(signoff_env, monkeypatch, capsys):
    status, out, err, decks = run_bench(monkeypatch, capsys)
    assert status == 0, err
    values = printed(out)
    chosen = [int(values[f"code_{load}pf"][0]) for load in (1, 10, 20)]
    steps = [STEPS[code] for code in chosen]
    assert values["code_spread_steps"] == [max(steps) - min(steps)]
    assert values["tester_pin_path_ohm"] == [240.0]
    for load in (1, 10, 20):
        assert len(values[f"referred_margin_{load}pf_deg"]) == 1
        assert len(values[f"position_{load}pf_steps"]) == 1
        assert len(values[f"process_{load}pf"]) == 1
        assert values[f"tester_rise_{load}pf_ns"][0] > 0
        assert values[f"tester_overshoot_{load}pf_pct"][0] > 0

    codes = guard(chosen, 1)
    for name in ("pm_test_deg", "settle_ns", "pm_error_deg"):
        assert len(values[name]) == len(codes)
        assert sorted(values[name]) == sorted(values[coded(name, code)][0] for code in codes)
    assert sorted(key for key in decks if key.startswith("code")) == sorted(
        f"code{code}/{bench}" for code in codes for bench in ("loop_test", "settle", "screen"))


def test_only_the_tester_runs_take_the_tester_condition(signoff_env, monkeypatch, capsys):
    status, _, err, decks = run_bench(monkeypatch, capsys)
    assert status == 0, err
    for key, text in decks.items():
        assert (".temp 27" in text.splitlines()) == key.startswith("tester/")
        assert ".param code=0" in text.splitlines() or not key.startswith("tester/")


def test_a_refused_reading_chooses_no_code(signoff_env, monkeypatch, capsys):
    status, out, err, decks = run_bench(monkeypatch, capsys, pin_ohm=5000.0)
    assert status == 0, err
    values = printed(out)
    assert not [name for name in values if name.startswith("code")]
    assert "pm_test_deg" not in values
    assert "reading refused" in out
    assert not [key for key in decks if key.startswith("code")]


def test_a_guard_figure_that_cannot_be_made_is_not_printed(signoff_env, monkeypatch, capsys):
    status, out, err, _ = run_bench(monkeypatch, capsys, skip=("settle",))
    assert status == 0, err
    values = printed(out)
    assert not [name for name in values if name.startswith("settle")]
    assert "pm_test_deg" in values
    assert "no settle_ns at code" in out


def test_a_missing_table_fails(signoff_env, monkeypatch, capsys):
    monkeypatch.setenv(trimbench.TABLE_ENV, str(signoff_env / "none.toml"))
    status, out, err, decks = run_bench(monkeypatch, capsys)
    assert status == 1
    assert out == ""
    assert "none.toml" in err
    assert not decks


def test_the_default_table_is_the_committed_one(monkeypatch):
    monkeypatch.delenv(trimbench.TABLE_ENV, raising=False)
    assert trimbench.table_path() == ROOT / "runs" / "trim_table.toml"


@pytest.mark.parametrize("fake", [{"skip": ("screen",)}, {"skip": ("pin_path",)},
                                  {"garble": {"screen": "screen.dat"}}])
def test_a_missing_or_garbled_tester_record_fails(signoff_env, monkeypatch, capsys, fake):
    status, out, err, _ = run_bench(monkeypatch, capsys, **fake)
    assert status == 1
    assert out == ""
    assert err.startswith("firmloop.trimbench: ")


def test_a_code_parameter_is_refused(signoff_env, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CODE", "3")
    status, out, _, decks = run_bench(monkeypatch, capsys)
    assert status == 1
    assert out == ""
    assert not decks
