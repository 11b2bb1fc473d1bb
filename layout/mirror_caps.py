import re
import sys
from pathlib import Path

PAIRS = [("o1p", "o1n"), ("outp", "outn"), ("sp", "sn"), ("senp", "senn")]
LIMIT = 5.0   # percent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)\w*", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def totals(netlist):
    """Sum of every capacitor on each net, in F."""
    total = {}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        for net in fields[1:3]:
            total[net] = total.get(net, 0.0) + value(fields[3])
    return total


def find(total, net):
    # Magic keeps a port's own name; an inner net may carry its instance path in front.
    if net in total:
        return total[net]
    matches = [name for name in total if name.endswith("_" + net)]
    if len(matches) != 1:
        return None
    return total[matches[0]]


def main(arguments):
    path = Path(arguments[0] if arguments else "build/extracted/core.spice")
    if not path.exists():
        print(f"{path} not found; run signoff extract signoff/core.toml core first")
        return 1
    total = totals(path.read_text())
    status = 0
    print(f"{'net':6} {'fF':>8}   {'net':6} {'fF':>8}   {'difference':>10}")
    for left, right in PAIRS:
        a, b = find(total, left), find(total, right)
        if a is None or b is None:
            print(f"{left if a is None else right}: no such net in {path}")
            status = 1
            continue
        difference = 200 * abs(a - b) / (a + b)
        flag = ""
        if difference > LIMIT:
            flag = f"  over {LIMIT:g}%"
            status = 1
        print(f"{left:6} {a * 1e15:8.2f}   {right:6} {b * 1e15:8.2f}   {difference:9.2f}%{flag}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
