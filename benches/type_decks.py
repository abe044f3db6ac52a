#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
TEMPLATES = FOLDER / "templates"
BENCHES = ("offset", "read", "standby")
# the LTSA's decks keep the names that its configuration and reports have always used
NAMES = {"ltsa": "{bench}.sp", "clsa": "clsa_{bench}.sp"}
TOKEN = "@cell@"


class DeckError(ValueError):
    pass


def deck_path(cell, bench):
    if cell not in NAMES:
        raise DeckError(f"no cell named {cell!r}; the cells are {', '.join(NAMES)}")
    return FOLDER / NAMES[cell].format(bench=bench)


def deck_text(cell, bench):
    """The bench's deck for one cell, with the title line of the template first."""
    if cell not in NAMES:
        raise DeckError(f"no cell named {cell!r}; the cells are {', '.join(NAMES)}")
    template = TEMPLATES / f"{bench}.sp"
    try:
        text = template.read_text()
    except OSError as error:
        raise DeckError(f"{template}: cannot read the template ({error.strerror})") from None
    if TOKEN not in text:
        raise DeckError(f"{template}: the template never names the cell as {TOKEN}")
    title, _, body = text.partition("\n")
    stamp = f"* typed by benches/type_decks.py from benches/templates/{bench}.sp for {cell}. Type it again, never edit it."
    return f"{title}\n{stamp}\n{body.replace(TOKEN, cell)}"


def main():
    parser = argparse.ArgumentParser(description="type each bench's deck for each cell from its template")
    parser.add_argument("--check", action="store_true", help="fail when a committed deck differs from its typing")
    arguments = parser.parse_args()
    stale = []
    for cell in NAMES:
        for bench in BENCHES:
            try:
                text = deck_text(cell, bench)
            except DeckError as error:
                sys.exit(f"type_decks: FAIL: {error}")
            path = deck_path(cell, bench)
            if arguments.check:
                if not path.exists() or path.read_text() != text:
                    stale.append(str(path.relative_to(FOLDER.parent)))
            else:
                path.write_text(text)
                print(f"type_decks: wrote {path.relative_to(FOLDER.parent)}")
    if stale:
        sys.exit(f"type_decks: FAIL: {', '.join(stale)} differ from their templates")


if __name__ == "__main__":
    main()
