import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from citsam import topology

LIMITS = Path("signoff/ltsa.limits.toml")


class SpecificationError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    samples: int | None
    corners: tuple
    at: dict = field(default_factory=dict)
    stretch: bool = False
    out_of_reach: tuple = ()


@dataclass(frozen=True)
class Specification:
    path: Path
    kit: str
    corners: dict
    rows: dict

    def corner(self, name):
        try:
            return self.corners[name]
        except KeyError:
            raise SpecificationError(f"{self.path}: no corner named {name!r}; "
                                     f"the corners are {', '.join(self.corners)}") from None

    def row(self, name):
        try:
            return self.rows[name]
        except KeyError:
            raise SpecificationError(f"{self.path}: no row named {name!r}") from None

    def fit_levels(self):
        levels = self.row("sigma_model").at.get("pc")
        if not isinstance(levels, list) or not levels:
            raise SpecificationError(f"{self.path}: row sigma_model names no precharge levels")
        return tuple(float(level) for level in levels)


def limits_path(cell):
    """The specification of a block, which locks its own out_of_reach marks."""
    try:
        topology.of(cell)
    except topology.TopologyError as error:
        raise SpecificationError(str(error)) from None
    return Path("signoff") / f"{cell}.limits.toml"


def load_cell(cell, root=Path(".")):
    """The specification of a block, refused when its area row measures another block."""
    specification = load(Path(root) / limits_path(cell))
    figure = specification.row("area").figure
    if figure != f"{cell}.area_um2":
        raise SpecificationError(f"{specification.path}: row area measures {figure}, not the area of {cell}")
    return specification


def load(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise SpecificationError(f"{path}: cannot read the specification ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecificationError(f"{path}: cannot parse the specification ({error})") from None
    return parse(table, path)


def parse(table, path):
    kit = table.get("kit")
    if not isinstance(kit, str):
        raise SpecificationError(f"{path}: no kit is named")
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecificationError(f"{path}: a corner lacks a name, process, vdd or temp ({error})") from None
        corners[corner.name] = corner
    if not corners:
        raise SpecificationError(f"{path}: no corners")
    rows = {}
    for entry in table.get("spec", []):
        try:
            name = str(entry["name"])
            records = entry.get("out_of_reach", [])
            if not isinstance(records, list) or not all(isinstance(record, str) and record for record in records):
                raise SpecificationError(f"{path}: row {name} must list its out_of_reach records as file names")
            row = Row(name, str(entry["figure"]), entry.get("min"), entry.get("max"), entry.get("samples"),
                      tuple(entry.get("corners", corners)), dict(entry.get("at", {})), bool(entry.get("stretch")),
                      tuple(records))
        except KeyError as error:
            raise SpecificationError(f"{path}: a row lacks its {error}") from None
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise SpecificationError(f"{path}: row {name} names unknown corners {', '.join(unknown)}")
        rows[name] = row
    return Specification(path, kit, corners, rows)
