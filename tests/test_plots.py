"""Datasheet plots from hand-made run folders"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402
from waves import write_complex  # noqa: E402

EXTRACTED = "* The cells of bench pa\n* pa_core, extracted by the project\n* pa_core\n.subckt pa_core a b\n"
SCHEMATIC = "* The cells of bench pa\n* pa_core\n.subckt pa_core a b\n"


def make_run(out, bench, name, figures, process="tt", vdd=1.2, temp=27, cells=EXTRACTED):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    lines = [f"post: {bench} in {folder}"] + [f"{key} = {value}" for key, value in figures.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(f"* run at {process}, {vdd} V, {temp} C\n.end\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def supply_runs(out, skip=None):
    for corner, process, temp, drop in (("tt", "tt", 27, 0.0), ("ss_hot", "ss", 70, 1.0)):
        for vdd in ("1.08", "1.14", "1.2", "1.26", "1.32"):
            if (corner, vdd) == skip:
                continue
            make_run(out, "pa", f"{corner}_code_4.0_vdd_{vdd}", {"pout_dbm": 8 + 10 * (float(vdd) - 1.08) - drop,
                                                       "de_pct": 40 - 4 * drop},
                     process=process, vdd=vdd, temp=temp)


def test_figures_read_and_missing(tmp_path):
    print("figures: read from post.log, a missing one fails")
    folder = make_run(tmp_path, "pa", "tt", {"pout_dbm": 9.5, "de_pct": 44.0})
    got = plots.figures(folder, ["pout_dbm", "de_pct"])
    assert got["pout_dbm"] == 9.5 and got["de_pct"] == 44.0
    with pytest.raises(plots.PlotError, match="gain_db"):
        plots.figures(folder, ["gain_db"])


def test_figures_garbled_line_fails(tmp_path):
    print("figures: a figure that is not a number fails")
    folder = make_run(tmp_path, "pa", "tt", {"pout_dbm": "nine"})
    with pytest.raises(plots.PlotError, match="not a figure"):
        plots.figures(folder, ["pout_dbm"])


def test_conditions_from_deck_title(tmp_path):
    folder = make_run(tmp_path, "pa", "ss_hot_vdd_1.14", {}, process="ss", vdd=1.14, temp=70)
    assert plots.conditions(folder) == ("ss", 1.14, 70.0)
    (folder / "run.sp").write_text("* pa: rated drive\n")
    with pytest.raises(plots.PlotError, match="first line"):
        plots.conditions(folder)


def test_netlist_both_kinds_and_a_mix(tmp_path):
    print("netlist: extracted and schematic told apart, a mix fails")
    extracted = make_run(tmp_path, "stab", "tt", {}, cells=EXTRACTED)
    schematic = make_run(tmp_path, "stab", "ss_hot", {}, cells=SCHEMATIC)
    assert plots.netlist(extracted) == "extracted layout"
    assert plots.netlist(schematic) == "schematic"
    assert plots.one_netlist([extracted]) == "extracted layout"
    for order in ([extracted, schematic], [schematic, extracted]):
        with pytest.raises(plots.PlotError, match="mix"):
            plots.one_netlist(order)
    (extracted / "cells.spice").write_text("* The cells of bench stab\n")
    with pytest.raises(plots.PlotError, match="no pa_core"):
        plots.netlist(extracted)


def test_swept_value_as_folder_name():
    assert plots.swept("1.20") == "1.2"
    assert plots.swept("2.4417e9") == "2441700000.0"


def test_run_name_carries_code_4_first():
    print("run names at code 4 as signoff spells them, code before freq and vdd")
    assert plots.run_name("ff_cold") == "ff_cold_code_4.0"
    assert plots.run_name("ss_hot", "vdd", "1.20") == "ss_hot_code_4.0_vdd_1.2"
    assert plots.run_name("tt", "freq", "2.45e9") == "tt_code_4.0_freq_2450000000.0"


def test_caption_names_the_narrowed_command():
    line = plots.command("signoff/pa.toml", "stab", ["tt", "ff_hot"], "schematic")
    assert line == "signoff sim signoff/pa.toml stab --corner tt,ff_hot --at code=4 --samples 0 --schematic"
    line = plots.command("signoff/pa.toml", "pa", ["tt"], "extracted layout", "vdd=1.08,1.32")
    assert line == "signoff sim signoff/pa.toml pa --corner tt --at code=4 --at vdd=1.08,1.32 --samples 0"


def test_supply_plot_written(tmp_path):
    print("supply: ten runs draw a plot")
    supply_runs(tmp_path)
    png = tmp_path / "pout_supply.png"
    plots.draw_supply(tmp_path, ["tt", "ss_hot"], ["1.08", "1.14", "1.20", "1.26", "1.32"], png)
    assert png.read_bytes()[:4] == b"\x89PNG"


def test_supply_missing_run_fails(tmp_path):
    print("supply: a missing run at ss_hot 1.26 V fails and draws nothing")
    supply_runs(tmp_path, skip=("ss_hot", "1.26"))
    png = tmp_path / "pout_supply.png"
    with pytest.raises(plots.PlotError, match="ss_hot_code_4.0_vdd_1.26"):
        plots.draw_supply(tmp_path, ["tt", "ss_hot"], ["1.08", "1.14", "1.20", "1.26", "1.32"], png)
    assert not png.exists()


def test_supply_deck_at_other_voltage_fails(tmp_path):
    make_run(tmp_path, "pa", "tt_code_4.0_vdd_1.08", {"pout_dbm": 8, "de_pct": 40}, vdd=1.2)
    with pytest.raises(plots.PlotError, match="not 1.08"):
        plots.draw_supply(tmp_path, ["tt"], ["1.08"], tmp_path / "p.png")


def band_runs(out, frequencies, offset=7.0):
    for freq in frequencies:
        pout = 10 + 1e-9 * (freq - 2.45e9)
        make_run(out, "band", f"tt_code_4.0_freq_{float(freq)}",
                 {"freq_ghz": freq / 1e9, "pout_dbm": pout, "gain_db": pout + offset})


def test_band_plot_and_wrong_frequency(tmp_path):
    print("band: four runs draw; a run at another frequency fails")
    frequencies = [2.4e9, 2.4417e9, 2.45e9, 2.4835e9]
    band_runs(tmp_path, frequencies)
    png = tmp_path / "band.png"
    plots.draw_band(tmp_path, "tt", [str(f) for f in frequencies], png)
    assert png.is_file()
    folder = tmp_path / "spec" / "band" / "tt_code_4.0_freq_2441700000.0"
    (folder / "post.log").write_text("freq_ghz = 2.45\npout_dbm = 10\ngain_db = 17\n")
    with pytest.raises(plots.PlotError, match="not 2441700000"):
        plots.draw_band(tmp_path, "tt", [str(f) for f in frequencies], png)


def test_band_short_of_an_edge_fails(tmp_path):
    band_runs(tmp_path, [2.4e9, 2.45e9])
    with pytest.raises(plots.PlotError, match="whole band"):
        plots.draw_band(tmp_path, "tt", ["2.4e9", "2.45e9"], tmp_path / "band.png")


def test_band_gain_not_tracking_power_fails(tmp_path):
    print("band: gain that does not sit one drive level above power fails")
    frequencies = [2.4e9, 2.4835e9]
    band_runs(tmp_path, frequencies)
    folder = tmp_path / "spec" / "band" / "tt_code_4.0_freq_2483500000.0"
    (folder / "post.log").write_text("freq_ghz = 2.4835\npout_dbm = 10\ngain_db = 3\n")
    with pytest.raises(plots.PlotError, match="available power"):
        plots.draw_band(tmp_path, "tt", ["2.4e9", "2.4835e9"], tmp_path / "band.png")


def stab_run(out, corner, mu_min, start=0.1e9):
    folder = make_run(out, "stab", f"{corner}_code_4.0", {"mu_min": mu_min, "mu_min_ghz": 10})
    freq = np.logspace(np.log10(start), 10, 21)
    s11 = np.full(freq.shape, 0.5 + 0j)
    s22 = np.where(freq > 3e9, 0.8, 0.2) + 0j
    s21 = np.full(freq.shape, 2.0 + 0j)
    s12 = np.zeros(freq.shape, complex)
    write_complex(folder / "stab_sp.txt", freq, {"s_1_1": s11, "s_1_2": s12, "s_2_1": s21, "s_2_2": s22})


def test_mu_plot_agrees_with_bench(tmp_path, capsys):
    print("mu: unilateral, |S22| 0.8 above 3 GHz, least mu 1.25")
    stab_run(tmp_path, "tt", 1.25)
    plots.draw_mu(tmp_path, ["tt"], tmp_path / "mu.png")
    assert "least 1.2500" in capsys.readouterr().out


def test_mu_disagreeing_with_bench_fails(tmp_path):
    print("mu: a bench figure of 1.5 against a file of 1.25 fails")
    stab_run(tmp_path, "tt", 1.5)
    with pytest.raises(plots.PlotError, match="not the bench"):
        plots.draw_mu(tmp_path, ["tt"], tmp_path / "mu.png")


def test_caption_wraps_before_an_option():
    print("caption: the band command breaks before --at freq, a short line stays whole")
    line = plots.command("benches/plots.toml", "band", ["tt"], "extracted layout",
                         "freq=2.4e9,2.42e9,2.4417e9,2.45e9,2.465e9,2.4835e9")
    assert plots.wrap(line) == ["signoff sim benches/plots.toml band --corner tt --at code=4",
                                "--at freq=2.4e9,2.42e9,2.4417e9,2.45e9,2.465e9,2.4835e9 --samples 0"]
    assert plots.wrap("tt: tt, 1.2 V, 27 C") == ["tt: tt, 1.2 V, 27 C"]
    assert max(len(part) for part in plots.wrap("word " * 60)) <= plots.CAPTION_WIDTH


def test_mu_run_without_code_in_its_name_fails(tmp_path):
    print("mu: a run folder named by its corner alone is not a code-4 run and fails")
    stab_run(tmp_path, "tt", 1.25)
    (tmp_path / "spec" / "stab" / "tt_code_4.0").rename(tmp_path / "spec" / "stab" / "tt")
    with pytest.raises(plots.PlotError, match="tt_code_4.0: no run"):
        plots.draw_mu(tmp_path, ["tt"], tmp_path / "mu.png")


def test_mu_short_sweep_and_missing_corner_fail(tmp_path):
    stab_run(tmp_path, "tt", 1.25, start=1e9)
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.draw_mu(tmp_path, ["tt"], tmp_path / "mu.png")
    with pytest.raises(plots.PlotError, match="ff_cold"):
        plots.draw_mu(tmp_path, ["ff_cold"], tmp_path / "mu.png")


def test_table_header_and_fields(tmp_path):
    print("tables: a wrong header, a word for a number or a missing file fail")
    path = tmp_path / "spectrum_tt.csv"
    path.write_text("freq_hz,input_db,output_db\n-1e6,-3,-2\n0,0,0\n")
    assert plots.read_table(path, plots.SPECTRUM_HEADER)[1]["output_db"] == 0.0
    path.write_text("freq_hz,output_db,input_db\n0,0,0\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_table(path, plots.SPECTRUM_HEADER)
    path.write_text("freq_hz,input_db,output_db\n0,zero,0\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_table(path, plots.SPECTRUM_HEADER)
    path.write_text("freq_hz,input_db,output_db\n")
    with pytest.raises(plots.PlotError, match="no rows"):
        plots.read_table(path, plots.SPECTRUM_HEADER)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_table(tmp_path / "absent.csv", plots.SPECTRUM_HEADER)


def test_drive_missing_model_curve_fails(tmp_path):
    print("drive: a corner without model_curve.csv fails")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "sweep.csv").write_text(",".join(plots.SWEEP_HEADER) + "\n-7,-7.2,10,17,3,22,25,45,40,"
                                       + "0.5," * 12 + "0.5,m1_vds_peak,rated\n")
    with pytest.raises(plots.PlotError, match="model_curve.csv"):
        plots.draw_drive(tmp_path, ["tt"], tmp_path / "drive.png")


def spectrum_file(path, offsets, carrier=0.0, peak=0.0):
    density = np.where(np.abs(offsets) <= 1e6, peak, -30.0)
    lines = ["freq_hz,input_db,output_db"]
    lines += [f"{carrier + f:.0f},{d},{d}" for f, d in zip(offsets, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spectrum_absolute_frequencies_and_checks(tmp_path, capsys):
    print("spectrum: absolute frequencies around 2.45 GHz draw; a short record or a peak at -3 dB fail")
    offsets = np.arange(-5e6, 5e6 + 1, 1e5)
    png = tmp_path / "spectrum.png"
    plots.draw_spectrum(spectrum_file(tmp_path / "a.csv", offsets, carrier=2.45e9), "tt", png)
    assert "highest -30.00 dB" in capsys.readouterr().out
    with pytest.raises(plots.PlotError, match="does not reach"):
        plots.draw_spectrum(spectrum_file(tmp_path / "b.csv", offsets / 2), "tt", png)
    with pytest.raises(plots.PlotError, match="peaks"):
        plots.draw_spectrum(spectrum_file(tmp_path / "c.csv", offsets, peak=-3.0), "tt", png)
