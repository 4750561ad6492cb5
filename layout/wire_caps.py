#!/usr/bin/env python3
import argparse
import re
import sys

LINES = 16

# the first cut's wire estimates for one whole line, in fF: per-um figure
# times the estimated cell pitch (2.4 um tall, 4.0 um wide) times 16 cells
ESTIMATES_FF = {
    "bl": 0.17 * 2.4 * LINES,
    "blb": 0.17 * 2.4 * LINES,
    "wl": 0.20 * 4.0 * LINES,
    "nwl": 0.18 * 4.0 * LINES,
}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def farads(text, number):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"line {number}: capacitor value {text!r} is not a number")
    number_part, unit = match.groups()
    prefix = unit[:1].lower()
    if unit.lower().startswith("meg") or prefix not in SCALE:
        raise NetlistError(f"line {number}: unknown unit in {text!r}")
    return float(number_part) * SCALE[prefix]


def line_caps(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")

    totals = {}
    capacitors = 0
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise NetlistError(f"line {number}: capacitor without two nodes and a value: {line!r}")
        value = farads(fields[3], number)
        capacitors += 1
        for node in set(fields[1:3]):
            totals[node] = totals.get(node, 0.0) + value
    if capacitors == 0:
        raise NetlistError(f"{path} holds no capacitor")

    groups = {}
    for name in ESTIMATES_FF:
        values = []
        for index in range(LINES):
            net = f"{name}{index}"
            if net not in totals:
                raise NetlistError(f"{path} has no capacitance on {net}")
            values.append(totals[net] * 1e15)
        groups[name] = values
    return groups


def table(groups):
    rows = [
        "| line | first-cut estimate (fF) | extracted mean (fF) | extracted min (fF) | extracted max (fF) |",
        "|---|---|---|---|---|",
    ]
    for name, values in groups.items():
        rows.append(
            f"| {name} | {ESTIMATES_FF[name]:.2f} | {sum(values) / len(values):.2f} "
            f"| {min(values):.2f} | {max(values):.2f} |"
        )
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Total wire capacitance of each bitline and wordline in an extracted array netlist."
    )
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        groups = line_caps(args.netlist)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(table(groups))
    for name, values in groups.items():
        print(f"{name}_max_ff = {max(values):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
