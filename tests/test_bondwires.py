"""pa405 bondwire package"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bondwires  # noqa: E402

README = ROOT / "README.md"
NETLIST = ROOT / "spice" / "pa405_coil.spice"
SCRIPT = ROOT / "scripts" / "bondwires.py"
DECK = ROOT / "tests" / "cases" / "bondwires" / "coils.spice"
TABLES = ROOT / "tests" / "cases" / "bondwires" / "tables.md"

F0 = 403.5e6
OMEGA = 2 * math.pi * F0


def pin(name, edge, position):
    return bondwires.Pin(name, edge, position, "supply", name)


def wire(name, *pads, group=None):
    return bondwires.Wire(name, group or name, tuple(pads), "a", "b", 1.0, 0.1, "1n")


def readme_text():
    return TABLES.read_text()


def pa405_wires(text=None):
    _, coils, wires = bondwires.generate(text or readme_text())
    return coils, wires


def replace_once(text, old, new):
    assert text.count(old) == 1, f"'{old}' is not in the README exactly once"
    return text.replace(old, new)


# Coupling by distance

@pytest.mark.parametrize("position, expected", [(2, 0.3), (3, 0.1), (4, 0.03), (7, 0.03)])
def test_coupling_by_pad_distance_in_both_orders(position, expected):
    first = wire("vdd", pin("vdd", "west", 1))
    second = wire("other", pin("other", "west", position))
    print(f"coupling: west 1 and west {position} give {expected}")
    assert bondwires.coupling(first, second) == expected
    assert bondwires.coupling(second, first) == expected


def test_coupling_takes_the_nearest_pad_of_a_loop():
    loop = wire("ld_1", pin("ld_top", "north", 2), pin("ld_1", "north", 6), group="Ld")
    near_end = wire("vdd", pin("vdd", "north", 5))
    near_start = wire("vss", pin("vss", "north", 4))
    print("coupling: a loop on north 2 and 6 against wires on north 5 and 4")
    assert bondwires.distance(loop, near_end) == bondwires.distance(near_end, loop) == 1
    assert bondwires.distance(loop, near_start) == bondwires.distance(near_start, loop) == 2
    assert bondwires.coupling(loop, near_end) == bondwires.coupling(near_end, loop) == 0.3
    assert bondwires.coupling(loop, near_start) == bondwires.coupling(near_start, loop) == 0.1


def test_no_coupling_across_edges():
    west = wire("vdd", pin("vdd", "west", 1))
    for edge in ("north", "east", "south"):
        other = wire("other", pin("other", edge, 1))
        print(f"coupling: west 1 and {edge} 1 give 0")
        assert bondwires.distance(west, other) is None
        assert bondwires.coupling(west, other) == bondwires.coupling(other, west) == 0.0


def test_loop_across_a_corner_counts_each_pad_on_its_own_edge():
    corner = wire("lx_1", pin("a", "west", 7), pin("b", "south", 7), group="Lx")
    west = wire("vdd", pin("vdd", "west", 4))
    south = wire("vss", pin("vss", "south", 6))
    print("coupling: a loop from west 7 to south 7 against west 4 and south 6")
    assert bondwires.coupling(corner, west) == bondwires.coupling(west, corner) == 0.03
    assert bondwires.coupling(corner, south) == bondwires.coupling(south, corner) == 0.3


def test_loops_of_one_coil_couple_at_0_3_whatever_their_distance():
    first = wire("ld_1", pin("a", "north", 1), pin("b", "north", 2), group="Ld")
    third = wire("ld_3", pin("c", "north", 9), pin("d", "north", 10), group="Ld")
    print("coupling: loops 1 and 3 of one coil, 7 positions apart")
    assert bondwires.coupling(first, third) == bondwires.coupling(third, first) == 0.3


def test_coupling_of_the_readme_tables():
    _, wires = pa405_wires()
    names = [w.name for w in wires]
    matrix = bondwires.coupling_matrix(wires)

    def k(a, b):
        return matrix[names.index(a), names.index(b)]

    print(f"coupling: wires {names}")
    assert names == ["vdd", "vss", "vdd_pa", "vss_pa", "ld_1", "ld_2", "ld_3", "lc_1"]
    assert np.allclose(matrix, matrix.T)
    assert k("vdd", "vss") == 0.1
    assert k("vdd_pa", "vss_pa") == 0.1
    assert k("ld_1", "ld_3") == 0.3
    assert k("ld_2", "ld_3") == 0.3
    for a, b in [("vdd", "vdd_pa"), ("vss", "vss_pa"), ("vdd", "ld_1"), ("lc_1", "vss_pa"), ("ld_3", "lc_1")]:
        assert k(a, b) == 0.0, f"{a} and {b} sit on different edges"
    assert bondwires.largest_row_sum(matrix) == pytest.approx(0.6)


# Inductance and resistance

def test_three_loops_of_2_5_mm_make_12_nh():
    _, wires = pa405_wires()
    inductance = bondwires.inductance_matrix(wires)
    print(f"coil: Ld {bondwires.coil_inductance(wires, inductance, 'Ld'):.6g} nH")
    assert bondwires.coil_inductance(wires, inductance, "Ld") == pytest.approx(7.5 + 2 * 3 * 0.3 * 2.5, rel=1e-12)
    assert bondwires.coil_inductance(wires, inductance, "Ld") == pytest.approx(12.0, rel=1e-12)
    assert bondwires.coil_inductance(wires, inductance, "Lc") == pytest.approx(4.5, rel=1e-12)


def test_unequal_loops_couple_by_the_root_of_their_product():
    text = readme_text()
    text = replace_once(text, "| Ld | 2 | ld_1 | ld_2 | 2.5 |", "| Ld | 2 | ld_1 | ld_2 | 3 |")
    text = replace_once(text, "| Ld | 3 | ld_2 | ld | 2.5 |", "| Ld | 3 | ld_2 | ld | 4 |")
    _, wires = pa405_wires(text)
    expected = 9.5 + 2 * 0.3 * (math.sqrt(2.5 * 3) + math.sqrt(2.5 * 4) + math.sqrt(3 * 4))
    found = bondwires.coil_inductance(wires, bondwires.inductance_matrix(wires), "Ld")
    print(f"coil: Ld of 2.5, 3 and 4 mm is {found:.6g} nH, expected {expected:.6g}")
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("length, ohm", [("4.5", "0.36"), ("3.7", "0.296"), ("1", "0.08")])
def test_resistance_per_mm(length, ohm):
    text = replace_once(readme_text(), "| Lc | 1 | lc_top | lc | 4.5 |", f"| Lc | 1 | lc_top | lc | {length} |")
    netlist, _, wires = bondwires.generate(text)
    print(f"coil: Lc of {length} mm has {ohm} ohm")
    assert f"l_lc_1 die_vdd_pa lc_1_wire {length}n\n" in netlist
    assert f"r_lc_1 lc_1_wire lc {ohm}\n" in netlist
    assert bondwires.coil_resistance(wires, "Lc") == pytest.approx(float(ohm), rel=1e-12)
    assert bondwires.coil_resistance(wires, "Ld") == pytest.approx(0.6, rel=1e-12)


def test_supply_and_ground_wires_keep_the_package_values():
    netlist = bondwires.generate(readme_text())[0]
    print("package: supply 1 nH and 0.1 ohm, ground ground_nh and 0.05 ohm")
    for line in ["l_vdd board_vdd vdd_wire 1n", "r_vdd vdd_wire die_vdd 0.1",
                 "l_vdd_pa board_vdd_pa vdd_pa_wire 1n", "r_vdd_pa vdd_pa_wire die_vdd_pa 0.1",
                 "l_vss board vss_wire {ground_nh * 1n}", "r_vss vss_wire die_vss 0.05",
                 "l_vss_pa board vss_pa_wire {ground_nh * 1n}", "r_vss_pa vss_pa_wire die_vss_pa 0.05",
                 ".param ground_nh = 0.5"]:
        assert line + "\n" in netlist, line


def test_every_wired_pad_but_vss_has_60_ff_to_die_vss():
    netlist = bondwires.generate(readme_text())[0]
    pads = re.findall(r"^c_pad_(\w+) (\w+) (\w+) (\S+)$", netlist, re.M)
    print(f"pads: {[pad[0] for pad in pads]}")
    assert {pad[0]: pad[1] for pad in pads} == {
        "vdd": "die_vdd", "ld_top": "die_vdd", "ld_1": "ld_1", "ld_2": "ld_2", "ld": "ld",
        "vdd_pa": "die_vdd_pa", "vss_pa": "die_vss_pa", "lc_top": "die_vdd_pa", "lc": "lc"}
    assert all(pad[2] == "die_vss" and pad[3] == "60f" for pad in pads)


# Positive definite check

def test_positive_definite_check_rejects_a_matrix_that_is_not():
    bad = np.array([[1.0, 0.8, 0.8], [0.8, 1.0, -0.8], [0.8, -0.8, 1.0]])
    print("check: a matrix with an eigenvalue of -0.6 fails, a coil of three loops at 0.3 passes")
    with pytest.raises(bondwires.BondwireError, match="not positive definite"):
        bondwires.check_positive_definite(bad, ["a", "b", "c"])
    with pytest.raises(bondwires.BondwireError, match="not positive definite"):
        bondwires.check_positive_definite(bad[::-1, ::-1], ["c", "b", "a"])
    bondwires.check_positive_definite(np.array([[1.0, 0.3, 0.3], [0.3, 1.0, 0.3], [0.3, 0.3, 1.0]]), list("abc"))


def test_positive_definite_check_rejects_an_unsymmetric_matrix():
    with pytest.raises(bondwires.BondwireError, match="not symmetric"):
        bondwires.check_positive_definite(np.array([[1.0, 0.3], [0.1, 1.0]]), ["a", "b"])


def test_generator_stops_on_a_coupling_over_1(monkeypatch):
    monkeypatch.setattr(bondwires, "K_COIL", 1.2)
    print("check: loops of one coil at k = 1.2 fail")
    with pytest.raises(bondwires.BondwireError, match="not positive definite"):
        bondwires.generate(readme_text())


@pytest.mark.parametrize("rows, expected", [([0.4, 0.7], 0.7), ([0.7, 0.4], 0.7)])
def test_largest_row_sum_in_both_orders(rows, expected):
    # Rows of 0.1 + 0.3 and 0.3 + 0.4 in magnitude, one of them negative
    first, second = rows
    matrix = np.eye(3)
    if first > second:
        matrix[0, 1:] = [-0.3, 0.4]
        matrix[2, 0:2] = [0.1, 0.3]
    else:
        matrix[0, 1:] = [0.1, 0.3]
        matrix[2, 0:2] = [-0.3, 0.4]
    print(f"row sums {rows} give {expected}")
    assert bondwires.largest_row_sum(matrix) == pytest.approx(expected)


# Malformed tables

BROKEN = [
    ("no pin table", "### pa405 pins", "### pa405 pads", "no heading '### pa405 pins'"),
    ("no coil table", "### pa405 coils", "### Coils", "no heading '### pa405 coils'"),
    ("renamed column", "| Coil | Loop | From pad | To pad | Length (mm) |",
     "| Coil | Loop | From pad | To pad | Length (um) |", "columns under"),
    ("missing cell", "| rfin | west | 2 | none | rfin |", "| rfin | west | 2 | none |", "4 cells, expected 5"),
    ("empty cell", "| pd | west | 4 | none | pd |", "| pd | west |  | none | pd |", "empty cell"),
    ("length not a number", "| Lc | 1 | lc_top | lc | 4.5 |", "| Lc | 1 | lc_top | lc | 4.5mm |", "not a number"),
    ("unknown edge", "| vdd | west | 1 | supply | vdd |", "| vdd | top | 1 | supply | vdd |", "unknown edge 'top'"),
    ("loop over 5 mm", "| Lc | 1 | lc_top | lc | 4.5 |", "| Lc | 1 | lc_top | lc | 5.1 |", "5.1 mm"),
    ("loop of no length", "| Ld | 2 | ld_1 | ld_2 | 2.5 |", "| Ld | 2 | ld_1 | ld_2 | 0 |", "0 mm"),
    ("loop to a pad off the table", "| Ld | 3 | ld_2 | ld | 2.5 |",
     "| Ld | 3 | ld_2 | ld | 2.5 |\n| Ld | 4 | ld | ld_3 | 1 |", "pad ld_3 of Ld is not in the pin table"),
    ("pin listed twice", "| pd | west | 4 | none | pd |", "| vdd | west | 4 | none | vdd |", "pad vdd is used twice"),
    ("two pins on one position", "| rfout | east | 2 | none | rfout |",
     "| rfout | east | 1 | none | rfout |", "both sit at east 1"),
    ("pad used twice by a coil", "| Ld | 3 | ld_2 | ld | 2.5 |", "| Ld | 3 | ld_2 | ld_top | 2.5 |",
     "pad ld_top is used twice"),
    ("broken chain", "| Ld | 3 | ld_2 | ld | 2.5 |", "| Ld | 3 | ld_1 | ld | 2.5 |", "starts at ld_1"),
    ("loop out of order", "| Ld | 2 | ld_1 | ld_2 | 2.5 |", "| Ld | 3 | ld_1 | ld_2 | 2.5 |",
     "loop 3 of Ld follows loop 1"),
    ("pad of another coil", "| Lc | 1 | lc_top | lc | 4.5 |", "| Lc | 1 | lc_top | ld | 4.5 |",
     "listed for 'Ld'"),
    ("unused coil pad", "| Ld | 3 | ld_2 | ld | 2.5 |", "", "ld is listed for Ld"),
    ("gap on an edge", "| bias_code2 | west | 7 | none | bias_code2 |",
     "| bias_code2 | west | 8 | none | bias_code2 |", "west edge"),
    ("no separator", "| Pin | Edge | Position | Bondwire | Die net |\n| --- | --- | --- | --- | --- |\n",
     "| Pin | Edge | Position | Bondwire | Die net |\n", "no separator"),
    ("unknown bondwire", "| vdd_pa | east | 1 | supply | vdd_pa |", "| vdd_pa | east | 1 | power | vdd_pa |",
     "bondwire 'power'"),
    ("coil without loops", "| rfout | east | 2 | none | rfout |", "| rfout | east | 2 | Lo | rfout |",
     "rfout is listed for Lo, which has no loop"),
    ("supply on a ground net", "| vdd_pa | east | 1 | supply | vdd_pa |", "| vdd_pa | east | 1 | supply | vss |",
     "expected one of vdd, vdd_pa"),
    ("no wire on vss_pa", "| vss_pa | east | 3 | ground | vss_pa |", "| vss_pa | east | 3 | none | vss_pa |",
     "no wire to the board on die net vss_pa"),
    ("inner pad joined on the die", "| ld_1 | north | 2 | Ld | ld_1 |", "| ld_1 | north | 2 | Ld | vdd |",
     "inner pad ld_1"),
    ("coil end on no port", "| lc | south | 2 | Lc | lc |", "| lc | south | 2 | Lc | lcx |",
     "end pad lc of Lc"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_malformed_tables_fail(old, new, message):
    text = replace_once(readme_text(), old, new)
    print(f"malformed: expect '{message}'")
    with pytest.raises(bondwires.BondwireError, match=re.escape(message)):
        bondwires.generate(text)


def test_heading_without_a_table_fails():
    text = readme_text()
    start = text.index("| Coil | Loop | From pad |")
    end = text.index("| Lc | 1 | lc_top | lc | 4.5 |\n") + len("| Lc | 1 | lc_top | lc | 4.5 |\n")
    print("malformed: the coil heading with no table under it")
    with pytest.raises(bondwires.BondwireError, match="no table under '### pa405 coils'"):
        bondwires.generate(text[:start] + text[end:])


def test_table_without_rows_fails():
    text = readme_text()
    for row in ("| Ld | 1 | ld_top | ld_1 | 2.5 |\n", "| Ld | 2 | ld_1 | ld_2 | 2.5 |\n",
                "| Ld | 3 | ld_2 | ld | 2.5 |\n", "| Lc | 1 | lc_top | lc | 4.5 |\n"):
        text = replace_once(text, row, "")
    print("malformed: the coil table with no rows")
    with pytest.raises(bondwires.BondwireError, match="has no rows"):
        bondwires.generate(text)


def test_four_loops_fail():
    text = readme_text()
    text = replace_once(text, "| ld | north | 4 | Ld | ld |",
                        "| ld_3 | north | 4 | Ld | ld_3 |\n| ld | north | 5 | Ld | ld |")
    text = replace_once(text, "| Ld | 3 | ld_2 | ld | 2.5 |",
                        "| Ld | 3 | ld_2 | ld_3 | 2.5 |\n| Ld | 4 | ld_3 | ld | 1 |")
    print("malformed: Ld of four loops")
    with pytest.raises(bondwires.BondwireError, match="Ld has more than 3 loops"):
        bondwires.generate(text)


def test_three_loops_of_5_mm_pass():
    text = readme_text()
    for loop in ("| Ld | 1 | ld_top | ld_1 |", "| Ld | 2 | ld_1 | ld_2 |", "| Ld | 3 | ld_2 | ld |"):
        text = replace_once(text, f"{loop} 2.5 |", f"{loop} 5 |")
    _, wires = pa405_wires(text)
    print("limit: three loops of exactly 5 mm pass")
    assert bondwires.coil_inductance(wires, bondwires.inductance_matrix(wires), "Ld") == pytest.approx(24.0)


def test_script_fails_with_a_message_and_keeps_the_netlist(tmp_path):
    readme = tmp_path / "README.md"
    output = tmp_path / "pa405_coil.spice"
    readme.write_text(replace_once(readme_text(), "| lc | south | 2 | Lc | lc |", "| lc | southwest | 2 | Lc | lc |"))
    output.write_text("old\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(readme), str(output)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "unknown edge 'southwest'" in result.stderr
    assert output.read_text() == "old\n"


def test_script_fails_on_a_missing_readme(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.md"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


# Committed netlist

def test_committed_netlist_is_the_generator_output(tmp_path):
    output = tmp_path / "pa405_coil.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(README), str(output)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert NETLIST.read_text() == output.read_text(), "spice/pa405_coil.spice differs; run make bondwires"
    assert NETLIST.read_text().startswith("* pa405 package, generated by scripts/bondwires.py")


# ngspice

def ngspice_figures(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name in ("real(v(ld_test))", "imag(v(ld_test))", "real(v(lc_test))", "imag(v(lc_test))"):
        found = re.search(rf"^{re.escape(name)} = (\S+)$", result.stdout, re.M)
        assert found, f"ngspice printed no {name}"
        figures[name] = float(found.group(1))
    return {"Ld": complex(figures["real(v(ld_test))"], figures["imag(v(ld_test))"]),
            "Lc": complex(figures["real(v(lc_test))"], figures["imag(v(lc_test))"])}


def ladder_impedance(nh, ohm, k, pad_f):
    """Impedance of loops in series, each inner pad and the far end loaded by pad_f to ground."""
    count = len(nh)
    branch = np.diag(np.array(ohm, dtype=complex))
    for i in range(count):
        for j in range(count):
            coupling = 1.0 if i == j else k
            branch[i, j] += 1j * OMEGA * coupling * math.sqrt(nh[i] * nh[j]) * 1e-9

    # Solve loop currents and node voltages, 1 A into the far end, the near end grounded
    size = 2 * count
    system = np.zeros((size, size), dtype=complex)
    source = np.zeros(size, dtype=complex)
    for loop in range(count):
        system[loop, count:] = -branch[loop]
        system[loop, loop] = 1.0
        if loop > 0:
            system[loop, loop - 1] = -1.0
    for node in range(count):
        system[count + node, count + node] = 1.0
        if node + 1 < count:
            system[count + node, count + node + 1] = -1.0
        system[count + node, node] += 1j * OMEGA * pad_f
    source[size - 1] = 1.0
    return np.linalg.solve(system, source)[count - 1]


def test_ladder_impedance_of_one_loop():
    z = ladder_impedance([4.5], [0.36], 0.3, 60e-15)
    series = 0.36 + 1j * OMEGA * 4.5e-9
    expected = 1 / (1 / series + 1j * OMEGA * 60e-15)
    print(f"ladder: {z:.6g} against {expected:.6g}")
    assert z == pytest.approx(expected, rel=1e-12)


def test_ngspice_impedance_across_the_coils(tmp_path):
    found = ngspice_figures(tmp_path)

    # The deck includes the committed netlist, so take the loops from the README
    _, _, wires = bondwires.generate(README.read_text())
    inductance = bondwires.inductance_matrix(wires)
    for coil in ("Ld", "Lc"):
        loops = [w.nh for w in wires if w.group == coil]
        nh = bondwires.coil_inductance(wires, inductance, coil)
        ohm = 0.08 * sum(loops)
        z = found[coil]
        henry = z.imag / OMEGA
        print(f"ngspice: {coil} {henry * 1e9:.4g} nH, {z.real:.4g} ohm, Q {z.imag / z.real:.4g} at 403.5 MHz")
        assert henry == pytest.approx(nh * 1e-9, rel=0.03)
        assert z.real == pytest.approx(ohm, rel=0.03)

        # Compare with the loops and pad capacitors solved by hand
        expected = ladder_impedance(loops, [0.08 * length for length in loops], 0.3, 60e-15)
        assert z == pytest.approx(expected, rel=1e-4)
