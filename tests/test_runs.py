"""Macro and netlist of hand-made run folders"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import runs  # noqa: E402
from post_log import RunError  # noqa: E402

INVERTER = "* sg13g2_inv_1, extracted by Magic\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
LEAVES_405 = ("pa_bias", "pa_decap", "pa405_imatch", "pa405_driver", "pa405_stage", "pa405_omatch")


def schematic(*names):
    return "".join(f"* {name}\n.subckt {name} a b\n.ends\n" for name in names)


def extracted(name, by="the project"):
    return f"* {name}, extracted by {by}\n* {name}\n.subckt {name} a b\n.ends\n"


def run(tmp_path, text, name="run"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text("* The cells of bench pa\n" + INVERTER + text)
    return folder


# One run

def test_extracted_core_of_each_macro(tmp_path):
    print("cells: an extracted core under its own name and the bare title is an extraction")
    for macro, by in (("pa", "the project"), ("pa405", "Magic")):
        netlist = runs.run_netlist(run(tmp_path, extracted(f"{macro}_core", by), macro))
        assert (netlist.macro.name, netlist.kind, netlist.cells) == (macro, "extracted layout", (f"{macro}_core",))
        assert netlist.words() == f"extracted layout of {macro}_core"


def test_schematic_leaves_of_the_variant(tmp_path):
    print("cells: the leaves of pa405 with the shared bias and decoupling cells are its schematic")
    netlist = runs.run_netlist(run(tmp_path, schematic(*LEAVES_405)))
    assert (netlist.macro.name, netlist.kind) == ("pa405", "schematic")
    assert netlist.words() == ("schematic of pa405_imatch, pa405_driver, pa405_stage, pa405_omatch, "
                               "pa_bias and pa_decap")


def test_one_leaf_extracted_among_schematics_fails(tmp_path):
    text = schematic(*[name for name in LEAVES_405 if name != "pa405_stage"]) + extracted("pa405_stage")
    with pytest.raises(RunError, match="mixes extracted layout and schematic"):
        runs.run_netlist(run(tmp_path, text))


def test_cells_of_both_macros_or_of_none_fail(tmp_path):
    print("cells: pa_core beside pa405 leaves, a stranger cell, or no core at all fail")
    with pytest.raises(RunError, match="cells of pa and pa405"):
        runs.run_netlist(run(tmp_path, schematic(*LEAVES_405) + extracted("pa_core"), "both"))
    with pytest.raises(RunError, match="holds pa_extra beside"):
        runs.run_netlist(run(tmp_path, schematic(*LEAVES_405, "pa_extra"), "stranger"))
    with pytest.raises(RunError, match="no macro"):
        runs.run_netlist(run(tmp_path, schematic("pa_bias"), "none"))
    with pytest.raises(RunError, match="no cells.spice"):
        runs.run_netlist(tmp_path / "absent")


def test_title_without_its_subcircuit_is_no_cell(tmp_path):
    print("cells: a comment that names a cell the file does not define is left alone")
    text = "* pa_core, extracted by the project\n" + schematic(*LEAVES_405)
    assert runs.run_netlist(run(tmp_path, text)).macro.name == "pa405"


def test_one_netlist_over_runs_in_both_orders(tmp_path):
    first = run(tmp_path, extracted("pa_core"), "first")
    second = run(tmp_path, schematic(*LEAVES_405), "second")
    assert runs.one_netlist([first, first]).macro.name == "pa"
    for order in ([first, second], [second, first]):
        with pytest.raises(RunError, match="runs mix netlists: pa extracted layout, pa405 schematic"):
            runs.one_netlist(order)
    with pytest.raises(RunError, match="no runs"):
        runs.one_netlist([])


# Netlists folder of a command bench

def test_configured_netlist_of_each_kind(tmp_path):
    print("netlists: pa_core extracted, and the pa405 leaves as schematics")
    folder = tmp_path / "extracted" / "netlists"
    folder.mkdir(parents=True)
    (folder / "pa_core.spice").write_text("* pa_core, extracted by the project\n.subckt pa_core a\n")
    (folder / "sg13g2_inv_1.spice").write_text(INVERTER)
    assert runs.configured_netlist(tmp_path / "extracted").kind == "extracted layout"
    folder = tmp_path / "leaves" / "netlists"
    folder.mkdir(parents=True)
    for name in LEAVES_405:
        (folder / f"{name}.schematic.spice").write_text(f".subckt {name} a\n")
    netlist = runs.configured_netlist(tmp_path / "leaves")
    assert (netlist.macro.name, netlist.kind) == ("pa405", "schematic")
    with pytest.raises(RunError, match="no such folder"):
        runs.configured_netlist(tmp_path)


# Deck title and words

def test_conditions_from_the_deck_title(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text("* run at ff, 1.32 V, 0 C\n")
    assert runs.conditions(folder) == ("ff", 1.32, 0.0)
    (folder / "run.sp").write_text("* rugged\n")
    with pytest.raises(RunError, match="first line"):
        runs.conditions(folder)


def test_frequency_and_list_words():
    assert runs.frequency_text(2.45e9) == "2.45 GHz"
    assert runs.frequency_text(403.5e6) == "403.5 MHz"
    assert runs.frequency_text(10e6) == "10 MHz"
    assert runs.listed(["a"]) == "a"
    assert runs.listed(["a", "b", "c"]) == "a, b and c"
