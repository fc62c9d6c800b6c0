"""Extracted netlist reader."""

import re

from .errors import GaugeError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def spice_number(word):
    """Value of a SPICE number such as 1.5f or 2e-16."""
    match = VALUE.match(word)
    if not match:
        raise GaugeError(f"'{word}' is not a SPICE number")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        return float(number) * 1e6
    if suffix and suffix[0] not in SUFFIXES:
        raise GaugeError(f"'{word}' has an unknown suffix")
    return float(number) * (SUFFIXES[suffix[0]] if suffix else 1.0)


def node_capacitance(text, node):
    """Sum of the capacitors that touch a node, in farads, and their count."""
    total = 0.0
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise GaugeError(f"line {number}: capacitor with no value: {line!r}")
        if node not in words[1:3]:
            continue
        total += spice_number(words[3])
        count += 1
    if count == 0:
        raise GaugeError(f"no capacitor touches node {node}")
    return total, count
