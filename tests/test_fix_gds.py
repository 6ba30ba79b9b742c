"""EXTBlock added to resistor cells of a small GDS with known shapes"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import fix_gds  # noqa: E402

DBU = 0.001


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def resistor(layout, name, width, length):
    """A poly resistor cell: PolyRes body with GatPoly heads at both ends."""
    cell = layout.create_cell(name)
    gatpoly = layout.layer(*fix_gds.GATPOLY)
    polyres = layout.layer(*fix_gds.POLYRES)
    cell.shapes(polyres).insert(box(0, 0, width, length))
    cell.shapes(gatpoly).insert(box(0, -0.43, width, 0))
    cell.shapes(gatpoly).insert(box(0, length, width, length + 0.43))
    return cell


def write(tmp_path, resistors, with_mos=True):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    for index, (width, length) in enumerate(resistors):
        cell = resistor(layout, f"rppd_{index}", width, length)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(index * 20000, 0))))
    if with_mos:
        mos = layout.create_cell("sg13_lv_nmos_0")
        mos.shapes(layout.layer(*fix_gds.GATPOLY)).insert(box(0, 0, 0.13, 2.5))
        top.insert(db.CellInstArray(mos.cell_index(), db.Trans(db.Vector(0, 50000))))
    path = tmp_path / "in.gds"
    layout.write(str(path))
    return path


def blocks(path):
    layout = db.Layout()
    layout.read(str(path))
    extblock = layout.layer(*fix_gds.EXTBLOCK)
    found = {}
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(extblock))
        if not region.is_empty():
            found[cell.name] = region.bbox().to_dtype(layout.dbu)
    return found


def test_block_covers_body_and_heads_grown(tmp_path):
    source = write(tmp_path, [(1.0, 11.3)])
    target = tmp_path / "out.gds"
    assert fix_gds.add_extblock(str(source), str(target)) == 1
    found = blocks(target)
    assert list(found) == ["rppd_0"]
    block = found["rppd_0"]
    assert block.left == pytest.approx(-0.18)
    assert block.right == pytest.approx(1.18)
    assert block.bottom == pytest.approx(-0.43 - 0.18)
    assert block.top == pytest.approx(11.3 + 0.43 + 0.18)


def test_each_resistor_gets_its_own_size(tmp_path):
    for sizes in ([(1.0, 11.3), (20.0, 0.5)], [(20.0, 0.5), (1.0, 11.3)]):
        source = write(tmp_path, sizes)
        target = tmp_path / "out.gds"
        assert fix_gds.add_extblock(str(source), str(target)) == 2
        found = blocks(target)
        for index, (width, length) in enumerate(sizes):
            block = found[f"rppd_{index}"]
            assert block.width() == pytest.approx(width + 0.36)
            assert block.height() == pytest.approx(length + 0.86 + 0.36)


def test_no_resistor_fails(tmp_path):
    source = write(tmp_path, [])
    with pytest.raises(ValueError, match="no rppd cell"):
        fix_gds.add_extblock(str(source), str(tmp_path / "out.gds"))


def test_resistor_without_body_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    cell = layout.create_cell("rppd_0")
    cell.shapes(layout.layer(*fix_gds.GATPOLY)).insert(box(0, 0, 1, 1))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    source = tmp_path / "in.gds"
    layout.write(str(source))
    with pytest.raises(ValueError, match="no PolyRes body"):
        fix_gds.add_extblock(str(source), str(tmp_path / "out.gds"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        fix_gds.add_extblock(str(tmp_path / "absent.gds"), str(tmp_path / "out.gds"))
