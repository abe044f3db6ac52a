import fcntl
import hashlib
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from citsam import kit, netlist, pair_fit, spice, topology

COPIES = {"extracted": 25, "schematic": 50}
BRACKET_V = 0.150
STEPS = 12
WIDENINGS = 2
LOAD_F = 20e-15
CLOCK_DELAY_S = 20e-12
CLOCK_EDGE_S = 50e-12
WINDOW_S = 1.0e-9
AVERAGE_S = 0.1e-9
MAX_STEP_S = 40e-12
RESULT = "result.txt"
FIELDS = ("dvtn", "dvtp", "offset", "bracket")
LTSA_TERMS = ("dvtn", "dvtp")


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    cell: netlist.Cell
    header: tuple
    vdd: float
    levels: tuple
    load_f: float = LOAD_F
    bracket_v: float = BRACKET_V
    steps: int = STEPS

    @property
    def topology(self):
        return topology.CELLS.get(self.cell.name, topology.LTSA)

    @property
    def pairs(self):
        return self.topology.pairs

    @property
    def own_pairs(self):
        return self.pairs != topology.LTSA.pairs

    @property
    def terms(self):
        return tuple(term(pair) for pair in self.pairs)

    @property
    def roles(self):
        if not self.own_pairs:
            return netlist.ROLES
        return tuple(role for pair in self.pairs for role in pair.devices)

    @property
    def devices(self):
        # the LTSA keeps the search that its samples and cached decks were drawn with
        if not self.own_pairs:
            return netlist.input_devices(self.cell)
        return netlist.pair_devices(self.cell, self.topology)

    @property
    def resolution_v(self):
        return 2 * self.bracket_v / 2 ** self.steps

    @property
    def brackets_v(self):
        return tuple(self.bracket_v * 2 ** doubling for doubling in range(WIDENINGS + 1))


def term(pair):
    """The samples' field of a pair's threshold difference, dvtn for Diff(Vtn)."""
    return pair_fit.column(pair).removesuffix("_mv")


@dataclass
class Samples:
    levels: tuple
    dvtn: dict = field(default_factory=dict)
    dvtp: dict = field(default_factory=dict)
    dvti: dict = field(default_factory=dict)
    offset: dict = field(default_factory=dict)
    bracket: dict = field(default_factory=dict)
    seconds: float = 0.0
    simulated: int = 0
    cached: int = 0
    terms: tuple = LTSA_TERMS

    @property
    def fields(self):
        return (*self.terms, "offset", "bracket")

    def differences(self, pairs, level):
        return {pair.name: getattr(self, term(pair))[level] for pair in pairs}

    @property
    def count(self):
        return len(self.offset[self.levels[0]]) if self.levels and self.levels[0] in self.offset else 0

    def extend(self, other):
        for level in self.levels:
            for name in self.fields:
                table = getattr(self, name)
                table[level] = np.concatenate([table.get(level, np.empty(0)), getattr(other, name)[level]])
        self.seconds += other.seconds


def vth_vector(copy, device):
    return f"@m.xc{copy}.{device.name}.{kit.inner_device(device.model)}[vth]"


def circuit(bench, seed, copies, title, sources=None):
    vdd = bench.vdd
    lines = [title]
    lines += list(bench.header)
    # KLU halves the time of a deck of RC copies and leaves its results within 1e-6 V
    lines.append(f".option seed={seed} klu")
    lines.append(bench.cell.text.strip())
    lines += [
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"ven en 0 {vdd:g}",
        f"vclk clk 0 pwl(0 0 {CLOCK_DELAY_S:g} 0 {CLOCK_DELAY_S + CLOCK_EDGE_S:g} {vdd:g})",
    ]
    for copy in range(1, copies + 1):
        bl, blb = (sources or {}).get(copy, (vdd, vdd))
        lines += [
            f"vbl{copy} bl{copy} 0 dc {bl:.9g}",
            f"vblb{copy} blb{copy} 0 dc {blb:.9g}",
            f"xc{copy} bl{copy} blb{copy} op{copy} on{copy} clk en vdd vss {bench.cell.name}",
            f"cp{copy} op{copy} 0 {bench.load_f:g}",
            f"cn{copy} on{copy} 0 {bench.load_f:g}",
        ]
    return lines


def delvto_vector(copy, device):
    return f"@m.xc{copy}.{device.name}.{kit.inner_device(device.model)}[delvto]"


