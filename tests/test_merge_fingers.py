"""Tests of the finger merge on hand-written netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases" / "merge"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def merge(source, tmp_path):
    target = tmp_path / "merged.spice"
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    return result.stdout, target.read_text().splitlines()


def devices(lines):
    """Return the MOS lines of a netlist by name, as (nets, parameters)."""
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and "mos" in line:
            nets = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=") for token in tokens[1:] if "=" in token)
            found[tokens[0]] = (nets, params)
    return found


def swapped_copy(name, tmp_path):
    """Write a case with its two device lines in the other order."""
    lines = (CASES / name).read_text().splitlines()
    first, second = [number for number, line in enumerate(lines) if line.startswith("X")]
    lines[first], lines[second] = lines[second], lines[first]
    path = tmp_path / f"swapped_{name}"
    path.write_text("\n".join(lines) + "\n")
    return path


def failure(source, tmp_path):
    target = tmp_path / "merged.spice"
    result = run(source, target)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not target.exists()
    return result.stderr


# Merging

def test_four_alternating_fingers_merge(tmp_path):
    print("four nMOS fingers of 2 um, alternating drain and source, become one of 8 um")
    stdout, lines = merge(CASES / "four_fingers.spice", tmp_path)
    found = devices(lines)
    assert sorted(found) == ["X0", "X1"]

    nets, params = found["X1"]
    assert nets == ["out", "in", "vss", "vss", "sg13_lv_nmos"]
    assert params == {"ad": "2.12p", "pd": "14.12u", "as": "1.52p", "ps": "9.52u",
                      "w": "8u", "l": "0.13u", "ng": "4", "pre_layout": "0"}

    print("two pMOS fingers of 3 um, the second reversed, become one of 6 um")
    nets, params = found["X0"]
    assert nets == ["vdd", "gp", "dp", "vdd", "sg13_lv_pmos"]
    assert params == {"ad": "2.04p", "pd": "13.36u", "as": "1.14p", "ps": "6.76u",
                      "w": "6u", "l": "0.13u", "ng": "2", "pre_layout": "0"}

    print("the report counts 6 MOS lines read, 2 written, and a largest group of 4")
    assert "read 6 MOS lines, wrote 2" in stdout
    assert "largest group: 4 fingers merged into X1" in stdout


def test_other_lines_pass_unchanged(tmp_path):
    print("capacitors, the MIM capacitor, comments, header and .ends are kept as read, in order")
    source = (CASES / "four_fingers.spice").read_text().splitlines()
    _, lines = merge(CASES / "four_fingers.spice", tmp_path)
    kept = [line for line in source if "sg13_lv_" not in line]
    assert [line for line in lines if "sg13_lv_" not in line] == kept
    assert "X4 top bot cap_cmim l=8u w=8u" in lines
    assert "Cw3 out vss 3.1937e-15" in lines
    assert lines[0] == "* four_fingers, extracted by Magic"
    assert lines[-1] == ".ends four_fingers"

    print("the merged devices stand where their first fingers stood")
    assert lines[2].startswith("X0 ") and lines[3].startswith("X1 ") and lines[4].startswith("X4 ")


def test_finger_width_counts_given_fingers(tmp_path):
    print("a device of w=5u ng=2 and a finger of 2.5 um share a finger width and merge to ng=3")
    for order, source in (("as written", CASES / "finger_width.spice"),
                          ("swapped", swapped_copy("finger_width.spice", tmp_path))):
        print(f"  lines {order}")
        _, lines = merge(source, tmp_path)
        found = devices(lines)
        assert len(found) == 1
        (nets, params), = found.values()
        assert params["w"] == "7.5u" and params["ng"] == "3"
        drain = "ad" if nets[0] == "d" else "as"
        source_side = "as" if drain == "ad" else "ad"
        assert params[drain] == "1.95p" and params[source_side] == "1.425p"


def test_continuation_lines(tmp_path):
    print("fingers split over continuation lines merge, and a continued header and capacitor pass")
    stdout, lines = merge(CASES / "continued.spice", tmp_path)
    assert lines[1:3] == [".subckt continued drain gate", "+ source"]
    assert lines[-4:] == ["Cw0 drain gate", "* a comment inside a capacitor", "+ 1.2e-16", ".ends continued"]
    assert "* a comment between the fingers" in lines
    (nets, params), = devices(lines).values()
    assert nets == ["drain", "gate", "source", "source", "sg13_lv_pmos"]
    assert params["w"] == "5u" and params["ng"] == "2"
    assert params["ad"] == "1.7p" and params["as"] == "0.95p"
    assert params["pd"] == "11.36u" and params["ps"] == "5.76u"
    assert "read 2 MOS lines, wrote 1" in stdout


@pytest.mark.parametrize("name, reason", [
    ("apart_gate.spice", "gate nets ga and gb"),
    ("apart_length.spice", "lengths 0.13 um and 0.26 um"),
    ("apart_width.spice", "finger widths 2.5 um and 2 um"),
])
@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_different_devices_stay_apart(tmp_path, name, reason, order):
    print(f"{name}, lines {order}: {reason} stay two devices")
    source = CASES / name if order == "as written" else swapped_copy(name, tmp_path)
    stdout, lines = merge(source, tmp_path)
    assert lines == source.read_text().splitlines()
    assert "read 2 MOS lines, wrote 2" in stdout
    assert "largest group: 1 finger, nothing merged" in stdout


# Failures

def test_missing_file_fails(tmp_path):
    print("a missing netlist fails")
    assert "no such file" in failure(tmp_path / "absent.spice", tmp_path)


def test_empty_file_fails(tmp_path):
    print("an empty netlist fails")
    assert "empty netlist" in failure(CASES / "empty.spice", tmp_path)


def test_garbled_device_fails(tmp_path):
    print("a device line with 'as=' and no value fails on its line")
    assert "line 4: X1" in failure(CASES / "garbled.spice", tmp_path)


def test_missing_width_fails(tmp_path):
    print("a MOS line without w fails")
    assert "X1: no w" in failure(CASES / "no_width.spice", tmp_path)


def test_no_subcircuit_fails(tmp_path):
    print("a netlist with no .subckt fails")
    assert "no .subckt" in failure(CASES / "no_subckt.spice", tmp_path)


def test_disagreeing_fingers_fail(tmp_path):
    print("parallel fingers with pre_layout 0 and 1 fail, naming both")
    message = failure(CASES / "disagree.spice", tmp_path)
    assert "pre_layout" in message and "X0" in message and "X1" in message


def test_garbled_lines_fail(tmp_path):
    print("a MOS with three nets, a stray word, a bad number, a capacitor with no value and a lone continuation fail")
    cases = {
        "three_nets": "X0 d g s sg13_lv_nmos w=2.5u l=0.13u",
        "stray_word": "X0 d g s s sg13_lv_nmos w=2.5u l=0.13u pre_layout",
        "bad_number": "X0 d g s s sg13_lv_nmos w=2.5x7u l=0.13u",
        "capacitor": "Cw0 d s",
    }
    for name, line in cases.items():
        print(f"  {name}: {line}")
        path = tmp_path / f"{name}.spice"
        path.write_text(f"* {name}\n.subckt {name} d g s\n{line}\n.ends {name}\n")
        failure(path, tmp_path)
    path = tmp_path / "lone_continuation.spice"
    path.write_text("+ w=2.5u\n.subckt lone d g s\n.ends lone\n")
    print("  lone_continuation: + w=2.5u")
    failure(path, tmp_path)
