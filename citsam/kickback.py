import re
import sys
from dataclasses import dataclass
from pathlib import Path

from citsam import corners, kit, netlist, shared, spice, topology

CLOCK_LOW_S = 4e-9
CLOCK_HIGH_S = 1e-9
EDGE_S = 50e-12
LOAD_F = 20e-15
VALUES = ("tail_before_v", "tail_after_v", "bl_before_v", "bl_low_v", "bl_high_v")
NUMBER = re.compile(r"^(\S+)\s*=\s*(\S+)")
DEVICE_CAPACITANCES = ("cgs", "cgd")


class KickbackError(ValueError):
    pass


@dataclass(frozen=True)
class Probe:
    """The swing of tail at the CLK rise with both bitlines held at Vpc, the input device's gate
    capacitances at the end of the decision, and the kick on a released bitline, all in one deck, with
    the gate-source capacitance by hand."""
    tail_before_v: float
    tail_after_v: float
    bl_before_v: float
    bl_low_v: float
    bl_high_v: float
    cgs_f: float
    cgd_f: float
    cbl_f: float
    hand_cgs_f: float

    @property
    def tail_swing_v(self):
        return self.tail_before_v - self.tail_after_v

    @property
    def hand_mv(self):
        return 1e3 * hand_kick(self.hand_cgs_f, self.tail_swing_v, self.cbl_f)

    @property
    def simulated_mv(self):
        return 1e3 * max(abs(self.bl_low_v - self.bl_before_v), abs(self.bl_high_v - self.bl_before_v))


def hand_gate_source(fingers):
    """Two thirds of the channel's oxide capacitance and the source overlap, summed over the fingers, from
    the kit's oxide thickness and overlap."""
    oxide = kit.NFET_LVT_EPSROX * kit.VACUUM_PERMITTIVITY / kit.NFET_LVT_TOXE_M
    total = 0.0
    for finger in fingers:
        width, length = finger.w * 1e-6, finger.l * 1e-6
        total += finger.mult * (2 / 3 * oxide * width * length + kit.NFET_LVT_CGSO_F_PER_M * width)
    return total


def hand_kick(cgs_f, swing_v, cbl_f):
    """Cgs times the swing of tail, shared between Cgs and the bitline."""
    if cgs_f <= 0 or cbl_f <= 0:
        raise KickbackError("the gate and bitline capacitances must be positive")
    return cgs_f * swing_v / (cbl_f + cgs_f)


def input_fingers(cell, device="N4"):
    found = netlist.pair_devices(cell, topology.of(cell.name))
    return found[device]