def deck(bench, seed, copies, shifts=None):
    if copies < 1:
        raise MonteCarloError("a wide deck needs at least one copy")
    single = copies == 1

    def at(name, index):
        return name if single else f"{name}[{index}]"

    def filled(value):
        return f"{value:g}" if single else f"vector({copies}) * 0 + {value:g}"

    vdd = bench.vdd
    lines = circuit(bench, seed, copies, f"wide Monte Carlo of {bench.cell.name}, {copies} copies, seed {seed}")

    moved = []
    for copy, (role, volts) in (shifts or {}).items():
        for device in bench.devices[role]:
            moved.append(f"let shift = {delvto_vector(copy, device)}")
            moved.append(f"alter {delvto_vector(copy, device)} = shift + {volts:g}")

    apply = ["let vbl = pc + (d lt 0) * d", "let vblb = pc - (d gt 0) * d"]
    for copy in range(1, copies + 1):
        apply.append(f"alter @vbl{copy}[dc] = {at('vbl', copy - 1)}")
        apply.append(f"alter @vblb{copy}[dc] = {at('vblb', copy - 1)}")
    stop = CLOCK_DELAY_S + WINDOW_S
    transient = [f"tran {MAX_STEP_S:g} {stop:g} {stop - AVERAGE_S:g} {MAX_STEP_S:g}"]

    def decide(target):
        read = [f"let const.{at(target, copy - 1)} = mean(v(op{copy}) - v(on{copy}))"
                for copy in range(1, copies + 1)]
        return apply + transient + read + ["destroy all"]

    thresholds = []
    devices = bench.devices
    for copy in range(1, copies + 1):
        names = [vth_vector(copy, device) for role in bench.roles for device in devices[role]]
        thresholds.append("print line " + " ".join(names) + f" >> {RESULT}")

    step = [
        "let d = (lo + hi) / 2",
        *decide("dec"),
        "let up = dec gt 0",
        "let hi = up * d + (1 - up) * hi",
        "let lo = up * lo + (1 - up) * d",
    ]

    # every copy runs in a widening transient, but only the copies whose ends agreed take its decisions
    widen = []
    for _ in range(WIDENINGS):
        widen += [
            "let same = ((declo ge 0) + (dechi le 0)) gt 0",
            "if vecmax(same) gt 0",
            "let bracket = bracket * (1 + same)",
            "let lo = 0 - bracket",
            "let hi = bracket",
            "let d = lo",
            *decide("widelo"),
            "let d = hi",
            *decide("widehi"),
            "let declo = same * widelo + (1 - same) * declo",
            "let dechi = same * widehi + (1 - same) * dechi",
            "end",
        ]

    # the extra steps run only when some copy widened, and then for every copy, so that a deck
    # with no widened copy runs the usual steps alone and gives the offsets of a deck without widening
    extra = []
    for doubling in range(1, WIDENINGS + 1):
        extra += [f"if vecmax(bracket) gt {0.75 * bench.brackets_v[doubling]:g}", *step, "end"]

    levels = " ".join(f"{level:g}" for level in bench.levels)
    control = [
        ".control",
        "set numdgt=12",
        "set width=100000",
        "save " + " ".join(f"op{copy} on{copy}" for copy in range(1, copies + 1)),
        "setplot const",
        *moved,
        f"let declo = {filled(0)}",
        f"let dechi = {filled(0)}",
        f"let dec = {filled(0)}",
        f"let widelo = {filled(0)}",
        f"let widehi = {filled(0)}",
        f"foreach level {levels}",
        f"echo \"level $level\" >> {RESULT}",
        f"let pc = $level * {vdd:g}",
        f"let d = {filled(0)}",
        *apply,
        "op",
        *thresholds,
        "destroy all",
        f"let bracket = {filled(bench.bracket_v)}",
        f"let lo = {filled(-bench.bracket_v)}",
        f"let hi = {filled(bench.bracket_v)}",
        "let d = lo",
        *decide("declo"),
        "let d = hi",
        *decide("dechi"),
        *widen,
        f"repeat {bench.steps}",
        *step,
        "end",
        *extra,
        f"print line declo dechi bracket lo hi >> {RESULT}",
        "end",
        f"echo \"end\" >> {RESULT}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def parse(path, bench, copies, seed):
    records = spice.read_values(path)
    devices = bench.devices
    result = Samples(bench.levels, terms=bench.terms)
    position = 0

    def take():
        nonlocal position
        if position >= len(records):
            raise MonteCarloError(f"{path}: the result file ends early")
        position += 1
        return records[position - 1]

    def failed(index, level, what):
        copy = index[0] + 1
        others = f", {len(index)} copies in all" if len(index) > 1 else ""
        return MonteCarloError(f"{path}: copy {copy} of {copies} (xc{copy}) in the deck of seed {seed} {what} "
                               f"at Vpc = {level:g} VDD (a failed measure{others})")

    for level in bench.levels:
        name, values = take()
        if name != "level" or not values or abs(float(values[0]) - level) > 1e-9:
            raise MonteCarloError(f"{path}: expected the results of Vpc = {level:g} VDD, found {name} {values}")
        roles = {role: np.zeros(copies) for role in bench.roles}
        for copy in range(1, copies + 1):
            totals = {role: 0.0 for role in bench.roles}
            for role in bench.roles:
                for device in devices[role]:
                    name, values = take()
                    if name != vth_vector(copy, device).lower():
                        raise MonteCarloError(f"{path}: expected {vth_vector(copy, device)}, found {name}")
                    totals[role] += values[0] * device.weight
            for role in bench.roles:
                roles[role][copy - 1] = totals[role] / sum(device.weight for device in devices[role])
        vectors = {}
        for expected in ("declo", "dechi", "bracket", "lo", "hi"):
            name, values = take()
            if name != expected or len(values) != copies:
                raise MonteCarloError(f"{path}: expected {copies} values of {expected}, found {name} "
                                      f"with {len(values)}")
            vectors[name] = np.array(values)

        bracket = vectors["bracket"]
        known = np.array(bench.brackets_v)
        unknown = np.flatnonzero(np.min(np.abs(bracket[:, None] - known[None, :]), axis=1) > 1e-9)
        if unknown.size:
            allowed = ", ".join(f"{value * 1e3:g}" for value in known)
            raise failed(unknown, level,
                         f"holds a bracket of ±{bracket[unknown[0]] * 1e3:g} mV, not one of ±{allowed} mV")

        same = np.flatnonzero((vectors["declo"] >= 0) | (vectors["dechi"] <= 0))
        if same.size:
            raise failed(same, level,
                         f"decides the same way at both ends of the ±{bracket[same[0]] * 1e3:g} mV bracket")

        low, high = vectors["lo"], vectors["hi"]
        width = high - low
        coarse = np.flatnonzero(~(width > 0) | (width > bench.resolution_v * (1 + 1e-6))
                                | (low < -bracket) | (high > bracket))
        if coarse.size:
            index = coarse[0]
            raise failed(coarse, level,
                         f"ends between {low[index] * 1e3:g} and {high[index] * 1e3:g} mV, not within its "
                         f"±{bracket[index] * 1e3:g} mV bracket to the {bench.resolution_v * 1e3:.4g} mV resolution")

        for pair in bench.pairs:
            getattr(result, term(pair))[level] = roles[pair.first] - roles[pair.second]
        result.offset[level] = -(low + high) / 2
        result.bracket[level] = bracket
    name, _ = take()
    if name != "end":
        raise MonteCarloError(f"{path}: the result file holds more than its levels ({name})")
    return result


@dataclass(frozen=True)
class Chunk:
    seed: int
    copies: int


def plan(samples, copies, first_seed):
    if samples < 1 or copies < 1:
        raise MonteCarloError("the sample count and the copy count must be at least one")
    chunks = []
    seed = first_seed
    while samples > 0:
        count = min(copies, samples)
        chunks.append(Chunk(seed, count))
        samples -= count
        seed += 1
    return chunks


def simulate(bench, chunk, folder):
    text = deck(bench, chunk.seed, chunk.copies)
    result_path = Path(folder) / RESULT
    result_path.unlink(missing_ok=True)
    record = spice.run(text, folder)
    result = parse(result_path, bench, chunk.copies, chunk.seed)
    result.seconds = record.core_seconds
    return result


def deck_key(bench, chunk):
    text = deck(bench, chunk.seed, chunk.copies) + spice.spiceinit_text()
    return hashlib.sha256(text.encode()).hexdigest()


def store(result, path):
    table = {"levels": list(result.levels), "seconds": result.seconds}
    for name in result.fields:
        table[name] = {f"{level:g}": getattr(result, name)[level].tolist() for level in result.levels}
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(table))
    temporary.replace(path)


