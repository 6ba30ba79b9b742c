#!/usr/bin/env python3
"""Bondwire package of pa405"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

EDGES = ("west", "north", "east", "south")

# Gold wire of 25 um, with the skin-effect resistance at 403.5 MHz
NH_PER_MM = 1.0
OHM_PER_MM = 0.08
MAX_LOOP_MM = 5.0
MAX_LOOPS = 3
PAD_FF = 60.0

# Supply and ground wires, as in the package of the 2.4 GHz macro
SUPPLY_NH = 1.0
SUPPLY_OHM = 0.1
GROUND_NH = 0.5
GROUND_OHM = 0.05

# Coupling within a coil, and between nets by pad distance
K_COIL = 0.3
K_ADJACENT = 0.3
K_ONE_APART = 0.1
K_FAR = 0.03

PIN_HEADING = "### pa405 pins"
COIL_HEADING = "### pa405 coils"
PIN_COLUMNS = ("Pin", "Edge", "Position", "Bondwire", "Die net")
COIL_COLUMNS = ("Coil", "Loop", "From pad", "To pad", "Length (mm)")

SUPPLY_NETS = ("vdd", "vdd_pa")
GROUND_NETS = ("vss", "vss_pa")
PORTS = ("board_vdd", "board_vdd_pa", "board", "die_vdd", "die_vdd_pa", "die_vss", "die_vss_pa", "ld", "lc")

# Die nets that leave the subcircuit, by their port
DIE_PORTS = {"vdd": "die_vdd", "vdd_pa": "die_vdd_pa", "vss": "die_vss", "vss_pa": "die_vss_pa",
             "ld": "ld", "lc": "lc"}
SUBSTRATE = "die_vss"

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
COIL_NAME = re.compile(r"^L[a-z0-9_]+$")


class BondwireError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    edge: str
    position: int
    bondwire: str
    die_net: str


@dataclass(frozen=True)
class Loop:
    coil: str
    number: int
    start: str
    end: str
    length_mm: float


@dataclass(frozen=True)
class Wire:
    """One inductor and its series resistor; group is the coil or the pin it belongs to."""
    name: str
    group: str
    pads: tuple
    first: str
    last: str
    nh: float
    ohm: float
    spice_nh: str


def read_table(text, heading, columns):
    """Rows of the Markdown table under a heading, as dictionaries keyed by column."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == heading]
    if not starts:
        raise BondwireError(f"no heading '{heading}' in the README")
    if len(starts) > 1:
        raise BondwireError(f"heading '{heading}' appears {len(starts)} times in the README")

    # Find the table before the next heading
    index = starts[0] + 1
    while index < len(lines) and not lines[index].startswith("|"):
        if lines[index].startswith("#"):
            break
        index += 1
    if index >= len(lines) or not lines[index].startswith("|"):
        raise BondwireError(f"no table under '{heading}'")

    table = []
    while index < len(lines) and lines[index].startswith("|"):
        table.append((index + 1, lines[index]))
        index += 1

    # Split and check the header and separator
    def cells(number, line):
        if not line.rstrip().endswith("|"):
            raise BondwireError(f"README line {number}: table row does not end with '|'")
        return [cell.strip() for cell in line.strip()[1:-1].split("|")]

    header = cells(*table[0])
    if tuple(header) != columns:
        raise BondwireError(f"README line {table[0][0]}: columns under '{heading}' are {header}, "
                            f"expected {list(columns)}")
    if len(table) < 2 or not all(re.fullmatch(r":?-{3,}:?", cell) for cell in cells(*table[1])) \
            or len(cells(*table[1])) != len(columns):
        raise BondwireError(f"README line {table[0][0] + 1}: no separator row under '{heading}'")

    rows = []
    for number, line in table[2:]:
        row = cells(number, line)
        if len(row) != len(columns):
            raise BondwireError(f"README line {number}: {len(row)} cells, expected {len(columns)}")
        if any(cell == "" for cell in row):
            raise BondwireError(f"README line {number}: empty cell")
        rows.append((number, dict(zip(columns, row))))
    if not rows:
        raise BondwireError(f"table under '{heading}' has no rows")
    return rows


