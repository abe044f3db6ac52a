import math
from dataclasses import dataclass

from citsam.floor import FloorError

AGREEMENT_FACTOR = 2.0


@dataclass(frozen=True)
class Card:
    """Capacitance parameters of a device model, from the kit's model card at tt (every bin holds
    the same values). Areal values in F/m2, per-length values in F/m."""
    toxe: float
    cgso: float
    cj: float
    mj: float
    pb: float
    cjsw: float
    cjswg: float
    mjswg: float
    pbswg: float

    @property
    def cox(self):
        return 3.9 * 8.854e-12 / self.toxe


CARDS = {
    "nfet_01v8_lvt": Card(4.148e-9, 2.392894381e-10, 1.210e-3, 0.42197, 0.7477, 3.230311424e-11,
                          1.795291232e-10, 0.8, 0.79644),
    # the pfet junction values carry the tt factor 0.7408e-3 / 0.73802e-3 of the kit's global parameters
    "pfet_01v8_lvt": Card(4.23e-9, 2e-11, 7.682e-4 * 1.003767, 0.3362, 0.6587, 9.1602368e-11 * 1.003767,
                          2.39155046e-10 * 1.003767, 0.5, 0.8),
}
# thresholds for the hand figures: the lvt NMOS with the tail's body effect, and the lvt PMOS
THRESHOLD_N_V = 0.45
THRESHOLD_P_V = 0.40


def swing_factor(mj, pb, volts):
    """The mean of a junction's capacitance over a swing from zero to volts of reverse bias, as a
    fraction of its value at zero bias."""
    return pb / ((1 - mj) * volts) * ((1 + volts / pb) ** (1 - mj) - 1)


def gate_f(device):
    card = CARDS[device.model]
    return card.cox * device.w * device.l * 1e-12 + 2 * card.cgso * device.w * 1e-6


def junction_f(device, volts, regions):
    """The diffusions of one terminal over a swing: their area and outer sidewall, and the edge along
    the gate."""
    card = CARDS[device.model]
    finger = device.w / device.fingers
    area = regions * finger * 0.29 * 1e-12
    perimeter = 2 * regions * (finger + 0.29) * 1e-6
    edge = device.w * 1e-6
    return (card.cj * area * swing_factor(card.mj, card.pb, volts) + card.cjsw * (perimeter - edge)
            + card.cjswg * edge * swing_factor(card.mjswg, card.pbswg, volts))


def drain_f(device, volts):
    return junction_f(device, volts, (device.fingers + 1) // 2)


def source_f(device, volts):
    return junction_f(device, volts, (device.fingers + 2) // 2)


@dataclass(frozen=True)
class Term:
    name: str
    source: str
    farads: float
    volts: float
    vdd: float

    @property
    def energy_fj(self):
        return self.farads * self.volts * self.vdd * 1e15


def hand_terms(devices, vdd, cload, cbl, dvin):
    """The energy of one decision at tt, term by term, each as VDD times the charge that one supply
    delivers. The low output is recharged from its bitline through P3 or P4 across the whole swing,
    the winning output sags by about one PMOS threshold before P1 or P2 restores it from vdd, and
    CLK charges its three gates."""
    output_gates = gate_f(devices["N1"]) + gate_f(devices["P1"])
    output_drains = sum(drain_f(devices[name], vdd) for name in ("N2", "P2", "P4"))
    low_output = cload + output_gates + output_drains
    tail_volts = vdd - THRESHOLD_N_V
    tail = (source_f(devices["N1"], tail_volts) + source_f(devices["N2"], tail_volts)
            + drain_f(devices["N3"], tail_volts))
    clock = gate_f(devices["N3"]) + gate_f(devices["P3"]) + gate_f(devices["P4"])
    return (
        Term("load of the low output", "bitline", cload, vdd, vdd),
        Term("opposite latch gates, N1 and P1", "bitline", output_gates, vdd, vdd),
        Term("drains of N2, P2 and P4", "bitline", output_drains, vdd, vdd),
        Term("tail, N1 and N2 sources and N3 drain", "bitline", tail, tail_volts, vdd),
        Term("bitline held at Vpc - dvin", "bitline", cbl, dvin, vdd),
        Term("winning output's common-mode drop", "vdd", low_output, THRESHOLD_P_V, vdd),
        Term("CLK gates of N3, P3 and P4", "clk", clock, vdd, vdd),
    )


def agreement(hand_fj, simulated_fj, factor=AGREEMENT_FACTOR):
    """The ratio of the simulated to the hand figure, which must lie strictly within a factor of two."""
    for name, value in (("hand", hand_fj), ("simulated", simulated_fj)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FloorError(f"the {name} energy must be a positive number, not {value!r}")
    ratio = simulated_fj / hand_fj
    return ratio, 1 / factor < ratio < factor
