"""Device voltage ratings"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Rated voltages from the process specification (minimum breakdowns, nominal plus 10 %)
NPN_VCE_V = 1.4
NPN_VCB_V = 3.8
NPN_VEB_V = 1.0
THIN_OXIDE_V = 1.32
THICK_OXIDE_V = 3.63
MIM_V = 15.0

MOS_PAIRS = [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")]


@dataclass(frozen=True)
class Rule:
    terminals: tuple
    # (high, low, rating, signed): a signed pair is stressed only when high is above low
    pairs: tuple


def _mos(rating):
    return Rule(("d", "g", "s", "b"), tuple((high, low, rating, False) for high, low in MOS_PAIRS))


NPN = Rule(("c", "b", "e", "bn"), (("c", "e", NPN_VCE_V, True), ("c", "b", NPN_VCB_V, True),
                                   ("e", "b", NPN_VEB_V, True)))
MIM = Rule(("plus", "minus"), (("plus", "minus", MIM_V, False),))

# Kit subcircuits by model name
RATED = {
    "npn13g2": NPN,
    "sg13_lv_nmos": _mos(THIN_OXIDE_V),
    "sg13_lv_pmos": _mos(THIN_OXIDE_V),
    "sg13_hv_nmos": _mos(THICK_OXIDE_V),
    "sg13_hv_pmos": _mos(THICK_OXIDE_V),
    "cap_cmim": MIM,
    "cap_rfcmim": Rule(("plus", "minus", "bn"), (("plus", "minus", MIM_V, False),)),
}

# Kit parts that carry no rating of their own
UNRATED = {"rppd", "rsil", "rhigh", "cparasitic"}

# Primitive elements that are never rated (passives, diodes, sources, switches, lines, XSPICE)
PRIMITIVE_UNRATED = set("rclkdvieghfbswtoupay")

GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Margin:
    margin_v: float
    device: str
    pair: str
    volts: float
    rating_v: float


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list


def _logical_lines(text):
    # Join continuations and drop comments and control blocks
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        line = re.split(r"\s;|\s\$\s|^\$", line)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def _tokens(line):
    # Split on blanks, keeping brace and quote expressions and name = value pairs whole
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, current, depth, quoted = [], "", 0, False
    for char in line:
        if char == "'" and depth == 0:
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth != 0 or quoted:
        raise ValueError(f"unbalanced braces or quotes: {line!r}")
    if current:
        tokens.append(current)
    return tokens


def _parse(text):
    subckts = {}
    top = []
    globals_ = set()
    stack = []
    for line in _logical_lines(text):
        lowered = line.lower()
        tokens = _tokens(lowered)
        if lowered.startswith(".subckt"):
            if len(tokens) < 2:
                raise ValueError(f"subcircuit without a name: {line!r}")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            stack.append(Subckt(tokens[1], ports, []))
        elif lowered.startswith(".ends"):
            if not stack:
                raise ValueError(f".ends without .subckt: {line!r}")
            subckt = stack.pop()
            subckts[subckt.name] = subckt
        elif lowered.startswith(".global"):
            globals_.update(tokens[1:])
        elif lowered.startswith("."):
            continue
        else:
            (stack[-1].lines if stack else top).append(tokens)
    if stack:
        raise ValueError(f"subcircuit {stack[-1].name} has no .ends")
    return subckts, top, globals_


def _instance_parts(tokens):
    # Split an X line into nodes and subcircuit name
    positional = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if not positional:
        raise ValueError(f"instance without a subcircuit: {' '.join(tokens)}")
    return positional[:-1], positional[-1]


def devices(netlist_text):
    """Return (path, model, {terminal: node}) for every rated device of a deck, flattened."""
    subckts, top, globals_ = _parse(netlist_text)
    found = []

    def resolve(node, prefix, mapping):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        if node in globals_:
            return node
        return prefix + node

    def walk(lines, prefix, mapping, depth):
        if depth > 50:
            raise ValueError(f"subcircuits nest too deep at {prefix}")
        for tokens in lines:
            name = tokens[0]
            path = prefix + name
            kind = name[0]
            if kind == "x":
                nodes, model = _instance_parts(tokens)
                nodes = [resolve(node, prefix, mapping) for node in nodes]
                if model in RATED:
                    rule = RATED[model]
                    if len(nodes) != len(rule.terminals):
                        raise ValueError(f"{path}: {model} takes {len(rule.terminals)} nodes, not {len(nodes)}")
                    found.append((path, model, dict(zip(rule.terminals, nodes))))
                elif model in UNRATED:
                    continue
                elif model in subckts:
                    subckt = subckts[model]
                    if len(nodes) != len(subckt.ports):
                        raise ValueError(f"{path}: {model} has {len(subckt.ports)} ports, not {len(nodes)}")
                    walk(subckt.lines, path + ".", dict(zip(subckt.ports, nodes)), depth + 1)
                else:
                    raise ValueError(f"{path}: subcircuit {model} is neither defined nor a known kit device")
            elif kind in ("m", "q", "n", "j", "z"):
                # Refuse bare transistors because their kind can't be told from a kit model name
                raise ValueError(f"{path}: bare {kind.upper()} element has no rating here")
            elif kind in PRIMITIVE_UNRATED:
                continue
            else:
                raise ValueError(f"{path}: element kind {kind!r} is not understood")

    walk(top, "", {}, 0)
    if not found:
        raise ValueError("the netlist holds no rated device")
    return found


def _node_voltage(data, node, window):
    if node == "0":
        return None
    for key in (f"v({node})", node):
        if key in data:
            values = np.asarray(data[key], dtype=float)[window]
            if not np.all(np.isfinite(values)):
                raise ValueError(f"node {node} holds values that are not finite")
            return values
    raise KeyError(f"node {node} is not in the simulation data")


def worst_margin(netlist_text, data, start=0.0, within=None):
    """Least margin below the rated voltage over every rated device of the deck after start.

    within restricts the search to one instance path (for example "xpll").
    """
    data = {key.lower(): value for key, value in data.items()}
    if "time" not in data:
        raise KeyError("the simulation data has no time vector")
    time = np.asarray(data["time"], dtype=float)
    window = time >= start
    if not np.any(window):
        raise ValueError(f"no time point at or after {start} s")

    # Collect the devices
    found = devices(netlist_text)
    if within is not None:
        prefix = within.lower().rstrip(".") + "."
        found = [entry for entry in found if entry[0] == prefix[:-1] or entry[0].startswith(prefix)]
        if not found:
            raise ValueError(f"no rated device under {within}")

    # Take the stress of every pair
    cache = {}
    worst = None
    for path, model, terminals in found:
        for node in terminals.values():
            if node not in cache:
                cache[node] = _node_voltage(data, node, window)
        for high, low, rating, signed in RATED[model].pairs:
            v_high = cache[terminals[high]]
            v_low = cache[terminals[low]]
            difference = (0.0 if v_high is None else v_high) - (0.0 if v_low is None else v_low)
            difference = np.broadcast_to(difference, time[window].shape)
            stress = difference if signed else np.abs(difference)
            volts = float(np.max(stress))
            margin = rating - volts
            if worst is None or margin < worst.margin_v:
                worst = Margin(margin, path, f"{high}-{low}", volts, rating)
    return worst


def read_deck(path):
    """Return a deck's text with its .include files inlined (the kit's .lib lines are left)."""
    path = Path(path)
    out = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = path.parent / included
            if not included.exists():
                raise FileNotFoundError(f"{path}: included file {included} is missing")
            out.append(read_deck(included))
        else:
            out.append(line)
    return "\n".join(out)