def number_of(text, kind, line):
    try:
        return kind(text)
    except ValueError:
        raise BondwireError(f"README line {line}: '{text}' is not a number") from None


def read_pins(rows):
    pins = {}
    places = {}
    for line, row in rows:
        name = row["Pin"]
        edge = row["Edge"].lower()
        position = number_of(row["Position"], int, line)
        if not NAME.match(name):
            raise BondwireError(f"README line {line}: pin name '{name}' is not a net name")
        if edge not in EDGES:
            raise BondwireError(f"README line {line}: unknown edge '{row['Edge']}' of pin {name}, "
                                f"expected one of {', '.join(EDGES)}")
        if position < 1:
            raise BondwireError(f"README line {line}: position {position} of pin {name} is below 1")
        if name in pins:
            raise BondwireError(f"README line {line}: pad {name} is used twice")
        if (edge, position) in places:
            raise BondwireError(f"README line {line}: pads {places[edge, position]} and {name} "
                                f"both sit at {edge} {position}")
        if not NAME.match(row["Die net"]):
            raise BondwireError(f"README line {line}: die net '{row['Die net']}' is not a net name")
        pins[name] = Pin(name, edge, position, row["Bondwire"], row["Die net"])
        places[edge, position] = name

    # Check each edge counts 1, 2, 3 and so on
    for edge in EDGES:
        taken = sorted(position for (side, position) in places if side == edge)
        if taken != list(range(1, len(taken) + 1)):
            raise BondwireError(f"positions on the {edge} edge are {taken}, expected 1 to {len(taken)}")
    return pins


def read_coils(rows, pins):
    coils = {}
    for line, row in rows:
        coil = row["Coil"]
        if not COIL_NAME.match(coil):
            raise BondwireError(f"README line {line}: coil name '{coil}' does not start with L")
        number = number_of(row["Loop"], int, line)
        length = number_of(row["Length (mm)"], float, line)
        start, end = row["From pad"], row["To pad"]
        if not 0 < length <= MAX_LOOP_MM:
            raise BondwireError(f"README line {line}: loop {number} of {coil} is {length:g} mm, "
                                f"expected more than 0 and at most {MAX_LOOP_MM:g} mm")
        for pad in (start, end):
            if pad not in pins:
                raise BondwireError(f"README line {line}: pad {pad} of {coil} is not in the pin table")
            if pins[pad].bondwire != coil:
                raise BondwireError(f"README line {line}: pad {pad} is listed for '{pins[pad].bondwire}' "
                                    f"in the pin table, not for {coil}")
        loops = coils.setdefault(coil, [])
        if number != len(loops) + 1:
            raise BondwireError(f"README line {line}: loop {number} of {coil} follows loop {len(loops)}")
        if loops and loops[-1].end != start:
            raise BondwireError(f"README line {line}: loop {number} of {coil} starts at {start}, "
                                f"not at {loops[-1].end} where loop {len(loops)} ends")
        loops.append(Loop(coil, number, start, end, length))
        if len(loops) > MAX_LOOPS:
            raise BondwireError(f"README line {line}: {coil} has more than {MAX_LOOPS} loops")

    # Check every pad is used once
    used = {}
    for coil, loops in coils.items():
        for pad in [loops[0].start] + [loop.end for loop in loops]:
            if pad in used:
                raise BondwireError(f"pad {pad} is used twice, by {used[pad]} and {coil}")
            used[pad] = coil
    for pin in pins.values():
        if COIL_NAME.match(pin.bondwire) and pin.name not in used:
            raise BondwireError(f"pin {pin.name} is listed for {pin.bondwire}, which has no loop on it")
    return coils


