from dataclasses import dataclass

from citsam import sizing, topology


# matched pairs share one set of sizes, so a trial never draws a mismatched pair
@dataclass(frozen=True)
class Span:
    name: str
    devices: tuple
    fingers: tuple
    finger_um: tuple
    length_um: tuple


LTSA_RANGE = (
    Span("N1N2", ("N1", "N2"), (4, 8), (0.42, 3.0), (0.15, 0.5)),
    Span("P1P2", ("P1", "P2"), (2, 4), (0.42, 2.5), (0.35, 0.7)),
    Span("P3P4", ("P3", "P4"), (1,), (0.42, 1.5), (0.35, 0.7)),
    Span("N3", ("N3",), (2, 4), (0.42, 5.0), (0.15, 0.3)),
    Span("N4", ("N4",), (2, 4, 6), (0.42, 5.0), (0.15, 0.3)),
)

# The variant's latch pair keeps two fingers, since with four its outputs stand more than 0.2 fF apart.
# Its lengths stop at 0.5 um for the latch pair and 0.25 um for the input pair, past which the first
# trials of the study decided at no corner within the 1 ns that CLK is high.
CLSA_RANGE = (
    Span("N1N2", ("N1", "N2"), (2,), (0.42, 3.0), (0.15, 0.5)),
    Span("P1P2", ("P1", "P2"), (1, 2), (0.42, 2.5), (0.35, 0.5)),
    Span("P3P4", ("P3", "P4"), (1, 2), (0.42, 1.5), (0.35, 0.5)),
    Span("N3N4", ("N3", "N4"), (4, 8), (0.42, 3.0), (0.15, 0.25)),
    Span("N5", ("N5",), (2, 4, 6), (0.42, 3.0), (0.15, 0.2)),
    Span("N6", ("N6",), (2, 4, 6), (0.42, 3.0), (0.15, 0.2)),
)

RANGES = {"ltsa": LTSA_RANGE, "clsa": CLSA_RANGE}
RANGE = LTSA_RANGE
STEP_UM = 0.01
CLOCK_LOW_NS = (3.0, 10.0)
CLOCK_STEP_NS = 0.5

# The offset row judges 30 fixed samples, so the model sigma is bounded where a fresh draw of 30
# still passes with good odds, not at the 30 mV limit divided by three.
SIGMA_BOUND_MV = 8.0
MEAN_BOUND_MV = 2.0

# The stretch row at 0.7 VDD judges 20 fixed samples, whose sigma scatters by about 16 %, so 8.5 mV of
# model sigma reads under 30 mV about four times in five.
STRETCH_BOUND_MV = 8.5
STRETCH_LEVEL = 0.7
ROW6_MARGIN_PCT = 5.0
RESET_LIMIT_MV = 1.0
INPUT_LIMIT_MV = 0.5

# A study started with margins holds decision_time 5 % inside its row, and bounds the model sigma
# where a fresh draw of the offset row's samples, at the mean bound, fails with this probability.
DECISION_MARGIN = 0.95
CONFIRM_PROBABILITY = 0.05

# A figure that a trial could not measure counts as missed by this fraction of its limit, further than
# any measured figure, so that the sampler ranks a cell that never decides behind every cell that does.
UNMEASURED = 10.0

# no row of the specification buys back a filter
FILTERS = ("sigma", "mean", "row6", "stretch", "reset", "input")
# the filters of a study that recorded none, which was started before the stretch filter
EARLIER_FILTERS = ("sigma", "mean", "row6", "reset", "input")
ROWS = ("energy", "decision_time", "kickback", "area")
CONSTRAINTS = FILTERS + ROWS
UNITS = {"sigma": "mV", "mean": "mV", "stretch": "mV", "row6": "%", "energy": "fJ", "decision_time": "ps", "kickback": "mV",
         "reset": "mV", "input": "mV", "area": "um2"}


class SearchError(RuntimeError):
    pass


def span_range(cell):
    try:
        return RANGES[cell]
    except KeyError:
        raise SearchError(f"the search has no range for a cell named {cell!r}") from None


def cell_of(values):
    """The cell whose range names every parameter of a trial or every device group of a candidate."""
    for cell, spans in RANGES.items():
        keys = {f"{span.name}_finger_um" for span in spans}
        if keys <= set(values) or {span.name for span in spans} <= set(values):
            return cell
    raise SearchError("the parameters match the search range of no cell")

@dataclass(frozen=True)
class Limits:
    sigma_mv: float
    mean_mv: float
    row6_pct: float
    stretch_mv: float
    energy_fj: float
    decision_ps: float
    kick_mv: float
    reset_mv: float
    input_mv: float
    area_um2: float


def margin_sigma_mv(specification, probability=CONFIRM_PROBABILITY, mean_mv=MEAN_BOUND_MV):
    """The model-sigma bound of a study with margins, from the spread of the offset row's figure over
    its count of samples."""
    from citsam import confirm

    row = specification.row("offset")
    if not row.samples or row.max is None:
        raise SearchError(f"{specification.path}: row offset has no sample count or no upper limit")
    return 1e3 * confirm.margin_sigma(mean_mv * 1e-3, int(row.samples), float(row.max) * 1e-3, probability)


