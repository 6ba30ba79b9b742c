"""Macro and netlist of signoff runs"""

import re
from dataclasses import dataclass
from pathlib import Path

from post_log import RunError

EXTRACTED = "extracted layout"
SCHEMATIC = "schematic"


@dataclass(frozen=True)
class Macro:
    name: str
    cells: tuple
    band: tuple
    band_name: str


MACROS = {macro.name: macro for macro in (
    Macro("pa", ("pa_core", "pa_imatch", "pa_driver", "pa_stage", "pa_omatch"),
          (2.400e9, 2.4835e9), "2.4 GHz ISM band"),
    Macro("pa405", ("pa405_core", "pa405_imatch", "pa405_driver", "pa405_stage", "pa405_omatch"),
          (402e6, 405e6), "MICS band"),
)}

# Leaves that both macros place, and the kit's cells that drive the pins
SHARED_CELLS = ("pa_bias", "pa_decap")
KIT_PREFIX = "sg13g2_"

RUN_LINE = re.compile(r"^\* run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C")

# signoff heads each cell of a run with its name, and an extracted one with
# ", extracted by" after it
HEADER = re.compile(r"^\* (\S+?)(, extracted by .+)?$")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)


@dataclass(frozen=True)
class Netlist:
    macro: Macro
    kind: str
    cells: tuple

    def words(self):
        """The netlist in words, such as 'extracted layout of pa_core'."""
        return f"{self.kind} of {listed(self.cells)}"


def listed(items):
    """Items joined as a sentence lists them."""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def cell_kinds(text):
    """Kind of every cell that a run's cells.spice defines, from the comment that heads it."""
    defined = {name.lower() for name in SUBCIRCUIT.findall(text)}
    kinds = {}
    for line in text.splitlines():
        match = HEADER.match(line.strip())
        if not match or match[1].lower() not in defined:
            continue
        name = match[1].lower()
        if match[2]:
            kinds[name] = EXTRACTED
        else:
            kinds.setdefault(name, SCHEMATIC)
    return kinds


def classify(kinds, source):
    """The macro and netlist kind of a set of cells; every cell must belong to one macro and be of one kind."""
    own = {name: kind for name, kind in kinds.items() if not name.startswith(KIT_PREFIX)}
    found = [macro for macro in MACROS.values() if set(macro.cells) & own.keys()]
    if len(found) != 1:
        which = " and ".join(macro.name for macro in found) or "no macro"
        raise RunError(f"{source}: holds cells of {which}, not of one of {', '.join(MACROS)}")
    macro = found[0]
    foreign = sorted(own.keys() - set(macro.cells) - set(SHARED_CELLS))
    if foreign:
        raise RunError(f"{source}: holds {', '.join(foreign)} beside the cells of {macro.name}")
    found_kinds = set(own.values())
    if len(found_kinds) != 1:
        raise RunError(f"{source}: mixes {' and '.join(sorted(found_kinds))} cells")
    order = list(macro.cells) + list(SHARED_CELLS)
    return Netlist(macro, found_kinds.pop(), tuple(sorted(own, key=order.index)))


def run_netlist(folder):
    """The macro and netlist that one run simulated, from its cells.spice."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise RunError(f"{folder}: no cells.spice")
    return classify(cell_kinds(cells.read_text()), cells)


def configured_netlist(out):
    """The macro and netlist that signoff gave a command bench, from the netlists folder of its runs."""
    folder = Path(out) / "netlists"
    if not folder.is_dir():
        raise RunError(f"{folder}: no such folder")
    kinds = {}
    for path in sorted(folder.glob("*.spice")):
        name = path.name[:-len(".spice")]
        if name.endswith(".schematic"):
            kinds.setdefault(name[:-len(".schematic")], SCHEMATIC)
        elif path.read_text().startswith(f"* {name}, extracted by"):
            kinds[name] = EXTRACTED
    return classify(kinds, folder)


def one_netlist(folders):
    """The netlist that every one of a set of runs simulated."""
    found = {folder: run_netlist(folder) for folder in folders}
    if not found:
        raise RunError("no runs")
    netlists = set(found.values())
    if len(netlists) != 1:
        words = sorted(f"{netlist.macro.name} {netlist.kind}" for netlist in netlists)
        raise RunError(f"runs mix netlists: {', '.join(words)}")
    return netlists.pop()


def conditions(folder):
    """Process, supply and temperature from the title line of a run's deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise RunError(f"{folder}: no run.sp")
    with deck.open() as handle:
        match = RUN_LINE.match(handle.readline())
    if not match:
        raise RunError(f"{deck}: first line does not name the process, supply and temperature")
    return match.group(1), float(match.group(2)), float(match.group(3))


def frequency_text(hz):
    """A frequency as a datasheet writes it, in MHz below 1 GHz."""
    if hz >= 1e9:
        return f"{hz / 1e9:g} GHz"
    return f"{hz / 1e6:g} MHz"
