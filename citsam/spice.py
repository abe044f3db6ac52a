import math
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

SPICEINIT = (
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set num_threads=1",
)

ERROR_LINE = re.compile(r"^\s*(error\b|fatal|.*\berror:|.*timestep too small|.*simulation\(s\) aborted"
                        r"|.*singular matrix|.*no such vector|.*is not available)", re.IGNORECASE)
VALUE_LINE = re.compile(r"^(?P<name>\S+)\s*=\s*(?P<values>.*)$")


class SpiceError(RuntimeError):
    pass


def spiceinit_text():
    return "\n".join(SPICEINIT) + "\n"


@dataclass(frozen=True)
class Record:
    log: Path
    core_seconds: float
    wall_seconds: float


def run(deck, folder, name="deck"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log = folder / f"{name}.log"
    output = folder / f"{name}.out"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        with open(output, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", "-o", log.name, deck_path.name], cwd=folder,
                                       env=environment, stdin=subprocess.DEVNULL, stdout=stream,
                                       stderr=subprocess.STDOUT)
            # wait4 gives this one child's processor time, which stays right with threads running others
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the path") from None
    wall = time.monotonic() - started
    text = log.read_text(errors="replace") if log.exists() else ""
    text += output.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
    if process.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {process.returncode}"
        raise SpiceError(f"ngspice failed in {folder} ({detail})")
    return Record(log, usage.ru_utime + usage.ru_stime, wall)


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise SpiceError(f"{path}: the simulation wrote no result file") from None
    records = []
    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith(("level ", "end")):
            records.append((line.split()[0], line.split()[1:]))
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise SpiceError(f"{path}:{count}: cannot read {line[:60]!r}")
        values = match.group("values").strip()
        if values.startswith("("):
            if not values.endswith(")"):
                raise SpiceError(f"{path}:{count}: a vector is cut short")
            values = values[1:-1]
        try:
            numbers = [number(field) for field in values.split()]
        except ValueError as error:
            raise SpiceError(f"{path}:{count}: {match.group('name')} holds {error} where a number belongs") from None
        if not numbers:
            raise SpiceError(f"{path}:{count}: {match.group('name')} holds no value")
        records.append((match.group("name").lower(), numbers))
    return records


def header_lines(path, drop_parameters=("pc",)):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read the simulation header ({error.strerror})") from None
    kept = []
    for line in text.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if not stripped or stripped.startswith("*"):
            continue
        if lowered.startswith(".option") and "seed" in lowered:
            continue
        if lowered.startswith(".param") and any(re.match(rf"\.param\s+{name}\s*=", lowered)
                                                for name in drop_parameters):
            continue
        kept.append(stripped)
    if not any(line.lower().startswith(".include") or line.lower().startswith(".lib") for line in kept):
        raise SpiceError(f"{path}: the simulation header loads no models")
    if not any(line.lower().startswith(".temp") for line in kept):
        raise SpiceError(f"{path}: the simulation header sets no temperature")
    return tuple(kept)
