#!/usr/bin/env python3
"""Finger merge for Magic's extracted netlist"""

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"[np](mos|fet)", re.IGNORECASE)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Printed unit of each summed parameter
UNIT = {"w": (1e-6, "u"), "ps": (1e-6, "u"), "pd": (1e-6, "u"), "as": (1e-12, "p"), "ad": (1e-12, "p")}
COUNTS = ("ng", "nf")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class NetlistError(Exception):
    pass


class Statement:
    def __init__(self, number, line):
        self.number = number
        self.lines = [line]

    def text(self):
        continued = [line.lstrip()[1:] for line in self.lines[1:] if line.lstrip().startswith("+")]
        return " ".join([self.lines[0]] + continued)


class Mos:
    def __init__(self, statement, tokens):
        self.statement = statement
        self.name = tokens[0]
        positional = []
        self.params = []
        for token in tokens[1:]:
            if "=" not in token:
                if self.params:
                    raise self.error(f"net or model '{token}' after the parameters")
                positional.append(token)
                continue
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise self.error(f"cannot read parameter '{token}'")
            self.params.append((key, value))
        if len(positional) != 5:
            raise self.error(f"{len(positional) - 1} nets where a MOS has 4")
        self.drain, self.gate, self.source, self.bulk, self.model = positional
        self.values = {key.lower(): value for key, value in self.params}
        if len(self.values) != len(self.params):
            raise self.error("a parameter is given twice")
        for key in ("w", "l"):
            if key not in self.values:
                raise self.error(f"no {key}")
        self.width = self.number("w")
        self.length = self.number("l")
        counts = [key for key in COUNTS if key in self.values]
        if len(counts) > 1:
            raise self.error("both ng and nf are given")
        self.count = self.number(counts[0]) if counts else 1
        if self.count < 1 or self.count != int(self.count):
            raise self.error(f"finger count {self.count} is not a positive whole number")

    def error(self, message):
        return NetlistError(f"line {self.statement.number}: {self.name}: {message}")

    def number(self, key):
        try:
            return parse_number(self.values[key])
        except ValueError:
            raise self.error(f"{key}={self.values[key]} is not a number") from None

    def key(self, scope):
        finger = self.width / self.count
        return (scope, self.model.lower(), round(self.length / 1e-12), round(finger / 1e-12),
                self.gate, self.bulk, frozenset((self.drain, self.source)))


def parse_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def same_value(first, second):
    try:
        a, b = parse_number(first), parse_number(second)
    except ValueError:
        return first.lower() == second.lower()
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def read_statements(path):
    statements = []
    last = None
    between = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        stripped = line.strip()

        # join a continuation, with any comments above it, to its statement
        if stripped.startswith("+"):
            if last is None:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            del statements[len(statements) - len(between):]
            last.lines.extend([comment.lines[0] for comment in between] + [line])
            between = []
            continue

        statement = Statement(number, line)
        statements.append(statement)
        if stripped and not stripped.startswith("*"):
            last = statement
            between = []
        else:
            between.append(statement)
    return statements


def classify(statements):
    """Mark the MOS statements, check every device line, and return the MOS by scope."""
    scope = None
    subcircuits = 0
    devices = 0
    groups = {}
    for statement in statements:
        text = statement.text().strip()
        if not text or text.startswith("*"):
            continue
        tokens = text.split()
        word = tokens[0].lower()

        # track the subcircuit scope
        if word.startswith("."):
            if word == ".subckt":
                if scope is not None or len(tokens) < 2:
                    raise NetlistError(f"line {statement.number}: cannot read '{text}'")
                scope = tokens[1]
                subcircuits += 1
            elif word == ".ends":
                if scope is None:
                    raise NetlistError(f"line {statement.number}: .ends without .subckt")
                scope = None
            continue

        # check the device line
        if not word[0].isalpha() or len(tokens) < 3:
            raise NetlistError(f"line {statement.number}: cannot read '{text}'")
        if word[0] in "crl" and len(tokens) < 4:
            raise NetlistError(f"line {statement.number}: {tokens[0]} has no value")
        devices += 1
        named = [number for number, token in enumerate(tokens) if "=" in token]
        model = tokens[named[0] - 1] if named else tokens[-1]
        is_mos = word[0] == "m" or (word[0] == "x" and MOS_MODEL.search(model))
        if is_mos:
            mos = Mos(statement, tokens)
            groups.setdefault(mos.key(scope), []).append(mos)

    if scope is not None:
        raise NetlistError(f".subckt {scope} has no .ends")
    if devices == 0:
        raise NetlistError("the netlist holds no device")
    if subcircuits == 0:
        raise NetlistError("the netlist holds no .subckt")
    return list(groups.values())


