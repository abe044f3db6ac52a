import argparse
import sys
from pathlib import Path

from citsam import layout_rules, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="citsam")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("sizing", help="check a sizing file, and write it for the layout generator")
    check.add_argument("file", type=Path)
    check.add_argument("--tcl", type=Path, help="write the sizes as a Tcl array to this file")

    layout = commands.add_parser("check-layout", help="check the dummies and the p+ guard ring of the input pair")
    layout.add_argument("gds", type=Path)
    layout.add_argument("--cell", help="the cell to check, by default the only top cell")

    symmetry = commands.add_parser("check-symmetry",
                                   help="compare the capacitance on outp and outn in an extracted netlist")
    symmetry.add_argument("netlist", type=Path)
    symmetry.add_argument("--cell", default="ltsa")

    arguments = parser.parse_args(argv)
    if arguments.command == "sizing":
        return _sizing(arguments)
    if arguments.command == "check-layout":
        return _check_layout(arguments)
    if arguments.command == "check-symmetry":
        return _check_symmetry(arguments)
    return 2


def _sizing(arguments):
    try:
        chosen = sizing.load(arguments.file)
    except sizing.SizingError as error:
        print(f"citsam: {error}", file=sys.stderr)
        return 1
    if arguments.tcl:
        arguments.tcl.parent.mkdir(parents=True, exist_ok=True)
        arguments.tcl.write_text(sizing.tcl_text(chosen))
    for device in chosen.devices.values():
        print(f"{device.name} {device.model} w={device.w:g} l={device.l:g} fingers={device.fingers}")
    print(f"clock low {chosen.clock_low_ns:g} ns")
    return 0


def _check_layout(arguments):
    try:
        result = layout_rules.check_layout(arguments.gds, arguments.cell)
    except layout_rules.CheckError as error:
        print(f"check-layout: FAIL: {error}")
        return 1
    except ImportError as error:
        print(f"check-layout: FAIL: KLayout's Python module cannot be loaded ({error})")
        return 1
    for line in result.findings:
        print(line)
    if result.passed:
        print("check-layout: pass")
        return 0
    more = len(result.failures) - 1
    print(f"check-layout: FAIL: {result.failures[0]}" + (f" ({more} more rules failed)" if more else ""))
    return 1


def _check_symmetry(arguments):
    try:
        result = layout_rules.check_symmetry(arguments.netlist, arguments.cell)
    except layout_rules.CheckError as error:
        print(f"check-symmetry: FAIL: {error}")
        return 1
    for net in ("outp", "outn"):
        print(f"{net}: {result.totals[net] * 1e15:.3f} fF in {result.counts[net]} capacitors")
    difference = result.difference_ff
    limit = layout_rules.SYMMETRY_LIMIT_FF
    if result.passed:
        print(f"check-symmetry: pass, outp - outn = {difference:+.3f} fF, within {limit:.3f} fF")
        return 0
    print(f"check-symmetry: FAIL: outp and outn differ by {abs(difference):.3f} fF "
          f"(outp - outn = {difference:+.3f} fF), more than {limit:.3f} fF")
    return 1
