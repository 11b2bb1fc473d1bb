"""Runs the settling, screening and distortion decks at tt, once as committed and once with
reltol and the time steps ten times tighter, and writes runs/tolerance.csv."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "driver.toml"
TIGHT = ROOT / "build" / "tight"
RECORD = ROOT / "runs" / "tolerance.csv"
BENCHES = ["settle", "screen", "function"]
FIGURE = re.compile(r"^(\w+) tt: (.*)$")
NOTE = re.compile(r"^Not a sign-off\. Schematic of (.*?); runs in", re.M)


class Unmeasured(Exception):
    pass


def figures(config, bench):
    result = subprocess.run(
        ["signoff", "sim", str(config), bench, "--corner", "tt", "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True,
    )
    schematic = NOTE.search(result.stdout)
    if not schematic:
        raise Unmeasured("no note of the cells simulated from their schematic")
    cells = schematic.group(1)
    if "more" in cells or "core" in re.split(r",\s*|\s+and\s+", cells):
        raise Unmeasured(f"the drawn core is not shown extracted: schematic of {cells}")
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == bench:
            pairs = [item.split("=", 1) for item in match.group(2).split(", ") if "=" in item]
            if pairs:
                return {name: float(value) for name, value in pairs}
            raise Unmeasured(match.group(2))
    raise Unmeasured(f"no figure line from {config.name}")


def tighten(deck):
    text = deck.read_text()
    if "reltol=1e-5" not in text:
        raise SystemExit(f"{deck.name}: no reltol=1e-5 to tighten")
    text = text.replace("reltol=1e-5", "reltol=1e-6")
    text, count = re.subn(r"^tran 0\.02n (\S+) 0 0\.1n$", r"tran 0.002n \1 0 0.01n", text, flags=re.M)
    if count == 0:
        raise SystemExit(f"{deck.name}: no tran line with a 0.1 ns maximum step")
    return text


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def write_config(settings):
    lines = ['include = "signoff/driver.limits.toml"', 'name = "tight"', "", "[library]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in settings["library"].items()]
    lines += ["", "[spice]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in settings["spice"].items()]

    # The cell entries carry the drawn core, so both runs simulate its extraction.
    for cell in settings.get("cell", []):
        lines += ["", "[[cell]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    for bench in settings["bench"]:
        if bench["name"] not in BENCHES:
            continue
        deck = TIGHT / Path(bench["deck"]).name
        deck.write_text(tighten(ROOT / bench["deck"]))
        lines += ["", "[[bench]]", f'name = "{bench["name"]}"',
                  f"deck = {toml_value(str(deck.relative_to(ROOT)))}"]
        if "post" in bench:
            lines.append(f"post = {toml_value(bench['post'])}")
    config = TIGHT / "tight.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def main():
    TIGHT.mkdir(parents=True, exist_ok=True)
    settings = tomllib.loads(CONFIG.read_text())
    tight = write_config(settings)

    rows = ["# written by scripts/tight_check.py; tt, extracted core, committed decks against reltol=1e-6 and 0.01 ns steps",
            "bench,figure,committed,tight,difference"]
    missed = 0
    for bench in BENCHES:
        try:
            normal = figures(CONFIG, bench)
            tightened = figures(tight, bench)
        except Unmeasured as reason:
            missed += 1
            rows.append(f'{bench},,,,"not measured: {str(reason).replace(chr(34), chr(39))}"')
            print(rows[-1])
            continue
        if normal.keys() != tightened.keys():
            raise SystemExit(f"{bench}: the two runs printed different figures")
        for name in normal:
            difference = tightened[name] - normal[name]
            rows.append(f"{bench},{name},{normal[name]:.6g},{tightened[name]:.6g},{difference:.3g}")
            print(rows[-1])

    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(rows) + "\n")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
