"""Decks against the names of the variant include"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
INCLUDE = BENCHES / "variant_pa.spice"
INCLUDES = [BENCHES / "variant_pa.spice", BENCHES / "variant_pa405.spice"]
MACROS = BENCHES / "macros.spice"
DECKS = ["pa", "backoff", "mc", "stab", "startup", "pdown", "pdedge", "band", "rugged", "core_iq", "replica"]
DUT_PORTS = ["vdd", "vdd_pa", "board", "pin_vss", "pin_vss_pa", "rfin", "rfout", "pd",
             "bias_code0", "bias_code1", "bias_code2"]


def joined(text):
    """Deck text with continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    return "\n".join(line for line in text.splitlines() if not line.startswith("*"))


def include_names(text):
    """Variables that the include sets and vectors that it hands to the control blocks."""
    text = joined(text)
    variables = set(re.findall(r"^set (\w+) = ", text, re.M))
    vectors = set(re.findall(r"^\.csparam (\w+) = ", text, re.M))
    return variables, vectors


def missing_names(deck, variables, vectors):
    """Names that a deck reads from the include and the include lacks."""
    text = joined(deck)
    lets = set(re.findall(r"^\s*let (\w+) = ", text, re.M)) | set(re.findall(r"^\.csparam (\w+)", text, re.M))
    wanted_variables = set(re.findall(r"\$(?!&)(\w+)", text)) - {"process_names", "name"}
    wanted_vectors = set(re.findall(r"\$&(\w+)", text)) | set(re.findall(r"\b(\w+_value)\b", text))
    return sorted((wanted_variables - variables) | (wanted_vectors - vectors - lets))


@pytest.mark.parametrize("include", INCLUDES, ids=lambda path: path.stem)
@pytest.mark.parametrize("bench", DECKS)
def test_deck_reads_only_names_of_the_include(bench, include):
    variables, vectors = include_names(include.read_text() + MACROS.read_text())
    missing = missing_names((BENCHES / f"{bench}.spice").read_text(), variables, vectors)
    print(f"{bench}: names missing from the include: {missing}")
    assert missing == []


def test_a_name_missing_from_the_include_is_found():
    print("an include without m2_gate and edge_step leaves pdedge short of both")
    text = (INCLUDE.read_text() + MACROS.read_text()).replace('set m2_gate = ', 'set m2_gate_moved = ').replace(
        ".csparam edge_step = ", ".csparam edge_step_moved = ")
    variables, vectors = include_names(text)
    missing = missing_names((BENCHES / "pdedge.spice").read_text(), variables, vectors)
    assert missing == ["edge_step", "m2_gate"]


@pytest.mark.parametrize("bench", DECKS)
def test_deck_instantiates_dut_with_its_ports(bench):
    text = joined((BENCHES / f"{bench}.spice").read_text())
    lines = re.findall(r"^xdut (.*) dut$", text, re.M)
    print(f"{bench}: xdut {lines}")
    assert len(lines) == 1
    assert len(lines[0].split()) == len(DUT_PORTS)
    assert ".include macros.spice" in text


@pytest.mark.parametrize("path", INCLUDES + [BENCHES / "macros.spice"], ids=lambda path: path.stem)
def test_dut_ports(path):
    text = joined(path.read_text())
    ports = re.findall(r"^\.subckt dut (.*)$", text, re.M)
    print(f"{path.name}: dut ports {ports}")
    assert [port.split() for port in ports] == [DUT_PORTS]


def test_the_variant_include_comes_before_the_decks_dut():
    print("signoff puts the include ahead of the deck, and ngspice keeps the first dut")
    for include in INCLUDES:
        assert ".include" not in include.read_text()
        assert "pa405_top" in include.read_text() or "pa_top" in include.read_text()


def test_macro_numbers_stay_in_the_include():
    print("no deck names 2.45 GHz or a step limit of its own for the drive")
    for bench in DECKS:
        text = joined((BENCHES / f"{bench}.spice").read_text())
        assert "2.45e9" not in text and "58.9796" not in text, bench
    assert re.search(r"^\.param f0 = 2\.45e9$", INCLUDE.read_text(), re.M)


@pytest.mark.parametrize("path", INCLUDES + [MACROS], ids=lambda path: path.stem)
def test_every_top_sits_in_a_package(path):
    text = joined(path.read_text())
    body = re.search(r"^\.subckt dut .*?^\.ends", text, re.M | re.S).group(0)
    tops = re.findall(r"^x\w+ .* (pa\w*_top)$", body, re.M)
    packages = re.findall(r"^x\w+ .* (package|pa405_package)$", body, re.M)
    print(f"{path.name}: tops {tops}, packages {packages}")
    assert tops and len(packages) == len(tops)
