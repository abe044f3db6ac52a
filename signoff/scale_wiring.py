#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from citsam import netlist  # noqa: E402

CARD = re.compile(r"^([cr]\S*)\s+(\S+)\s+(\S+)\s+(\S+)$", re.IGNORECASE)
KINDS = {"c": ("capacitor", "capacitance"), "r": ("resistor", "resistance")}


class ScaleError(ValueError):
    pass


def scale(text, factor):
    """The netlist with every capacitor and resistor card's value times factor and every other line as it
    was, and the count of capacitors and of resistors scaled."""
    if not math.isfinite(factor) or factor <= 0:
        raise ScaleError(f"the factor must be a positive number, not {factor!r}")
    lines = []
    counts = {"c": 0, "r": 0}
    for number, line in enumerate(text.splitlines(), 1):
        kind = line[:1].lower()
        if kind in KINDS:
            match = CARD.match(line.strip())
            if not match:
                raise ScaleError(f"line {number}: cannot read the {KINDS[kind][0]} card {line[:60]!r}")
            try:
                value = netlist.spice_number(match.group(4))
            except ValueError:
                raise ScaleError(f"line {number}: {match.group(1)} holds {match.group(4)!r} where a "
                                 f"{KINDS[kind][1]} belongs") from None
            if not math.isfinite(value):
                raise ScaleError(f"line {number}: {match.group(1)} holds {match.group(4)!r}, not a finite value")
            if value < 0:
                raise ScaleError(f"line {number}: {match.group(1)} is negative")
            if kind == "r" and value == 0:
                raise ScaleError(f"line {number}: {match.group(1)} is zero, which ngspice refuses")
            line = f"{match.group(1)} {match.group(2)} {match.group(3)} {value * factor!r}"
            counts[kind] += 1
        lines.append(line)
    if not counts["c"]:
        raise ScaleError("the netlist holds no capacitor card, so there is no wiring to scale")
    return "\n".join(lines) + "\n", counts["c"], counts["r"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="scale every wiring capacitor and resistor of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("factor", type=float)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = arguments.netlist.read_text()
        scaled, capacitors, resistors = scale(text, arguments.factor)
    except OSError as error:
        print(f"scale_wiring: FAIL: {arguments.netlist}: {error.strerror}")
        return 1
    except ScaleError as error:
        print(f"scale_wiring: FAIL: {arguments.netlist}: {error}")
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(scaled)
    print(f"scale_wiring: {capacitors} capacitors and {resistors} resistors of {arguments.netlist} times "
          f"{arguments.factor:g} in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