def build_wires(pins, coils, ground_nh=GROUND_NH):
    """Every wire of the package, the supply and ground wires first, in table order."""
    wires = []
    board = {}
    for pin in pins.values():
        if pin.bondwire in ("supply", "ground"):
            nets = SUPPLY_NETS if pin.bondwire == "supply" else GROUND_NETS
            if pin.die_net not in nets:
                raise BondwireError(f"{pin.bondwire} pin {pin.name} is on die net {pin.die_net}, "
                                    f"expected one of {', '.join(nets)}")
            if pin.die_net in board:
                raise BondwireError(f"die net {pin.die_net} has two wires to the board, "
                                    f"on {board[pin.die_net]} and {pin.name}")
            board[pin.die_net] = pin.name
            if pin.bondwire == "supply":
                wires.append(Wire(pin.name, pin.name, (pin,), f"board_{pin.die_net}", DIE_PORTS[pin.die_net],
                                  SUPPLY_NH, SUPPLY_OHM, f"{SUPPLY_NH:g}n"))
            else:
                wires.append(Wire(pin.name, pin.name, (pin,), "board", DIE_PORTS[pin.die_net],
                                  ground_nh, GROUND_OHM, "{ground_nh * 1n}"))
        elif pin.bondwire != "none" and pin.bondwire not in coils:
            raise BondwireError(f"pin {pin.name} has bondwire '{pin.bondwire}', "
                                f"expected supply, ground, none or a coil of the coil table")
    for net in SUPPLY_NETS + GROUND_NETS:
        if net not in board:
            raise BondwireError(f"no wire to the board on die net {net}")

    for coil, loops in coils.items():
        for loop in loops:
            wires.append(Wire(f"{coil.lower()}_{loop.number}", coil, (pins[loop.start], pins[loop.end]),
                              pad_node(pins, coils, loop.start), pad_node(pins, coils, loop.end),
                              NH_PER_MM * loop.length_mm, OHM_PER_MM * loop.length_mm,
                              f"{NH_PER_MM * loop.length_mm:.6g}n"))

    # Check every port is reached
    nodes = {node for wire in wires for node in (wire.first, wire.last)}
    missing = [port for port in PORTS if port not in nodes]
    if missing:
        raise BondwireError(f"no wire reaches port {', '.join(missing)}")
    return wires


def pad_node(pins, coils, pad):
    """Node of a coil pad: the port of its die net at either end of the coil, the pad itself inside."""
    pin = pins[pad]
    loops = coils[pin.bondwire]
    if pad in (loops[0].start, loops[-1].end):
        if pin.die_net not in DIE_PORTS:
            raise BondwireError(f"end pad {pad} of {pin.bondwire} is on die net {pin.die_net}, "
                                f"expected one of {', '.join(DIE_PORTS)}")
        return DIE_PORTS[pin.die_net]
    if pin.die_net != pad:
        raise BondwireError(f"inner pad {pad} of {pin.bondwire} is joined to {pin.die_net} on the die")
    return pad


def distance(first, second):
    """Least difference in position between the pads of two wires on one edge, None if they share no edge."""
    gaps = [abs(a.position - b.position) for a in first.pads for b in second.pads if a.edge == b.edge]
    return min(gaps) if gaps else None


def coupling(first, second):
    if first.group == second.group:
        return K_COIL
    gap = distance(first, second)
    if gap is None:
        return 0.0
    if gap < 1:
        raise BondwireError(f"wires {first.name} and {second.name} of different nets share a pad")
    if gap == 1:
        return K_ADJACENT
    if gap == 2:
        return K_ONE_APART
    return K_FAR


def coupling_matrix(wires):
    size = len(wires)
    matrix = np.eye(size)
    for i in range(size):
        for j in range(size):
            if i != j:
                matrix[i, j] = coupling(wires[i], wires[j])
    return matrix


def inductance_matrix(wires):
    """Self and mutual inductances in nH."""
    root = np.sqrt([wire.nh for wire in wires])
    return coupling_matrix(wires) * np.outer(root, root)


def check_positive_definite(matrix, names):
    matrix = np.asarray(matrix, dtype=float)
    if not np.allclose(matrix, matrix.T):
        raise BondwireError("inductance matrix is not symmetric")
    try:
        np.linalg.cholesky(matrix)
    except np.linalg.LinAlgError:
        values, vectors = np.linalg.eigh(matrix)
        worst = vectors[:, 0]
        lead = [names[i] for i in np.argsort(-np.abs(worst))[:3]]
        raise BondwireError(f"inductance matrix is not positive definite: least eigenvalue "
                            f"{values[0]:.4g}, mostly on {', '.join(lead)}") from None


