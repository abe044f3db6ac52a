import os
import re
from pathlib import Path

KITS = {"sky130": "sky130A"}
PREFIX = "sky130_fd_pr__"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MISMATCH_MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")

# gate oxide and overlap of the kit's nfet_01v8_lvt models (toxe, epsrox and cgso), for hand calculations
NFET_LVT_TOXE_M = 4.148e-9
NFET_LVT_EPSROX = 3.9
NFET_LVT_CGSO_F_PER_M = 2.392894381e-10
VACUUM_PERMITTIVITY = 8.8541878128e-12


class KitError(ValueError):
    pass


def root(kit="sky130"):
    if kit not in KITS:
        raise KitError(f"the kit {kit!r} is not supported; citsam knows {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    folder = Path(pdk_root) / KITS[kit]
    if not (folder / "libs.tech" / "combined").is_dir():
        raise KitError(f"{folder}: no combined ngspice library under libs.tech")
    return folder


def corner_lines(process, temp, vdd, kit="sky130", mismatch=True):
    if process not in PROCESSES:
        raise KitError(f"the process corner {process!r} is not one of {', '.join(PROCESSES)}")
    library = root(kit) / "libs.tech" / "combined"
    continuous = library / "continuous"
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_nom.spice",
        f".include {continuous}/parameters_cap_nom.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {library}/corners/{process}.spice",
        f".include {library}/corners/{process}/specialized_cells.spice",
        f".include {library}/rescap/res_typical__cap_typical.spice",
        f".include {library}/rescap/res_typical__cap_typical__lin.spice",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    return lines


def mismatch_constants(kit="sky130"):
    path = root(kit) / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read the kit's global model parameters ({error.strerror})") from None
    constants = {}
    for model in MISMATCH_MODELS:
        match = re.search(rf"\bsw_mm_vth0_{PREFIX}{model}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise KitError(f"{path}: no threshold mismatch constant for {model}")
        constants[model] = float(match.group(1))
    return constants


def short_model(name):
    name = name.lower()
    return name[len(PREFIX):] if name.startswith(PREFIX) else name


def inner_device(model):
    return "m" + PREFIX + short_model(model)
