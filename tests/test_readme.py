import re
import shlex

import pytest

from knoll import cli
from knoll.cell import ROOT

README = (ROOT / "README.md").read_text()
MAKEFILE = (ROOT / "Makefile").read_text()
# placeholders of the README's commands, and a value of each to parse
PLACEHOLDERS = {"F": "isolation", "PATH": "design/isolation.csv"}


def commands():
    """Every command the README gives: the lines of its code blocks and its quoted commands."""
    found = re.findall(r"^    (\S.*)$", README, re.M)
    found += [span for span in re.findall(r"`([^`]+)`", README)
              if re.match(r"(\.venv/bin/)?knoll \w+ --|make \w", span)]
    return found


def test_commands_are_found():
    listed = commands()
    assert "make libs" in listed and "make check" in listed
    assert any(command.startswith(".venv/bin/knoll train") for command in listed)


@pytest.mark.parametrize("command", commands())
def test_command_runs_as_written(command):
    words = shlex.split(command)
    if words[0] == "make":
        assert re.search(rf"^\.PHONY:.*\b{words[1]}\b", MAKEFILE, re.M), command
        return
    # only .venv/bin/knoll exists once make has set up .venv
    assert words[0] == ".venv/bin/knoll", command
    if words[1] == "COMMAND":
        return
    arguments = cli.parser().parse_args([PLACEHOLDERS.get(word, word) for word in words[1:]])
    assert arguments.handler