def largest_row_sum(matrix):
    """Largest sum of the magnitudes off the diagonal in any row of a normalised coupling matrix."""
    off = np.abs(np.asarray(matrix, dtype=float))
    np.fill_diagonal(off, 0.0)
    return float(off.sum(axis=1).max())


def coil_inductance(wires, matrix, coil):
    """Series inductance of a coil's loops in nH."""
    chosen = [i for i, wire in enumerate(wires) if wire.group == coil]
    if not chosen:
        raise BondwireError(f"no coil {coil}")
    return float(matrix[np.ix_(chosen, chosen)].sum())


def coil_resistance(wires, coil):
    return sum(wire.ohm for wire in wires if wire.group == coil)


def inner_pads(coils):
    """Inner pads of every coil, in loop order; each is a port, so that the core can land it."""
    return [loop.end for loops in coils.values() for loop in loops[:-1]]


def netlist(pins, coils, wires):
    ports = [*PORTS, *inner_pads(coils)]
    lines = ["* pa405 package, generated by scripts/bondwires.py from the pa405 pin and coil tables of",
             "* README.md. Edit the tables and run make bondwires rather than editing this file.",
             "",
             f".param ground_nh = {GROUND_NH:g}",
             "",
             f".subckt pa405_package {' '.join(ports)}"]

    # Write the wires
    lines.append("* supply and ground wires")
    for wire in wires:
        if wire.group in coils:
            continue
        lines += [f"l_{wire.name} {wire.first} {wire.name}_wire {wire.spice_nh}",
                  f"r_{wire.name} {wire.name}_wire {wire.last} {wire.ohm:.6g}"]
    for coil, loops in coils.items():
        total = sum(loop.length_mm for loop in loops)
        lines.append(f"* {coil}, {len(loops)} loop{'s' if len(loops) > 1 else ''}, {total:g} mm")
        for wire in wires:
            if wire.group == coil:
                lines += [f"l_{wire.name} {wire.first} {wire.name}_wire {wire.spice_nh}",
                          f"r_{wire.name} {wire.name}_wire {wire.last} {wire.ohm:.6g}"]

    # Write the pad capacitors
    lines.append("* die pads to the substrate")
    for pin in pins.values():
        if pin.bondwire == "none":
            continue
        node = pad_node(pins, coils, pin.name) if pin.bondwire in coils else DIE_PORTS[pin.die_net]
        if node != SUBSTRATE:
            lines.append(f"c_pad_{pin.name} {node} {SUBSTRATE} {PAD_FF:g}f")

    # Write the coupling
    lines.append("* coupling")
    for i, first in enumerate(wires):
        for second in wires[i + 1:]:
            k = coupling(first, second)
            if k:
                lines.append(f"k_{first.name}_{second.name} l_{first.name} l_{second.name} {k:g}")
    lines += [".ends pa405_package", ""]
    return "\n".join(lines)


def generate(text):
    """Netlist and wires from the README's text."""
    pins = read_pins(read_table(text, PIN_HEADING, PIN_COLUMNS))
    coils = read_coils(read_table(text, COIL_HEADING, COIL_COLUMNS), pins)
    wires = build_wires(pins, coils)
    check_positive_definite(inductance_matrix(wires), [wire.name for wire in wires])
    return netlist(pins, coils, wires), coils, wires


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pa405 package netlist from the README's tables.")
    parser.add_argument("readme", nargs="?", type=Path, default=ROOT / "README.md")
    parser.add_argument("output", nargs="?", type=Path, default=ROOT / "spice" / "pa405_coil.spice")
    args = parser.parse_args(argv)

    try:
        text, coils, wires = generate(args.readme.read_text())
    except (BondwireError, OSError) as error:
        print(f"bondwires: {error}", file=sys.stderr)
        return 1

    inductance = inductance_matrix(wires)
    print(f"bondwires: {len(wires)} wires from {args.readme}, inductance matrix positive definite")
    for coil in coils:
        print(f"bondwires: {coil} {coil_inductance(wires, inductance, coil):.4g} nH, "
              f"{coil_resistance(wires, coil):.4g} ohm")
    print(f"bondwires: largest off-diagonal row sum of k {largest_row_sum(coupling_matrix(wires)):.3g}")
    args.output.write_text(text)
    print(f"bondwires: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
