import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import mirror_caps  # noqa: E402

NETS = ["o1p", "o1n", "outp", "outn", "sp", "sn", "senp", "senn"]


def netlist(tmp_path, values, extra=""):
    lines = [".subckt core vdd vss sp sn outp outn senp senn vocm nbias"]
    for index, (net, value) in enumerate(values.items()):
        lines.append(f"C{index} {net} vss {value}")
    lines.append(extra)
    lines.append(".ends")
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_totals_add_every_capacitor_on_a_net_in_farads():
    text = "C1 a b 2f\nC2 a vss 0.5p\nX1 a b c nfet\nC3 b vss 3e-15\n"
    total = mirror_caps.totals(text)
    assert total["a"] == pytest.approx(502e-15)
    assert total["b"] == pytest.approx(5e-15)


def test_inner_net_found_by_its_instance_path():
    assert mirror_caps.find({"xinput_o1p": 1.0, "o1n": 2.0}, "o1p") == 1.0
    assert mirror_caps.find({"xa_o1p": 1.0, "xb_o1p": 2.0}, "o1p") is None


def test_matched_halves_pass(tmp_path, capsys):
    values = {net: "10f" for net in NETS}
    values["o1n"] = "10.4f"  # 3.9%
    assert mirror_caps.main([netlist(tmp_path, values)]) == 0
    assert "3.92%" in capsys.readouterr().out


@pytest.mark.parametrize("low, high", [("sp", "sn"), ("sn", "sp")])
def test_difference_over_five_percent_fails_either_way_round(tmp_path, low, high):
    values = {net: "10f" for net in NETS}
    values[low], values[high] = "10f", "10.6f"
    assert mirror_caps.main([netlist(tmp_path, values)]) == 1


def test_missing_net_fails(tmp_path):
    values = {net: "10f" for net in NETS if net != "senn"}
    assert mirror_caps.main([netlist(tmp_path, values)]) == 1


def test_missing_file_fails(tmp_path):
    assert mirror_caps.main([str(tmp_path / "absent.spice")]) == 1


def test_garbled_value_raises(tmp_path):
    values = {net: "10f" for net in NETS}
    values["outp"] = "ten"
    with pytest.raises(ValueError):
        mirror_caps.main([netlist(tmp_path, values)])
