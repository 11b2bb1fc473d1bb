from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def netlist(path):
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line.split())
    return lines


def split(lines):
    header = lines[0]
    assert header[0] == ".subckt"
    assert lines[-1][0] == ".ends"
    return header, {line[0]: line for line in lines[1:-1]}


# Core pin order: vdd vss sp sn outp outn senp senn vocm nbias
CUTS = [
    ("benches/driver_cut.spice", "driver_cut", ["dp", "dn"], {4: "dp", 5: "dn"}),
    ("benches/driver_open.spice", "driver_open", ["gp", "gn", "sp", "sn"], {2: "gp", 3: "gn"}),
]


@pytest.mark.parametrize("path, name, extra_ports, core_pins", CUTS)
def test_bench_top_equals_driver_but_for_the_cut(path, name, extra_ports, core_pins):
    driver_header, driver = split(netlist("circuits/driver.spice"))
    bench_header, bench = split(netlist(path))

    assert bench_header[1] == name
    assert bench_header[2:] == driver_header[2:] + extra_ports
    assert bench.keys() == driver.keys()

    for element, line in driver.items():
        if element != "xcore":
            assert bench[element] == line, element

    expected = list(driver["xcore"])
    for index, pin in core_pins.items():
        expected[1 + index] = pin
    assert bench["xcore"] == expected


def test_driver_joins_drain_and_sense_pins():
    _, driver = split(netlist("circuits/driver.spice"))
    pins = driver["xcore"][1:-1]
    assert pins[4] == pins[6] == "outp"
    assert pins[5] == pins[7] == "outn"
