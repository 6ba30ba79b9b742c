"""Ruggedness page from hand-made run folders"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ruggedness  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ruggedness"
SCRIPT = ROOT / "scripts" / "ruggedness.py"


CELLS = {
    "pa": "* The cells of bench rugged\n* pa_core, extracted by the project\n* pa_core\n.subckt pa_core a b\n.ends\n",
    "pa405": "".join(f"* {name}\n.subckt {name} a b\n.ends\n" for name in
                     ("pa_bias", "pa_decap", "pa405_imatch", "pa405_driver", "pa405_stage", "pa405_omatch")),
}
SETTINGS = {"pa": {"f0_mhz": 2450, "drive_periods": 120, "window_periods": 40},
            "pa405": {"f0_mhz": 403.5, "drive_periods": 30, "window_periods": 10}}


def post_log(case, peaks, macro="pa", code=7):
    vswr, phase, overdrive = case
    lines = [f"rugged: case {case}",
             f"drive_dbm = {-7.0 + overdrive + 0.001:.6g}",
             f"gamma_mag = {ruggedness.gamma_of(vswr) + 0.0001:.6g}",
             f"gamma_deg = {(phase - 0.02) % 360:.6g}",
             f"pload_dbm = {10 - vswr + overdrive / 2:.6g}",
             f"bias_code = {code}"]
    lines += [f"{name} = {value:.6g}" for name, value in SETTINGS[macro].items()]
    lines += [f"{name} = {peaks.get(name, 1.0):.6g}" for name in ruggedness.STRESS]
    return "\n".join(lines) + "\n"


def sweep(tmp_path, peaks=None, skip=(), macro="pa"):
    """One run folder per case of the sweep, every peak 1.0 V unless peaks says otherwise."""
    peaks = peaks or {}
    root = tmp_path / "ruggedness" / macro
    for number, case in enumerate(ruggedness.SWEEP):
        if case in skip:
            continue
        folder = root / ("rated" if case[2] == 0 else "overdrive") / "spec" / "rugged" / f"run{number}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* run at ff, 1.32 V, 0 C\n")
        (folder / "cells.spice").write_text(CELLS[macro])
        (folder / "post.log").write_text(post_log(case, peaks.get(case, {}), macro))
    return root


def run_script(page, *roots):
    return subprocess.run([sys.executable, str(SCRIPT), str(page)] + [str(root) for root in roots],
                          capture_output=True, text=True)


def one_page(root):
    return ruggedness.page([ruggedness.collect(root)])


# Reading one run

def test_reads_a_post_log_of_the_bench():
    print("post.log as the rugged bench writes it, pa405 into 3:1 at 90 degrees")
    figures = ruggedness.read_figures(CASES / "post.log")
    assert figures["m2_vds_peak"] == pytest.approx(1.64383)
    assert figures["gamma_deg"] == pytest.approx(89.9977)
    assert (figures["f0_mhz"], figures["drive_periods"], figures["window_periods"]) == (403.5, 30, 10)
    assert set(ruggedness.FIGURES) <= set(figures)


def test_garbled_figure_fails(tmp_path):
    print("post.log with a value that is not a number must fail")
    path = tmp_path / "post.log"
    path.write_text((CASES / "post.log").read_text().replace("m2_vds_peak = 1.64383", "m2_vds_peak = 1.6.4"))
    with pytest.raises(ruggedness.RunError, match="cannot read"):
        ruggedness.read_figures(path)


def test_missing_figure_fails(tmp_path):
    print("post.log without m3_vgd_peak must fail")
    path = tmp_path / "post.log"
    lines = [line for line in (CASES / "post.log").read_text().splitlines() if "m3_vgd" not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ruggedness.RunError, match="m3_vgd_peak"):
        ruggedness.read_figures(path)


def test_figure_printed_twice_fails(tmp_path):
    print("post.log with pload_dbm twice must fail")
    path = tmp_path / "post.log"
    path.write_text((CASES / "post.log").read_text() + "pload_dbm = 3.0\n")
    with pytest.raises(ruggedness.RunError, match="twice"):
        ruggedness.read_figures(path)


def test_not_finite_figure_fails(tmp_path):
    print("post.log with a nan must fail")
    path = tmp_path / "post.log"
    path.write_text((CASES / "post.log").read_text().replace("= 1.33241", "= nan"))
    with pytest.raises(ruggedness.RunError, match="not finite"):
        ruggedness.read_figures(path)


# Matching runs to cases

def test_phase_matches_across_zero():
    print("a load read at 359.9 degrees is the 0 degree case, not the 315 degree one")
    figures = {"gamma_mag": 0.5, "gamma_deg": 359.9, "drive_dbm": -7.0}
    assert ruggedness.matches((3, 0, 0), figures)
    assert not ruggedness.matches((3, 315, 0), figures)
    assert not ruggedness.matches((2, 0, 0), figures)
    assert not ruggedness.matches((3, 0, 3), figures)


def test_missing_run_fails(tmp_path):
    print("sweep without 3:1 at 135 degrees must fail with a non-zero exit")
    root = sweep(tmp_path, skip=[(3, 135, 0)])
    result = run_script(tmp_path / "page.rst", root)
    assert result.returncode != 0
    assert "3:1 at 135 degrees" in result.stderr
    assert not (tmp_path / "page.rst").exists()


def test_run_without_post_log_fails(tmp_path):
    print("a run folder without post.log must fail")
    root = sweep(tmp_path)
    next(root.rglob("post.log")).unlink()
    result = run_script(tmp_path / "page.rst", root)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_run_of_no_case_fails(tmp_path):
    print("a run at VSWR 2.5:1 belongs to no case and must fail")
    root = sweep(tmp_path)
    folder = root / "extra" / "spec" / "rugged" / "odd"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at ff, 1.32 V, 0 C\n")
    (folder / "post.log").write_text(post_log((2.5, 90, 0), {}))
    with pytest.raises(ruggedness.RunError, match="0 cases"):
        ruggedness.collect(root)


def test_case_run_twice_fails(tmp_path):
    print("two runs of one case must fail")
    root = sweep(tmp_path)
    folder = root / "again" / "spec" / "rugged" / "twice"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at ff, 1.32 V, 0 C\n")
    (folder / "post.log").write_text(post_log((2, 45, 3), {}))
    with pytest.raises(ruggedness.RunError, match="already run"):
        ruggedness.collect(root)


def test_empty_or_absent_folder_fails(tmp_path):
    print("no runs, or no folder, must fail")
    with pytest.raises(ruggedness.RunError, match="no runs"):
        ruggedness.collect(tmp_path)
    assert run_script(tmp_path / "page.rst", tmp_path / "absent").returncode != 0


# The page

def test_page_marks_every_miss(tmp_path):
    print("3:1 at 90 degrees over on M2 Vds, 2:1 at 270 degrees with overdrive over on M1 Vgd")
    peaks = {(3, 90, 0): {"m2_vds_peak": 1.74151},
             (2, 270, 3): {"m1_vgd_peak": 1.5001}}
    root = sweep(tmp_path, peaks)
    result = run_script(tmp_path / "page.rst", root)
    assert result.returncode == 0, result.stderr
    page = (tmp_path / "page.rst").read_text()
    assert "**1.742 over**" in page
    assert "**1.500 over**" in page
    assert page.count("**no**:") == 2
    assert "**no**: M2 Vds" in page
    assert "**no**: M1 Vgd" in page
    assert "generated by ``scripts/ruggedness.py``" in page
    assert "``make ruggedness``" in page
    assert "At VSWR 3:1 and -7 dBm available, the highest peak is 1.742 V (M2 Vds) at 90 degrees." in page
    assert ("are a VSWR of 2:1 at every phase swept at rated drive (-7 dBm available), and a 50 ohm "
            "load at 3 dB over rated drive (-4 dBm available).") in page


def test_every_case_is_a_row(tmp_path):
    print("26 cases give 26 rows after the header")
    root = sweep(tmp_path, {(2, 0, 0): {"m4_vds_peak": 1.3}})
    page = one_page(root)
    assert page.count("   * - ") == len(ruggedness.SWEEP) + 1
    assert page.count("**no**") == 0


def test_peak_at_the_rating_holds(tmp_path):
    print("a peak of exactly 1.5 V holds, so every case of the sweep holds")
    root = sweep(tmp_path, {(3, 180, 0): {"m2_vds_peak": 1.5}, (2, 45, 3): {"m1_vds_peak": 1.5}})
    page = one_page(root)
    assert "over" not in page.split("Cases\n~~~~~")[1].split(".. list-table::")[1]
    assert "a VSWR of 3:1 at every phase swept at rated drive" in page
    assert "a VSWR of 2:1 at every phase swept at 3 dB over rated drive" in page


@pytest.mark.parametrize("first, second", [((2, 0, 0), (3, 315, 0)), ((3, 315, 0), (2, 0, 0))])
def test_columns_follow_the_highest_peak_in_either_order(tmp_path, first, second):
    print(f"M3 Vgs at 1.3 V in {first}, 1.25 V in {second}; M4 Vgd never above 1.1 V")
    peaks = {first: {"m3_vgs_peak": 1.3, "m4_vgd_peak": 1.1}, second: {"m3_vgs_peak": 1.25}}
    root = sweep(tmp_path, peaks)
    shown, _ = ruggedness.table(ruggedness.collect(root).results)
    assert "m3_vgs_peak" in shown
    assert "m4_vgd_peak" not in shown
    page = one_page(root)
    assert "The highest of them is 1.100 V (M4 Vgd)." in page
    vswr = first[0]
    assert f"At VSWR {vswr}:1 and -7 dBm available, the highest peak is 1.300 V (M3 Vgs)" in page


def test_limit_when_only_the_matched_load_holds(tmp_path):
    print("every mismatch over at one phase, overdrive into 50 ohm over too")
    peaks = {(2, 135, 0): {"m2_vds_peak": 1.6}, (3, 0, 0): {"m2_vds_peak": 1.9},
             (1, 0, 3): {"m2_vds_peak": 1.52}}
    page = one_page(sweep(tmp_path, peaks))
    assert "is a 50 ohm load at rated drive (-7 dBm available)." in page


def test_limit_when_nothing_holds(tmp_path):
    print("the matched load at rated drive over: no case holds")
    page = one_page(sweep(tmp_path, {(1, 0, 0): {"m1_vgd_peak": 1.51}}))
    assert "No case of the sweep keeps every peak at or below 1.5 V" in page


def test_limit_ignores_a_larger_case_above_a_miss(tmp_path):
    print("50 ohm with overdrive over, 2:1 with overdrive within: overdrive counts at no load")
    page = one_page(sweep(tmp_path, {(1, 0, 3): {"m2_vds_peak": 1.6}, (3, 45, 0): {"m2_vds_peak": 1.6}}))
    assert "is a VSWR of 2:1 at every phase swept at rated drive (-7 dBm available)." in page


def test_limit_when_only_the_matched_load_holds_with_overdrive(tmp_path):
    print("2:1 over at 135 degrees, 3:1 over at 90 degrees, 50 ohm within at both drives")
    peaks = {(2, 135, 0): {"m2_vds_peak": 1.82}, (3, 90, 0): {"m2_vds_peak": 1.74}}
    page = one_page(sweep(tmp_path, peaks))
    assert "is a 50 ohm load at 3 dB over rated drive (-4 dBm available)." in page


# Sections of the two macros

def test_variant_section_names_its_netlist_record_and_folders(tmp_path):
    print("pa405 on its schematic leaves: 403.5 MHz, 30 periods read over 10, two run folders")
    root = sweep(tmp_path, {(3, 90, 0): {"m2_vds_peak": 1.64}}, macro="pa405")
    page = one_page(root)
    assert "pa405, the 405 MHz variant\n--------------------------\n" in page
    assert "The 2.4 GHz macro" not in page
    assert ("Every run of this section simulated the schematic of pa405_imatch, pa405_driver, pa405_stage, "
            "pa405_omatch, pa_bias and pa_decap at ff, 1.32 V, 0 C and bias code 7.") in page
    assert "reflection at 403.5 MHz, and each record is 30 periods of drive, read over its last 10." in page
    assert f"The runs are in ``{root / 'overdrive'}`` and ``{root / 'rated'}``." in page
    assert "At VSWR 3:1 and -7 dBm available, the highest peak is 1.640 V (M2 Vds) at 90 degrees." in page


def test_page_orders_the_macros_whatever_the_folder_order(tmp_path):
    print("pa405 given first still follows the 2.4 GHz macro, each with its own verdict")
    pa = sweep(tmp_path, {(2, 90, 0): {"m2_vds_peak": 1.6}})
    variant = sweep(tmp_path, {(3, 135, 0): {"m1_vgd_peak": 1.55}}, macro="pa405")
    result = run_script(tmp_path / "page.rst", variant, pa)
    assert result.returncode == 0, result.stderr
    page = (tmp_path / "page.rst").read_text()
    first, second = page.split("pa405, the 405 MHz variant\n")
    assert "The 2.4 GHz macro\n-----------------" in first and "2450" not in first
    assert "extracted layout of pa_core" in first and "2.45 GHz" in first
    assert "the highest peak is 1.600 V (M2 Vds) at 90 degrees" in first
    assert "1.550" not in first
    assert "schematic of pa405_imatch" in second and "403.5 MHz" in second
    assert "the highest peak is 1.550 V (M1 Vgd) at 135 degrees" in second
    assert "1.600" not in second


def test_section_of_the_other_macro_is_kept_exactly(tmp_path):
    print("a page with both sections, rerun with pa405 alone: the 2.4 GHz section stays byte for byte")
    pa = sweep(tmp_path / "old", {(2, 90, 0): {"m2_vds_peak": 1.6}})
    variant = sweep(tmp_path / "old", macro="pa405")
    page = tmp_path / "page.rst"
    assert run_script(page, pa, variant).returncode == 0
    before = ruggedness.sections_of(page.read_text())
    rerun = sweep(tmp_path / "new", {(2, 45, 3): {"m2_vgd_peak": 1.7}}, macro="pa405")
    result = run_script(page, rerun)
    assert result.returncode == 0, result.stderr
    assert "keeps the section of pa" in result.stdout
    after = ruggedness.sections_of(page.read_text())
    assert after["pa"] == before["pa"]
    assert after["pa405"] != before["pa405"]
    assert "1.700 V (M2 Vgd) at 45 degrees" in after["pa405"]
    assert page.read_text().count("Ruggedness\n==========") == 1


def test_two_folders_of_one_macro_fail(tmp_path):
    print("two folders of pa405 runs must fail and leave the page alone")
    first = sweep(tmp_path / "a", macro="pa405")
    second = sweep(tmp_path / "b", macro="pa405")
    page = tmp_path / "page.rst"
    page.write_text("old\n")
    result = run_script(page, first, second)
    assert result.returncode != 0
    assert "more than one folder holds runs of pa405" in result.stderr
    assert page.read_text() == "old\n"


def test_runs_of_both_macros_in_one_folder_fail(tmp_path):
    print("one run of the 2.4 GHz macro among pa405 runs must fail")
    root = sweep(tmp_path, macro="pa405")
    (next(root.rglob("cells.spice"))).write_text(CELLS["pa"])
    with pytest.raises(ruggedness.RunError, match="mix netlists"):
        ruggedness.collect(root)


def test_run_without_cells_fails(tmp_path):
    root = sweep(tmp_path, macro="pa405")
    next(root.rglob("cells.spice")).unlink()
    with pytest.raises(ruggedness.RunError, match="no cells.spice"):
        ruggedness.collect(root)


@pytest.mark.parametrize("name, value", [("f0_mhz", 2450), ("window_periods", 20), ("bias_code", 4)])
def test_runs_that_differ_in_a_setting_fail(tmp_path, name, value):
    print(f"one pa405 run with {name} = {value} must fail")
    root = sweep(tmp_path, macro="pa405")
    path = next(root.rglob("post.log"))
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ruggedness.RunError, match=f"differ in {name}"):
        ruggedness.collect(root)


def test_runs_at_two_supplies_fail(tmp_path):
    root = sweep(tmp_path, macro="pa405")
    (next(root.rglob("run.sp"))).write_text("* run at ff, 1.2 V, 0 C\n")
    with pytest.raises(ruggedness.RunError, match="process, supply or temperature"):
        ruggedness.collect(root)
