import importlib
from pathlib import Path

import pytest

from citsam import cli, corners

# each command that names its cell, with the arguments it needs besides
CELL_COMMANDS = {
    "fit": [],
    "compare": ["a.toml", "a.spice", "b.toml", "b.spice"],
    "confirm": [],
    "reseed": [],
    "bench-fit": [],
}


def parsed(monkeypatch, argv):
    module, function = cli.COMMANDS[argv[0]]
    seen = []
    monkeypatch.setattr(importlib.import_module(f"citsam.{module}"), function, seen.append)
    cli.main(argv)
    return seen[0]


@pytest.mark.parametrize("command", CELL_COMMANDS)
@pytest.mark.parametrize("cell, limits", [(None, corners.LIMITS), ("ltsa", corners.LIMITS),
                                          ("clsa", Path("signoff/clsa.limits.toml"))])
def test_the_limits_follow_the_cell(monkeypatch, command, cell, limits):
    argv = [command, *CELL_COMMANDS[command], *(["--cell", cell] if cell else [])]
    assert parsed(monkeypatch, argv).limits == limits


@pytest.mark.parametrize("command", CELL_COMMANDS)
def test_a_limits_file_given_is_kept(monkeypatch, command):
    argv = [command, *CELL_COMMANDS[command], "--cell", "clsa", "--limits", "other.toml"]
    assert parsed(monkeypatch, argv).limits == Path("other.toml")


def test_a_command_without_a_cell_keeps_the_ltsa_limits(monkeypatch):
    assert parsed(monkeypatch, ["trial", "sizing/ltsa.toml"]).limits == corners.LIMITS


def test_an_unknown_cell_without_limits_fails(monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        parsed(monkeypatch, ["confirm", "--cell", "nokit"])
    assert stop.value.code == 2
    assert "no cell named 'nokit'" in capsys.readouterr().err
