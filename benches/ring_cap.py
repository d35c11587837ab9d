#!/usr/bin/env python3
# ==============================================================================
# ring_cap.py   Wiring capacitance of the six ring outputs
# ==============================================================================
"""Sum the extracted capacitors on each ring output and give their spread.

Usage: ring_cap.py [NETLIST]

The netlist defaults to $SIGNOFF_NETLIST. Every capacitor element (a line
starting with C) that touches a ring output counts fully on that net, so a
coupling capacitor between two ring outputs counts on both.
"""

import math
import os
import re
import sys

RING_NETS = [f"ring{stage}_{side}" for stage in (1, 2, 3) for side in ("p", "n")]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class MeasureError(Exception):
    """The capacitances cannot be read from the netlist given."""


def value_of(text):
    match = VALUE.match(text)
    if not match:
        raise MeasureError(f"not a capacitance: {text}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        raise MeasureError(f"not a capacitance: {text}")
    if suffix and suffix[0] not in SCALE:
        raise MeasureError(f"unknown unit in {text}")
    return number * (SCALE[suffix[0]] if suffix else 1.0)


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def ring_capacitance(text):
    """Capacitance on each ring output, in farads."""
    totals = {net: 0.0 for net in RING_NETS}
    found = 0
    for line in logical_lines(text):
        fields = line.split()
        if fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasureError(f"short capacitor line: {line}")
        found += 1
        value = value_of(fields[3].split("=")[-1])
        for node in set(fields[1:3]):
            if node.lower() in totals:
                totals[node.lower()] += value
    if not found:
        raise MeasureError("no capacitor in the netlist")
    missing = [net for net, total in totals.items() if total <= 0]
    if missing:
        raise MeasureError("no capacitance on " + ", ".join(missing))
    return totals


def spread_pct(totals):
    """Largest over smallest ring capacitance, less one, in per cent."""
    values = list(totals.values())
    return (max(values) / min(values) - 1) * 100


def main(argv):
    if len(argv) > 2:
        print("usage: ring_cap.py [NETLIST]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.isfile(path):
        print(f"ring_cap.py: no netlist {path!r}", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            totals = ring_capacitance(handle.read())
    except MeasureError as error:
        print(f"ring_cap.py: {error}", file=sys.stderr)
        return 1
    for net, total in totals.items():
        print(f"{net}_ff = {total * 1e15:.6g}")
    spread = spread_pct(totals)
    if not math.isfinite(spread):
        print("ring_cap.py: spread is not finite", file=sys.stderr)
        return 1
    print(f"ring_cap_spread_pct = {spread:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
