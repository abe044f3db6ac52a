import csv
import json
import math
from pathlib import Path

from citsam import sizing

TOLERANCE = 0.01
AREA_TOLERANCE_UM2 = 5e-4
ROWS = {"tdec_ps": "decision_time", "energy_fj": "energy"}


class AgreementError(ValueError):
    pass


def values_table(run):
    """The path of spec/values.csv in a signoff run folder, and its lines as row, where and value."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError:
        raise AgreementError(f"{path}: no values of the rows; run signoff first") from None
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise AgreementError(f"{path}: not a table of row, where and value")
    return path, table


def signed_off(run):
    """The worst value of each read row at each corner, and the area, from a signoff run folder."""
    run = Path(run)
    path, table = values_table(run)
    worst = {}
    for line, entry in enumerate(table, 2):
        if entry["row"] not in ROWS.values():
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise AgreementError(f"{path}:{line}: cannot read the value {entry['value']!r}") from None
        if not math.isfinite(value) or not entry["where"]:
            raise AgreementError(f"{path}:{line}: the value or its corner is missing")
        corner = entry["where"].split()[0]
        key = (entry["row"], corner)
        worst[key] = max(worst.get(key, value), value)

    report = run / "report.json"
    try:
        area = json.loads(report.read_text())["figures"]["ltsa.area_um2"]
    except OSError:
        raise AgreementError(f"{report}: no report; run signoff first") from None
    except (ValueError, KeyError, TypeError):
        raise AgreementError(f"{report}: no figure ltsa.area_um2") from None
    if isinstance(area, bool) or not isinstance(area, (int, float)):
        raise AgreementError(f"{report}: ltsa.area_um2 is not a number")
    return worst, float(area)


def check(sizing_path, run):
    chosen = sizing.load(sizing_path)
    if chosen.search is None:
        raise AgreementError(f"{sizing_path}: no [search] record, so there is nothing to compare")
    worst, area = signed_off(run)
    lines = []
    failures = []
    for corner, figures in chosen.search["read"].items():
        for key, row in ROWS.items():
            if (row, corner) not in worst:
                raise AgreementError(f"{run}: row {row} has no value at {corner}")
            value = worst[(row, corner)]
            recorded = float(figures[key])
            departure = (recorded - value) / abs(value)
            line = (f"{row} at {corner}: search {recorded:.4f}, signoff {value:.4f}, "
                    f"{100 * departure:+.3f} %")
            lines.append(line)
            if abs(departure) > TOLERANCE:
                failures.append(line)
    recorded = float(chosen.search["area_um2"])
    line = f"area: search {recorded:.4f} um2, signoff {area:.4f} um2"
    lines.append(line)
    if abs(recorded - area) > AREA_TOLERANCE_UM2:
        failures.append(line)
    if failures:
        raise AgreementError(f"{len(failures)} figures disagree: " + "; ".join(failures))
    return lines


def check_search_command(arguments):
    try:
        lines = check(arguments.file, arguments.run)
    except (AgreementError, sizing.SizingError) as error:
        print(f"check-search: FAIL: {error}")
        return 1
    for line in lines:
        print(line)
    print("check-search: pass")
    return 0
