import shlex
import subprocess
from pathlib import Path

from citsam import corners, kit, netlist, sizing, spice


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git could not be read)"
    name = head.stdout.strip()
    return f"commit {name} with uncommitted changes" if changes.stdout.strip() else f"commit {name}"


def command_line(argv):
    return "citsam " + " ".join(shlex.quote(part) for part in argv[1:])


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def report_start(run, path):
    path = Path(path)
    pictures = path.parent / path.stem
    pictures.mkdir(parents=True, exist_ok=True)
    # the plots change tracked files, so the commit is read before they are written
    source = commit()
    return path, pictures, source, f"made by {run.command} at {source}"


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# the fit commands load NumPy, which the build steps do without
def failures():
    from citsam import model, montecarlo, pelgrom

    return (corners.SpecificationError, kit.KitError, netlist.NetlistError, spice.SpiceError,
            montecarlo.MonteCarloError, model.ModelError, pelgrom.PelgromError, sizing.SizingError)


def asked_corners(arguments, specification):
    names = list(specification.corners) if arguments.corners == "all" else arguments.corners.split(",")
    return [specification.corner(name.strip()) for name in names]


def asked_levels(arguments, specification):
    if not arguments.levels:
        return specification.fit_levels()
    try:
        return tuple(float(level) for level in arguments.levels.split(","))
    except ValueError:
        raise corners.SpecificationError(f"cannot read the precharge levels {arguments.levels!r}") from None