def deck(cell, header, vdd, pc, cbl_f, temp):
    """Two copies of the cell. The held copy's bitlines stay on sources at Vpc, and the released copy's
    are precharged by a switch that opens as CLK starts to rise."""
    fingers = input_fingers(cell)
    tail = fingers[0].pieces[2] if fingers[0].pieces else fingers[0].source
    rise = CLOCK_LOW_S
    end = CLOCK_LOW_S + CLOCK_HIGH_S
    level = pc * vdd
    lines = ["kickback probe of the current-latch variant", *header, f".temp {temp:g}", cell.text.strip(),
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"ven en 0 {vdd:g}",
             f"vclk clk 0 pwl(0 0 {rise:g} 0 {rise + EDGE_S:g} {vdd:g})",
             f"vblh blh 0 {level:g}", f"vblbh blbh 0 {level:g}",
             f"xheld blh blbh outph outnh clk en vdd vss {cell.name}",
             f"cph outph 0 {LOAD_F:g}", f"cnh outnh 0 {LOAD_F:g}",
             f"vpre pre 0 {level:g}", f"vopen open 0 pwl(0 1 {rise - 10e-12:g} 1 {rise:g} 0)",
             "sbl pre blf open 0 precharge", "sblb pre blbf open 0 precharge",
             ".model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e12",
             f"cbl blf 0 {cbl_f:g}", f"cblb blbf 0 {cbl_f:g}",
             f"xfree blf blbf outpf outnf clk en vdd vss {cell.name}",
             f"cpf outpf 0 {LOAD_F:g}", f"cnf outnf 0 {LOAD_F:g}",
             f".tran 1p {end:g}",
             ".control", "run",
             f"meas tran tail_before_v find v(xheld.{tail}) at={rise:g}",
             f"meas tran tail_after_v min v(xheld.{tail}) from={rise:g} to={end:g}",
             f"meas tran bl_before_v find v(blf) at={rise:g}",
             f"meas tran bl_low_v min v(blf) from={rise:g} to={end:g}",
             f"meas tran bl_high_v max v(blf) from={rise:g} to={end:g}"]
    for finger in fingers:
        inner = kit.inner_device(finger.model)
        for name in DEVICE_CAPACITANCES:
            lines.append(f"print @m.xheld.{finger.name}.{inner}[{name}]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, fingers, cbl_f, hand_cgs_f):
    values = {}
    capacitances = {name: 0.0 for name in DEVICE_CAPACITANCES}
    seen = {name: 0 for name in DEVICE_CAPACITANCES}
    for line in text.splitlines():
        match = NUMBER.match(line.strip())
        if not match:
            continue
        key = match.group(1).lower()
        name = next((name for name in DEVICE_CAPACITANCES if key.endswith(f"[{name}]")), None)
        if key not in VALUES and name is None:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise KickbackError(f"the probe printed {match.group(2)!r} as {key}") from None
        if name is None:
            values[key] = value
        else:
            capacitances[name] += value
            seen[name] += 1
    missing = [name for name in VALUES if name not in values]
    if missing:
        raise KickbackError(f"the probe printed no {', '.join(missing)}")
    short = [name for name, count in seen.items() if count != fingers]
    if short:
        raise KickbackError(f"the probe printed {seen[short[0]]} values of {short[0]} for {fingers} fingers")
    # BSIM4 gives cgs and cgd as transcapacitances, negative for a gate that gains charge as its source
    # or drain rises
    return Probe(*(values[name] for name in VALUES), abs(capacitances["cgs"]), abs(capacitances["cgd"]), cbl_f,
                 hand_cgs_f)


def run_probe(cell, specification, corner_name, folder):
    corner = specification.corner(corner_name)
    row = specification.row("kickback")
    pc = float(row.at["pc"])
    cbl_f = netlist.spice_number(str(row.at["cbl"]))
    header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit, mismatch=False))
    text = deck(cell, header, corner.vdd, pc, cbl_f, corner.temp)
    record = spice.run(text, Path(folder), "kickback")
    output = record.log.read_text(errors="replace")
    fingers = input_fingers(cell)
    return parse(output, len(fingers), cbl_f, hand_gate_source(fingers))


def kickback_command(arguments):
    try:
        specification = corners.load(arguments.limits)
        cell = netlist.read(arguments.netlist, arguments.cell)
        probe = run_probe(cell, specification, arguments.corner, arguments.out)
    except (KickbackError, *shared.failures()) as error:
        print(f"kickback: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"tail before the CLK rise {probe.tail_before_v:.4f} V, least after it {probe.tail_after_v:.4f} V, "
          f"swing {probe.tail_swing_v:.4f} V")
    print(f"N4 by hand: Cgs {probe.hand_cgs_f * 1e15:.3f} fF, two thirds of Cox W L and the source overlap")
    print(f"N4 in the model at the end of the decision: Cgs {probe.cgs_f * 1e15:.3f} fF, "
          f"Cgd {probe.cgd_f * 1e15:.3f} fF")
    print(f"hand: Cgs x swing / (Cbl + Cgs) = {probe.hand_mv:.2f} mV on {probe.cbl_f * 1e15:g} fF")
    print(f"released bitline of the same deck: {probe.simulated_mv:.2f} mV")
    return 0
