"""Bench decks from deck files"""

import re
from pathlib import Path

from .spicerun import BenchError

DECKS = Path(__file__).resolve().parents[2] / "benches" / "decks"


def _number(value):
    if isinstance(value, str):
        return value
    return f"{value:.9g}"


def block(text, name, replacement):
    """text with the lines between "* begin NAME" and "* end NAME" replaced."""
    pattern = re.compile(rf"^\* begin {re.escape(name)}\n.*?^\* end {re.escape(name)}\n", re.MULTILINE | re.DOTALL)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"the deck holds {len(found)} blocks named {name}, not one")
    body = replacement.rstrip("\n")
    return pattern.sub(lambda _: f"* begin {name}\n{body}\n* end {name}\n" if body else "", text)


def set_parameters(text, values):
    """text with each NAME=VALUE of its .param lines set from values; every name must be there once."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s){re.escape(name)}=(\{{[^}}]*\}}|\S+)", re.MULTILINE | re.IGNORECASE)
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise BenchError(f"parameter {name} is set {len(matches)} times in the deck, not once")
        text = pattern.sub(lambda found: f"{found.group(1)}{name}={_number(value)}", text)
    return text


def absolute_includes(text, folder):
    """.include lines with a relative path made absolute from the deck file's folder."""

    def resolve(found):
        path = found.group(2).strip('"')
        if path.startswith(("/", "$")) or not ("/" in path):
            return found.group(0)
        return f'{found.group(1)}"{(folder / path).resolve()}"'

    return re.sub(r"^(\.include\s+)(\S+)", resolve, text, flags=re.MULTILINE | re.IGNORECASE)


def fill(name, settings, values=None, blocks=None, title=None):
    """Deck NAME.sp from benches/decks at the run's corner, with parameters and blocks set.

    The corner block becomes the run's header and netlist, relative includes are made
    absolute, and the title line names the corner."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"deck file {path} is missing")
    text = path.read_text()
    corner = f".include {settings['SIGNOFF_HEADER']}\n.include {settings['SIGNOFF_NETLIST']}"
    text = block(text, "corner", corner)
    text = absolute_includes(text, path.parent)
    for block_name, replacement in (blocks or {}).items():
        text = block(text, block_name, replacement)
    text = set_parameters(text, values or {})
    first, rest = text.split("\n", 1)
    return f"{first} ({title or name}, {settings['SIGNOFF_CORNER']})\n{rest}"


def control(lines):
    """A .control block that runs single-threaded and writes binary raw files, with the time points
    of each transient printed after it (a reset clears ngspice's own count)."""
    body = []
    for line in lines:
        body.append(line)
        if line.split()[:1] == ["tran"]:
            body.append("rusage tranpoints")
    return "\n".join([".control", "set num_threads=1", "set filetype=binary", *body, ".endc"])
