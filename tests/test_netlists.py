import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = sorted((ROOT / "circuits").glob("*.spice"))
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8": 4,
    "sky130_fd_pr__pfet_01v8": 4,
    "sky130_fd_pr__res_high_po": 3,
    "sky130_fd_pr__cap_mim_m3_1": 2,
}
RESISTOR_WIDTHS = {0.35, 0.69, 1.41, 2.85, 5.73}
JUNCTIONS = {"ad", "as", "pd", "ps"}
ESTIMATES = {("cwire_", "WIRE LOAD ESTIMATES"), ("cwell_", "DEEP N-WELL JUNCTIONS")}
DRAWN = {"core.spice", "input_stage.spice", "output_stage.spice", "cmfb.spice"}


def cards(path):
    lines = []
    section = ""
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("*"):
            if re.fullmatch(r"\* [A-Z][A-Z /-]+", line):
                section = line[2:]
            continue
        line = line.split("$")[0].strip()
        if line.startswith("+"):
            lines[-1][1].extend(line[1:].split())
        elif line:
            lines.append((section, line.split()))
    return lines


def subcircuits():
    names = {}
    for path in CIRCUITS:
        for _, words in cards(path):
            if words[0].lower() == ".subckt":
                names[words[1]] = len(words) - 2
    return names


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def instances():
    for path in CIRCUITS:
        for section, words in cards(path):
            if not words[0].startswith("."):
                yield path.name, section, words


def test_one_subcircuit_a_file_named_after_it():
    for path in CIRCUITS:
        names = [words[1] for _, words in cards(path) if words[0].lower() == ".subckt"]
        assert names == [path.stem], path.name


@pytest.mark.parametrize("name, section, words", list(instances()))
def test_instance_is_a_kit_device_or_a_block(name, section, words):
    blocks = subcircuits()
    element = words[0].lower()

    # estimated wire loads and well junctions are the only ideal elements, and never in the drawn core
    if element[0] != "x":
        assert name not in DRAWN, (name, words)
        assert (element, section) in ESTIMATES or any(
            element.startswith(prefix) and section == heading for prefix, heading in ESTIMATES
        ), (name, words)
        return

    nodes = [word for word in words[1:] if "=" not in word]
    model = nodes[-1]
    settings = parameters(words)
    assert "m" not in settings and "mult" not in settings, (name, words)
    if model in blocks:
        assert len(nodes) - 1 == blocks[model], (name, words)
        return

    assert model in KIT_DEVICES, (name, words)
    assert len(nodes) - 1 == KIT_DEVICES[model], (name, words)
    if "fet" in model:
        assert JUNCTIONS <= settings.keys(), (name, words)
    if "res_high_po" in model:
        assert float(settings["w"]) in RESISTOR_WIDTHS, (name, words)


def test_feedback_units_are_identical():
    units = [
        words for name, _, words in instances()
        if name == "feedback.spice" and "sky130_fd_pr__res_high_po" in words
    ]
    assert len(units) == 10
    assert len({(parameters(words)["w"], parameters(words)["l"]) for words in units}) == 1


def test_input_pair_area():
    pair = [
        words for name, _, words in instances()
        if name == "input_stage.spice" and words[0].startswith("xpair")
    ]
    assert len(pair) == 2
    for words in pair:
        settings = parameters(words)
        assert float(settings["w"]) * float(settings["l"]) >= 25
    assert parameters(pair[0]) == parameters(pair[1])


def test_input_pair_fills_a_two_row_common_centroid():
    # two rows in finger pairs about shared drains need an even number of finger pairs a device
    for words in (w for name, _, w in instances() if name == "input_stage.spice" and w[0].startswith("xpair")):
        assert int(parameters(words)["nf"]) % 4 == 0, words


def test_miller_capacitor_top_plate_on_the_resistor_side():
    stage = {words[0]: words for name, _, words in instances() if name == "output_stage.spice"}
    top, bottom = stage["xcc"][1:3]
    assert top in stage["xrz"][1:3]
    assert bottom == "out"
