"""Figures from the benches' run logs"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LOG_NAME = "command.log"
TEMPERATURE_ENDS = (-40.0, 125.0)
COARSE_CODES = 32
FULL_FINE = 2047

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
TUNING_CURVES = re.compile(r"^tuning: bands at fine 0 and (\d+) \(GHz\): (.+); band 0 over fine \(GHz\): (.+)$")
JITTER_HEAD = "blocks: integrated jitter of I by source"
JITTER_ROW = re.compile(r"^blocks:\s+(\S+)\s+(\S+) ps rms$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LogError(ValueError):
    """A run log that is missing, or that lacks or garbles a line the caller needs."""


@dataclass(frozen=True)
class TuningCurves:
    top_hz: np.ndarray
    bottom_hz: np.ndarray
    band0_codes: np.ndarray
    band0_hz: np.ndarray


@dataclass(frozen=True)
class PhaseNoise:
    offsets_hz: np.ndarray
    levels_dbc: dict
    title: str


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such run log")
    return path.read_text(errors="replace")


def run_log(root, bench, corner):
    """The log that signoff left for one bench at one corner."""
    return Path(root) / bench / corner / LOG_NAME


def temperature_runs(root, bench, corner, ends=TEMPERATURE_ENDS):
    """Run folders of a bench taken at both temperature ends of a corner, as {temperature: folder}."""
    folder = Path(root) / bench
    found = {}
    for candidate in sorted(folder.glob(f"{corner}_temp_*")):
        text = candidate.name[len(corner) + len("_temp_"):]
        try:
            temperature = float(text)
        except ValueError:
            raise LogError(f"{candidate}: no temperature in the folder's name") from None
        if temperature in found:
            raise LogError(f"{folder}: two runs of {corner} at {temperature:g} C")
        found[temperature] = candidate
    missing = [end for end in ends if end not in found]
    if missing:
        raise LogError(f"{folder}: no run of {corner} at " + " or ".join(f"{end:g} C" for end in missing))
    return {end: found[end] for end in ends}


def _number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise LogError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not np.isfinite(value):
        raise LogError(f"{what}: {text!r} is not finite")
    return value


def figures(text, names):
    """The figures "name = value" that a bench printed, as {name: value}; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise LogError(f"figure {name} is printed twice")
        found[name] = _number(match.group(2), f"figure {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise LogError("figures not printed: " + ", ".join(missing))
    return found


def _pairs(text, width, what):
    """Entries "code value [value]" separated by commas, as rows of numbers."""
    rows = []
    for entry in text.split(","):
        fields = entry.split()
        if len(fields) != width:
            raise LogError(f"{what}: {entry.strip()!r} does not hold {width} fields")
        rows.append([_number(field, what) for field in fields])
    return np.array(rows)


def tuning_curves(text):
    """Every band's frequency at fine 0 and full fine, and band 0 over the fine codes."""
    lines = [TUNING_CURVES.match(line.strip()) for line in text.splitlines() if "band 0 over fine" in line]
    if not lines:
        raise LogError("the tuning bench printed no band edges and band-0 fine curve")
    if len(lines) > 1:
        raise LogError("the band edges are printed twice")
    match = lines[0]
    if match is None:
        raise LogError("the line of band edges cannot be read")
    if int(match.group(1)) != FULL_FINE:
        raise LogError(f"band edges are given at fine {match.group(1)}, not {FULL_FINE}")

    # Read the band edges, one a coarse code in order
    bands = _pairs(match.group(2), 3, "band edges")
    if bands.shape[0] != COARSE_CODES or np.any(bands[:, 0] != np.arange(COARSE_CODES)):
        raise LogError(f"band edges must list coarse codes 0 to {COARSE_CODES - 1} in order")
    top, bottom = bands[:, 1] * 1e9, bands[:, 2] * 1e9
    if np.any(bottom >= top):
        raise LogError(f"band {int(np.argmax(bottom >= top))} does not fall from fine 0 to {FULL_FINE}")
    if np.any(np.diff(top) >= 0):
        raise LogError("band edges do not fall with the coarse code")

    # Read band 0 over the fine codes
    curve = _pairs(match.group(3), 2, "band-0 fine curve")
    codes = curve[:, 0]
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > FULL_FINE:
        raise LogError(f"band-0 fine codes must be whole and within 0 to {FULL_FINE}")
    if np.any(np.diff(codes) <= 0):
        raise LogError("band-0 fine codes are not in rising order")
    return TuningCurves(top, bottom, codes.astype(int), curve[:, 1] * 1e9)


def jitter_by_source(text):
    """Integrated jitter of I by source in seconds, as {source: rms}, in the order printed."""
    lines = [line.rstrip() for line in text.splitlines()]
    heads = [index for index, line in enumerate(lines) if line.startswith(JITTER_HEAD)]
    if not heads:
        raise LogError("the blocks bench printed no jitter by source")
    if len(heads) > 1:
        raise LogError("the jitter by source is printed twice")
    found = {}
    for line in lines[heads[0] + 1:]:
        if not line.startswith("blocks:   "):
            break
        match = JITTER_ROW.match(line)
        if not match:
            raise LogError(f"jitter row cannot be read: {line!r}")
        found[match.group(1)] = _number(match.group(2), f"jitter of {match.group(1)}") * 1e-12
    if not found:
        raise LogError("the jitter table by source is empty")
    return found


def phase_noise(text, sources=None):
    """Phase noise of I by source from the blocks bench's table (a title comment, a header and rows)."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise LogError("the phase noise table needs a title, a header and rows")
    title = lines[0].lstrip("# ").strip()
    names = [name.strip() for name in lines[1].split(",")]
    if names[0] != "offset_hz" or "total" not in names or len(set(names)) != len(names):
        raise LogError(f"the phase noise header {lines[1]!r} is not offset_hz, the sources and total")
    if sources is not None and set(names[1:]) != set(sources) | {"total"}:
        raise LogError("the phase noise table's sources " + ", ".join(names[1:]) + " differ from the log's "
                       + ", ".join(sources))
    rows = []
    for line in lines[2:]:
        fields = line.split(",")
        if len(fields) != len(names):
            raise LogError(f"phase noise row {line!r} does not hold {len(names)} fields")
        rows.append([_number(field.strip(), "phase noise") for field in fields])
    data = np.array(rows)
    offsets = data[:, 0]
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise LogError("phase noise offsets must be positive and rising")
    return PhaseNoise(offsets, {name: data[:, column] for column, name in enumerate(names) if column}, title)
