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


def post_log(case, peaks):
    vswr, phase, overdrive = case
    lines = [f"rugged: case {case}",
             f"drive_dbm = {-7.0 + overdrive + 0.001:.6g}",
             f"gamma_mag = {ruggedness.gamma_of(vswr) + 0.0001:.6g}",
             f"gamma_deg = {(phase - 0.02) % 360:.6g}",
             f"pload_dbm = {10 - vswr + overdrive / 2:.6g}"]
    lines += [f"{name} = {peaks.get(name, 1.0):.6g}" for name in ruggedness.STRESS]
    return "\n".join(lines) + "\n"


def sweep(tmp_path, peaks=None, skip=()):
    """One run folder per case of the sweep, every peak 1.0 V unless peaks says otherwise."""
    peaks = peaks or {}
    root = tmp_path / "ruggedness"
    for number, case in enumerate(ruggedness.SWEEP):
        if case in skip:
            continue
        folder = root / ("rated" if case[2] == 0 else "overdrive") / "spec" / "rugged" / f"run{number}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* rugged\n")
        (folder / "post.log").write_text(post_log(case, peaks.get(case, {})))
    return root


def run_script(root, page):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), str(page)],
                          capture_output=True, text=True)


# Reading one run

def test_reads_a_post_log_of_the_bench():
    print("post.log as the rugged bench writes it")
    figures = ruggedness.read_figures(CASES / "post.log")
    assert figures["m2_vds_peak"] == pytest.approx(1.74151)
    assert figures["gamma_deg"] == pytest.approx(89.9877)
    assert set(ruggedness.FIGURES) <= set(figures)


def test_garbled_figure_fails(tmp_path):
    print("post.log with a value that is not a number must fail")
    path = tmp_path / "post.log"
    path.write_text((CASES / "post.log").read_text().replace("m2_vds_peak = 1.74151", "m2_vds_peak = 1.7.4"))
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
    path.write_text((CASES / "post.log").read_text().replace("= 1.36113", "= nan"))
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
    result = run_script(root, tmp_path / "page.rst")
    assert result.returncode != 0
    assert "3:1 at 135 degrees" in result.stderr
    assert not (tmp_path / "page.rst").exists()


def test_run_without_post_log_fails(tmp_path):
    print("a run folder without post.log must fail")
    root = sweep(tmp_path)
    next(root.rglob("post.log")).unlink()
    result = run_script(root, tmp_path / "page.rst")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_run_of_no_case_fails(tmp_path):
    print("a run at VSWR 2.5:1 belongs to no case and must fail")
    root = sweep(tmp_path)
    folder = root / "extra" / "spec" / "rugged" / "odd"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* rugged\n")
    (folder / "post.log").write_text(post_log((2.5, 90, 0), {}))
    with pytest.raises(ruggedness.RunError, match="0 cases"):
        ruggedness.collect(root)


def test_case_run_twice_fails(tmp_path):
    print("two runs of one case must fail")
    root = sweep(tmp_path)
    folder = root / "again" / "spec" / "rugged" / "twice"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* rugged\n")
    (folder / "post.log").write_text(post_log((2, 45, 3), {}))
    with pytest.raises(ruggedness.RunError, match="already run"):
        ruggedness.collect(root)


def test_empty_or_absent_folder_fails(tmp_path):
    print("no runs, or no folder, must fail")
    with pytest.raises(ruggedness.RunError, match="no runs"):
        ruggedness.collect(tmp_path)
    assert run_script(tmp_path / "absent", tmp_path / "page.rst").returncode != 0


# The page

def test_page_marks_every_miss(tmp_path):
    print("3:1 at 90 degrees over on M2 Vds, 2:1 at 270 degrees with overdrive over on M1 Vgd")
    peaks = {(3, 90, 0): {"m2_vds_peak": 1.74151},
             (2, 270, 3): {"m1_vgd_peak": 1.5001}}
    root = sweep(tmp_path, peaks)
    result = run_script(root, tmp_path / "page.rst")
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
    page = ruggedness.page(ruggedness.collect(root))
    assert page.count("   * - ") == len(ruggedness.SWEEP) + 1
    assert page.count("**no**") == 0


def test_peak_at_the_rating_holds(tmp_path):
    print("a peak of exactly 1.5 V holds, so every case of the sweep holds")
    root = sweep(tmp_path, {(3, 180, 0): {"m2_vds_peak": 1.5}, (2, 45, 3): {"m1_vds_peak": 1.5}})
    page = ruggedness.page(ruggedness.collect(root))
    assert "over" not in page.split("Cases\n-----")[1].split(".. list-table::")[1]
    assert "a VSWR of 3:1 at every phase swept at rated drive" in page
    assert "a VSWR of 2:1 at every phase swept at 3 dB over rated drive" in page


@pytest.mark.parametrize("first, second", [((2, 0, 0), (3, 315, 0)), ((3, 315, 0), (2, 0, 0))])
def test_columns_follow_the_highest_peak_in_either_order(tmp_path, first, second):
    print(f"M3 Vgs at 1.3 V in {first}, 1.25 V in {second}; M4 Vgd never above 1.1 V")
    peaks = {first: {"m3_vgs_peak": 1.3, "m4_vgd_peak": 1.1}, second: {"m3_vgs_peak": 1.25}}
    root = sweep(tmp_path, peaks)
    shown, _ = ruggedness.table(ruggedness.collect(root))
    assert "m3_vgs_peak" in shown
    assert "m4_vgd_peak" not in shown
    page = ruggedness.page(ruggedness.collect(root))
    assert "The highest of them is 1.100 V (M4 Vgd)." in page
    vswr = first[0]
    assert f"At VSWR {vswr}:1 and -7 dBm available, the highest peak is 1.300 V (M3 Vgs)" in page


def test_limit_when_only_the_matched_load_holds(tmp_path):
    print("every mismatch over at one phase, overdrive into 50 ohm over too")
    peaks = {(2, 135, 0): {"m2_vds_peak": 1.6}, (3, 0, 0): {"m2_vds_peak": 1.9},
             (1, 0, 3): {"m2_vds_peak": 1.52}}
    page = ruggedness.page(ruggedness.collect(sweep(tmp_path, peaks)))
    assert "is a 50 ohm load at rated drive (-7 dBm available)." in page


def test_limit_when_nothing_holds(tmp_path):
    print("the matched load at rated drive over: no case holds")
    page = ruggedness.page(ruggedness.collect(sweep(tmp_path, {(1, 0, 0): {"m1_vgd_peak": 1.51}})))
    assert "No case of the sweep keeps every peak at or below 1.5 V" in page


def test_limit_ignores_a_larger_case_above_a_miss(tmp_path):
    print("50 ohm with overdrive over, 2:1 with overdrive within: overdrive counts at no load")
    page = ruggedness.page(ruggedness.collect(sweep(tmp_path, {(1, 0, 3): {"m2_vds_peak": 1.6},
                                                                (3, 45, 0): {"m2_vds_peak": 1.6}})))
    assert "is a VSWR of 2:1 at every phase swept at rated drive (-7 dBm available)." in page


def test_limit_when_only_the_matched_load_holds_with_overdrive(tmp_path):
    print("2:1 over at 135 degrees, 3:1 over at 90 degrees, 50 ohm within at both drives")
    peaks = {(2, 135, 0): {"m2_vds_peak": 1.82}, (3, 90, 0): {"m2_vds_peak": 1.74}}
    page = ruggedness.page(ruggedness.collect(sweep(tmp_path, peaks)))
    assert "is a 50 ohm load at 3 dB over rated drive (-4 dBm available)." in page
