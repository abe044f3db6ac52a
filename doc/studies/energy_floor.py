#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from citsam import corners, floor, pelgrom, sizing  # noqa: E402

specification = corners.load()
chosen = sizing.load("sizing/ltsa.toml")
found = floor.cases(pelgrom.constants(specification.kit), chosen)
floor.CELLS.write_text(floor.library_text(found, chosen, "doc/studies/energy_floor.py"))
print(f"energy_floor: wrote {len(found)} cells to {floor.CELLS}")