def limits(specification, margins=False):
    def bar(row):
        value = specification.row(row).max
        if value is None:
            raise SearchError(f"{specification.path}: row {row} has no upper limit")
        return float(value)

    row6 = min(abs(float(specification.row("sigma_ratio").min)), float(specification.row("sigma_ratio").max))
    if ROW6_MARGIN_PCT >= row6:
        raise SearchError(f"the row 6 margin of {ROW6_MARGIN_PCT:g} % leaves nothing of the ±{row6:g} % limit")
    sigma = margin_sigma_mv(specification) if margins else SIGMA_BOUND_MV
    decision = bar("decision_time") * (DECISION_MARGIN if margins else 1.0)
    return Limits(sigma, MEAN_BOUND_MV, ROW6_MARGIN_PCT, STRETCH_BOUND_MV, bar("energy"), decision,
                  bar("kickback"), RESET_LIMIT_MV, INPUT_LIMIT_MV, bar("area"))


def study_margins(recorded):
    """Whether a study was started with margins, from its record. A study that recorded none was not."""
    if recorded is None:
        return False
    if not isinstance(recorded, bool):
        raise SearchError(f"the study records {recorded!r} as its margins")
    return recorded


def study_filters(recorded):
    """The filters that a study was started under, from its record."""
    if recorded is None:
        return EARLIER_FILTERS
    if not isinstance(recorded, list) or not all(isinstance(name, str) for name in recorded):
        raise SearchError(f"the study records {recorded!r} as its filters")
    unknown = [name for name in recorded if name not in FILTERS]
    if unknown:
        raise SearchError(f"the study records a filter {unknown[0]!r} that citsam size does not apply")
    return tuple(recorded)


def constrained_rows(specification):
    """The rows of the search that constrain the sampler and the choice. A row that the specification
    marks out of reach is measured and reported only."""
    return tuple(row for row in ROWS if not specification.row(row).out_of_reach)


def grid(value, step):
    return round(round(value / step) * step, 6)


def suggest(trial, cell="ltsa"):
    """Sizes and CLK-low time for one trial, as the parameters of a sizing file."""
    chosen = {}
    for span in span_range(cell):
        if len(span.fingers) > 1:
            fingers = trial.suggest_categorical(f"{span.name}_fingers", list(span.fingers))
        else:
            fingers = span.fingers[0]
        finger = trial.suggest_float(f"{span.name}_finger_um", *span.finger_um, step=STEP_UM)
        length = trial.suggest_float(f"{span.name}_l_um", *span.length_um, step=STEP_UM)
        chosen[span.name] = (int(fingers), grid(finger, STEP_UM), grid(length, STEP_UM))
    chosen["clock_low_ns"] = grid(trial.suggest_float("clock_low_ns", *CLOCK_LOW_NS, step=CLOCK_STEP_NS),
                                  CLOCK_STEP_NS)
    return chosen


def parameters_of(chosen_sizing):
    """The trial parameters that give a sizing file, for enqueueing it."""
    values = {}
    for span in span_range(chosen_sizing.cell):
        device = chosen_sizing[span.devices[0]]
        if len(span.fingers) > 1:
            values[f"{span.name}_fingers"] = device.fingers
        values[f"{span.name}_finger_um"] = grid(device.finger_width, STEP_UM)
        values[f"{span.name}_l_um"] = device.l
    values["clock_low_ns"] = chosen_sizing.clock_low_ns
    return values


def candidate(values):
    """Fold trial parameters, as Optuna stores them, into the sizes of a sizing file."""
    chosen = {}
    for span in span_range(cell_of(values)):
        fingers = values.get(f"{span.name}_fingers", span.fingers[0])
        chosen[span.name] = (int(fingers), grid(values[f"{span.name}_finger_um"], STEP_UM),
                             grid(values[f"{span.name}_l_um"], STEP_UM))
    chosen["clock_low_ns"] = grid(values["clock_low_ns"], CLOCK_STEP_NS)
    return chosen


def sizing_text(chosen, comment, search=None):
    lines = [f"# {line}" if line else "#" for line in comment.splitlines()]
    lines += ["# Widths are totals over all fingers, in um.", ""]
    cell = cell_of(chosen)
    spans = {device: span for span in span_range(cell) for device in span.devices}
    for device in topology.of(cell).devices:
        fingers, finger, length = chosen[spans[device].name]
        lines += [f"[{device}]", f'model = "{sizing.MODELS[device[0]]}"', f"w = {round(fingers * finger, 6):g}",
                  f"l = {length:g}", f"fingers = {fingers}", ""]
    lines += ["[clock]", f"low_ns = {chosen['clock_low_ns']:g}", ""]
    if search:
        lines += ["[search]", f'study = "{search["study"]}"', f"seed = {search['seed']}",
                  f"trial = {search['trial']}", f"area_um2 = {search['area_um2']!r}"]
        if search.get("misses"):
            lines.append("misses = [" + ", ".join(f'"{row}"' for row in search["misses"]) + "]")
        lines.append("")
        for corner, figures in search["read"].items():
            lines += [f"[search.read.{corner}]", f"tdec_ps = {figures['tdec_ps']!r}",
                      f"energy_fj = {figures['energy_fj']!r}", ""]
    return "\n".join(lines)


def violations(worst, bars):
    """Each constraint as a fraction of its limit past it: zero or less is met."""
    limit = {"sigma": bars.sigma_mv, "mean": bars.mean_mv, "row6": bars.row6_pct, "stretch": bars.stretch_mv,
             "energy": bars.energy_fj, "decision_time": bars.decision_ps, "kickback": bars.kick_mv,
             "reset": bars.reset_mv, "input": bars.input_mv, "area": bars.area_um2}
    return {name: (worst[name] / limit[name] - 1) if name in worst else UNMEASURED for name in CONSTRAINTS}


def describe(name, value, worst):
    unit = UNITS[name]
    if name in worst:
        return f"{name} {worst[name]:.4g} {unit} ({100 * value:+.1f} % of its limit)"
    return f"{name} not measured"
