"""Decks of the model bench's drive sweep"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

TEMPLATE = (ROOT / "benches" / "pa.spice").read_text()


def netlist(tmp_path, cells=("pa_core", "sg13g2_inv_1")):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
    return path


def test_source_amplitude_of_rated_drive():
    print("-7 dBm available from 50 ohm is 0.2825 V open-circuit peak")
    assert model.source_amplitude(-7.0) == pytest.approx(0.2825, abs=2e-4)
    assert model.source_amplitude(-1.0) / model.source_amplitude(-7.0) == pytest.approx(10 ** 0.3, rel=1e-9)


def test_deck_scales_the_source_and_keeps_the_rest(tmp_path):
    deck = model.drive_deck(TEMPLATE, -4.0, "/h/header.spice", netlist(tmp_path))
    sources = re.findall(r"^vsrc src 0 dc 0 sin\(0 (\S+) 2\.45e9 10n\)$", deck, re.M)
    print(f"sources in the deck: {sources}")
    assert [float(v) for v in sources] == [pytest.approx(0.3990, abs=3e-4)]
    assert re.search(r"^tran 1p \S+ 0 6p$", deck, re.M)
    assert deck.splitlines()[0] == TEMPLATE.splitlines()[0]
    assert deck.splitlines()[1] == ".include /h/header.spice"
    assert f".include {ROOT / 'spice' / 'pa_top.spice'}" in deck
    assert not re.search(r"^\.include .*pa_core\.spice", deck, re.M)


def test_deck_keeps_a_level_that_the_netlist_lacks(tmp_path):
    deck = model.drive_deck(TEMPLATE, -7.0, "/h/header.spice", netlist(tmp_path, ("sg13g2_inv_1",)))
    assert f".include {ROOT / 'spice' / 'pa_core.spice'}" in deck


@pytest.mark.parametrize("damage", ["no source", "two sources", "no transient"])
def test_deck_refuses_a_template_it_cannot_scale(tmp_path, damage):
    template = {
        "no source": TEMPLATE.replace("vsrc src 0 dc 0 sin(", "vsrc src 0 dc 0 pulse("),
        "two sources": TEMPLATE + "vsrc src 0 dc 0 sin(0 0.1 2.45e9 10n)\n",
        "no transient": re.sub(r"(?m)^tran .*$", "op", TEMPLATE),
    }[damage]
    print(f"broken template: {damage}")
    with pytest.raises(ValueError):
        model.drive_deck(template, -7.0, "/h/header.spice", netlist(tmp_path))