def merge(fingers):
    # Magic writes each finger as a line of its own, 'X1 d g s b sg13_lv_nmos ad= pd= as= ps= w= l=
    # pre_layout=0' with w the finger's width and neither ng nor m. Neighbouring fingers swap drain
    # and source, and the area and perimeter of a diffusion they share are split between the two.
    first = fingers[0]
    names = ", ".join(finger.name for finger in fingers)

    # check that every other parameter agrees
    for finger in fingers[1:]:
        mine = set(first.values) - set(COUNTS)
        theirs = set(finger.values) - set(COUNTS)
        if mine != theirs:
            raise NetlistError(f"{first.name} alone has {sorted(mine - theirs)} and {finger.name} alone has "
                               f"{sorted(theirs - mine)}, in the group {names}")
        for key, value in first.values.items():
            if key in UNIT or key in COUNTS or key == "l":
                continue
            if not same_value(value, finger.values[key]):
                raise NetlistError(f"{key} differs between {first.name} ({value}) and "
                                   f"{finger.name} ({finger.values[key]}), in the group {names}")

    # sum widths, counts and junctions, swapping those of reversed fingers
    totals = {key: 0.0 for key in first.values if key in UNIT}
    for finger in fingers:
        reversed_finger = finger.drain != first.drain
        for key in totals:
            target = SWAPPED.get(key, key) if reversed_finger else key
            if target not in totals:
                raise finger.error(f"{key} has no {target} to go to on the reversed finger")
            totals[target] += finger.number(key)
    count = sum(finger.count for finger in fingers)
    given = [key for finger in fingers for key in COUNTS if key in finger.values]
    if len(set(given)) > 1:
        raise NetlistError(f"the group {names} mixes ng and nf")

    # write the first finger's line with the sums
    params = []
    for key, value in first.params:
        lower = key.lower()
        if lower in UNIT:
            scale, suffix = UNIT[lower]
            value = f"{totals[lower] / scale:.10g}{suffix}"
        elif lower in COUNTS:
            value = f"{count:.0f}"
        params.append(f"{key}={value}")
        if lower == "l" and not any(name in first.values for name in COUNTS):
            # A subcircuit of the kit counts its fingers in ng, a native MOS in nf.
            default = "nf" if first.name[0].lower() == "m" else "ng"
            params.append(f"{given[0] if given else default}={count:.0f}")
    nets = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    return " ".join(nets + params)


def main(arguments):
    if len(arguments) != 2:
        raise NetlistError("usage: merge_fingers.py IN.spice OUT.spice")
    source, target = map(Path, arguments)
    if not source.is_file():
        raise NetlistError(f"{source}: no such file")

    # read and group
    statements = read_statements(source)
    if not any(statement.text().strip() for statement in statements):
        raise NetlistError(f"{source}: empty netlist")
    groups = classify(statements)
    merged = {}
    for fingers in groups:
        if len(fingers) > 1:
            merged[id(fingers[0].statement)] = merge(fingers)
            for finger in fingers[1:]:
                merged[id(finger.statement)] = None

    # write, keeping every line that is not merged exactly as read
    lines = []
    for statement in statements:
        if id(statement) not in merged:
            lines.extend(statement.lines)
        elif merged[id(statement)] is not None:
            lines.append(merged[id(statement)])
    target.write_text("\n".join(lines) + "\n")

    # report
    read = sum(len(fingers) for fingers in groups)
    largest = max(groups, key=len, default=[])
    print(f"{source}: read {read} MOS lines, wrote {len(groups)} to {target}")
    if len(largest) > 1:
        device = largest[0]
        print(f"largest group: {len(largest)} fingers merged into {device.name} "
              f"({device.model} d={device.drain} g={device.gate} s={device.source} b={device.bulk})")
    elif largest:
        print("largest group: 1 finger, nothing merged")
    else:
        print("largest group: none, the netlist holds no MOS")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"merge_fingers: error: {error}")
