"""Capacitors of an extracted netlist"""

import re

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(ValueError):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    unit = match.group(2).lower()
    unit = unit[:-1] if unit.endswith("f") and unit != "f" else unit
    if unit not in SCALE:
        raise NetlistError(f"unknown unit in {text!r}")
    return float(match.group(1)) * SCALE[unit]


def net_caps(lines):
    """Total capacitance on every net, in fF, counting each capacitor at both of its ends."""
    totals = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: capacitor without two nets and a value: {line.strip()}")
        value = farads(words[3]) * 1e15
        for net in words[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + value
    if not totals:
        raise NetlistError("no capacitor in the netlist")
    return totals


def subcircuit(lines, name):
    """Lines of one .subckt body, continuation lines included."""
    body = None
    for line in lines:
        words = line.split()
        if body is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
                body = []
            continue
        if words and words[0].lower() == ".ends":
            return body
        body.append(line)
    if body is None:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    raise NetlistError(f"subcircuit {name} has no .ends")
