"""Pin order of the drawn pa405 core"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bondwires  # noqa: E402

README = ROOT / "README.md"
GDS = ROOT / "build" / "layout" / "pa405_core.gds"

# A label within this distance of the core's edge is a pin
EDGE_UM = 3.0


def edge_labels(path, margin=EDGE_UM):
    """Labels of the top cell on each edge, in the order that the pin table counts.

    West and east count from the top, north from the left and south from the
    right. Labels further than margin from every edge are inner nets and are
    left out.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: build it with `make layout`")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = top.dbbox()
    found = {edge: [] for edge in bondwires.EDGES}
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each():
            if not shape.is_text():
                continue
            x = shape.text.x * layout.dbu
            y = shape.text.y * layout.dbu
            distances = {"west": x - box.left, "east": box.right - x,
                         "south": y - box.bottom, "north": box.top - y}
            edge = min(distances, key=distances.get)
            if distances[edge] <= margin:
                found[edge].append((shape.text.string, x, y))
    keys = {"west": lambda item: -item[2], "east": lambda item: -item[2],
            "north": lambda item: item[1], "south": lambda item: -item[1]}
    return {edge: [name for name, _, _ in sorted(items, key=keys[edge])] for edge, items in found.items()}


def table_order(text):
    """Die nets of the README's pin table on each edge, by position."""
    pins = bondwires.read_pins(bondwires.read_table(text, bondwires.PIN_HEADING, bondwires.PIN_COLUMNS))
    order = {edge: [] for edge in bondwires.EDGES}
    for pin in sorted(pins.values(), key=lambda pin: pin.position):
        order[pin.edge].append(pin.die_net)
    return order


def write_case(path, labels, size=(100.0, 50.0)):
    """A GDS with an outline of the given size and text labels at (name, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    outline = layout.layer(126, 0)
    top.shapes(outline).insert(db.DBox(0, 0, *size))
    text = layout.layer(126, 25)
    for name, x, y in labels:
        top.shapes(text).insert(db.DText(name, x, y))
    layout.write(str(path))
    return path


def test_drawn_pins_follow_the_readme_table():
    print(f"reading {GDS.relative_to(ROOT)}")
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing: run `make layout` first")
    drawn = edge_labels(GDS)
    expected = table_order(README.read_text())
    for edge in bondwires.EDGES:
        print(f"{edge}: drawn {drawn[edge]}, table {expected[edge]}")
        assert drawn[edge] == expected[edge], f"{edge} edge of pa405_core: drawn {drawn[edge]}, README {expected[edge]}"


def test_labels_sorted_by_each_edge_rule(tmp_path):
    case = write_case(tmp_path / "case.gds", [
        ("low", 1, 10), ("high", 1, 40),
        ("left", 20, 49), ("right", 80, 49),
        ("top", 99, 30), ("bottom", 99, 5),
        ("east_end", 90, 1), ("west_end", 10, 1),
        ("inner", 50, 25),
    ])
    assert edge_labels(case) == {
        "west": ["high", "low"],
        "north": ["left", "right"],
        "east": ["top", "bottom"],
        "south": ["east_end", "west_end"],
    }


def test_swapped_pins_are_caught(tmp_path):
    expected = table_order(README.read_text())
    west = expected["west"]
    labels = [(name, 0.5, 45 - 5 * index) for index, name in enumerate(west)]
    labels[1], labels[2] = (labels[1][0], 0.5, labels[2][2]), (labels[2][0], 0.5, labels[1][2])
    drawn = edge_labels(write_case(tmp_path / "case.gds", labels))
    assert drawn["west"] != west
    assert sorted(drawn["west"]) == sorted(west)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        edge_labels(tmp_path / "none.gds")


def test_garbled_table_fails():
    text = README.read_text().replace("| vss | west | 3 |", "| vss | west | three |")
    with pytest.raises(bondwires.BondwireError):
        table_order(text)