def restore(path, bench):
    table = json.loads(path.read_text())
    result = Samples(bench.levels, terms=bench.terms)
    for name in result.fields:
        getattr(result, name).update({level: np.array(table[name][f"{level:g}"]) for level in bench.levels})
    return result


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def fetch(self, bench, chunk, folder, wait):
        key = deck_key(bench, chunk)
        stored = self.folder / f"{key}.json"
        with open(self.folder / f"{key}.lock", "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
            except BlockingIOError:
                return None
            if stored.exists():
                result = restore(stored, bench)
                result.cached = 1
                return result
            result = simulate(bench, chunk, folder)
            store(result, stored)
            result.simulated = 1
            return result


def run(bench, chunks, folder, workers=1, cache=None, progress=False):
    folder = Path(folder)
    results = {}
    done = 0

    def report():
        if progress:
            filled = int(30 * done / len(chunks))
            sys.stderr.write(f"\r[{'#' * filled}{'.' * (30 - filled)}] {done}/{len(chunks)} chunks")
            sys.stderr.flush()

    def work(index, wait):
        chunk = chunks[index]
        place = folder / f"chunk{index}_seed{chunk.seed}"
        if cache is None:
            result = simulate(bench, chunk, place)
            result.simulated = 1
            return result
        return cache.fetch(bench, chunk, place, wait)

    report()
    pending = list(range(len(chunks)))
    for wait in (False, True):
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            futures = {index: pool.submit(work, index, wait) for index in pending}
            for index, future in futures.items():
                result = future.result()
                if result is not None:
                    results[index] = result
                    done += 1
                    report()
        pending = [index for index in pending if index not in results]
        if not pending:
            break
    if progress:
        sys.stderr.write("\n")
    total = Samples(bench.levels, terms=bench.terms)
    for index in range(len(chunks)):
        total.extend(results[index])
        total.simulated += results[index].simulated
        total.cached += results[index].cached
    return total
