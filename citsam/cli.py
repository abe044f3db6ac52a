import argparse
import sys
from pathlib import Path

from citsam import sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="citsam")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("sizing", help="check a sizing file, and write it for the layout generator")
    check.add_argument("file", type=Path)
    check.add_argument("--tcl", type=Path, help="write the sizes as a Tcl array to this file")

    arguments = parser.parse_args(argv)
    if arguments.command == "sizing":
        return _sizing(arguments)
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
