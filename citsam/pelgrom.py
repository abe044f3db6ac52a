import math

from citsam import kit, sizing as sizing_file

GRID_UM = sizing_file.GRID_NM / 1000
NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"


class PelgromError(ValueError):
    pass


def device_area(device):
    return device.w * device.l


def pair_area(sizing, first="N1", second="N2"):
    return device_area(sizing[first]) + device_area(sizing[second])


def area_ratio(optimized, non_optimized):
    # equation (5) of the reference: the ratio of sigmas, non-optimized over optimized, that the
    # input-pair areas alone predict
    return math.sqrt(pair_area(optimized) / pair_area(non_optimized))


def sigma_difference(constant, first, second):
    return constant * math.sqrt(1 / device_area(first) + 1 / device_area(second))


def sigma_dvtn(sizing, constants):
    return sigma_difference(constants[NMOS], sizing["N1"], sizing["N2"])


def sigma_dvtp(sizing, constants):
    return sigma_difference(constants[PMOS], sizing["P1"], sizing["P2"])


def sigma_pair(sizing, constants, pair):
    """The sigma of a pair's threshold difference from the kit's constant of its model and both areas."""
    first, second = sizing[pair.first], sizing[pair.second]
    model = kit.short_model(first.model)
    if model not in constants:
        raise PelgromError(f"the kit gives no mismatch constant for {model}, the model of {pair.first}")
    return sigma_difference(constants[model], first, second)


def pair_width(constant, length, fingers, target):
    if target <= 0 or length <= 0 or fingers < 1:
        raise PelgromError("the target sigma, the length and the finger count must be positive")
    # two equal devices: target = constant * sqrt(2 / (w * l))
    width = 2 * constant ** 2 / (target ** 2 * length)
    finger = math.ceil(round(width / fingers / GRID_UM, 6)) * GRID_UM
    return round(finger * fingers, 6)


def require_levels(fits, levels, name):
    missing = [level for level in levels if not any(abs(level - known) < 1e-9 for known in fits)]
    if missing:
        raise PelgromError(f"the fit of {name} lacks Vpc = {', '.join(f'{level:g}' for level in missing)} VDD; "
                           f"the comparison needs {', '.join(f'{level:g}' for level in levels)} VDD")


def constants(kit_name="sky130"):
    return kit.mismatch_constants(kit_name)
