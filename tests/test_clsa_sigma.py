from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMPARISON = ROOT / "doc" / "compare_clsa.rst"
CONFIRMATION = ROOT / "doc" / "confirm_clsa.rst"


def simple_tables(text):
    """Each reStructuredText simple table as a list of rows, each a dict by header, cut at the columns of
    its rulers."""
    lines = text.splitlines()
    tables = []
    index = 0
    while index < len(lines):
        ruler = lines[index]
        if not ruler.startswith("=") or set(ruler) - {"=", " "}:
            index += 1
            continue
        spans = []
        start = None
        for position, character in enumerate(ruler + " "):
            if character == "=" and start is None:
                start = position
            elif character != "=" and start is not None:
                spans.append((start, position))
                start = None
        # a title's underline is a ruler with no header under it
        if index + 2 >= len(lines) or lines[index + 2] != ruler:
            index += 1
            continue

        def cells(line):
            return [line[begin:(spans[number + 1][0] if number + 1 < len(spans) else None)].strip()
                    for number, (begin, _) in enumerate(spans)]

        header = cells(lines[index + 1])
        rows = []
        index += 3
        while index < len(lines) and lines[index] != ruler:
            if not lines[index].strip():
                raise ValueError(f"line {index + 1}: a table ends without its closing ruler")
            rows.append(dict(zip(header, cells(lines[index]))))
            index += 1
        if index == len(lines):
            raise ValueError("a table ends without its closing ruler")
        tables.append(rows)
        index += 1
    return tables


def model_sigma(text, corner, level="1"):
    for rows in simple_tables(text):
        for row in rows:
            if row.get("Corner") == corner and row.get("Vpc (VDD)") == level and "Model (mV)" in row:
                return float(row["Model (mV)"])
    raise ValueError(f"no model sigma at {corner} and Vpc = {level} VDD")


def confirmed_sigma(text, corner):
    for rows in simple_tables(text):
        for row in rows:
            if row.get("Corner") == corner and "Sigma (mV)" in row:
                return float(row["Sigma (mV)"])
    raise ValueError(f"no confirming sigma at {corner}")


def test_the_model_sigma_at_vdd_holds_the_confirming_sigma_at_tt_within_ten_percent():
    predicted = model_sigma(COMPARISON.read_text(), "tt")
    simulated = confirmed_sigma(CONFIRMATION.read_text(), "tt")
    assert abs(predicted / simulated - 1) <= 0.10


TABLE = """text

======= ========= ========== ==========
Corner  Vpc (VDD) Model (mV) Sigma (mV)
======= ========= ========== ==========
tt      0.7       8.19       7.64
tt      1         18.24      17.13
ff_hot  1         19.04      17.93
======= ========= ========== ==========
"""


def test_the_tables_are_read_by_corner_and_level():
    assert model_sigma(TABLE, "tt") == 18.24
    assert model_sigma(TABLE, "tt", "0.7") == 8.19
    assert confirmed_sigma(TABLE, "ff_hot") == 17.93


def test_a_missing_corner_fails():
    with pytest.raises(ValueError, match="ss_hot"):
        model_sigma(TABLE, "ss_hot")


def test_a_table_without_its_closing_ruler_fails():
    with pytest.raises(ValueError, match="closing ruler"):
        simple_tables(TABLE.rsplit("=======", 1)[0].rstrip("= \n") + "\n")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        model_sigma(TABLE.replace("18.24", "18,24"), "tt")
