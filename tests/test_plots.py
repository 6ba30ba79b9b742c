"""Datasheet plots from hand-made run folders"""

import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402
from waves import write, write_complex  # noqa: E402

EXTRACTED = "* The cells of bench pa\n* pa_core, extracted by the project\n* pa_core\n.subckt pa_core a b\n"
SCHEMATIC = "* The cells of bench pa\n* pa_core\n.subckt pa_core a b\n"
LEAVES_405 = "* The cells of bench pa\n" + "".join(
    f"* {name}\n.subckt {name} a b\n.ends\n"
    for name in ("pa_bias", "pa_decap", "pa405_imatch", "pa405_driver", "pa405_stage", "pa405_omatch"))
CELLS = {"pa": EXTRACTED, "pa405": LEAVES_405}
F0 = {"pa": 2.45e9, "pa405": 403.5e6}
SUPPLIES = ["1.08", "1.14", "1.20", "1.26", "1.32"]


def make_run(out, bench, name, figures, process="tt", vdd=1.2, temp=27, cells=EXTRACTED):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    lines = [f"post: {bench} in {folder}"] + [f"{key} = {value}" for key, value in figures.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(f"* run at {process}, {vdd} V, {temp} C\n.end\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def supply_runs(out, skip=None, macro="pa", f0=None):
    for corner, process, temp, drop in (("tt", "tt", 27, 0.0), ("ss_hot", "ss", 70, 1.0)):
        for vdd in ("1.08", "1.14", "1.2", "1.26", "1.32"):
            if (corner, vdd) == skip:
                continue
            folder = make_run(out, "pa", f"{corner}_code_4.0_vdd_{vdd}",
                              {"pout_dbm": 8 + 10 * (float(vdd) - 1.08) - drop, "de_pct": 40 - 4 * drop},
                              process=process, vdd=vdd, temp=temp, cells=CELLS[macro])
            time = np.linspace(0, 1e-9, 5)
            write(folder / "pa_wave.txt", "time", time, {"f0": np.full(5, f0 or F0[macro])})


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


def test_netlist_of_the_wrong_macro_fails(tmp_path):
    print("netlist: pa405 runs asked for as pa fail, and a mix of kinds fails")
    variant = make_run(tmp_path, "stab", "tt", {}, cells=LEAVES_405)
    assert plots.macro_netlist([variant], "pa405").kind == "schematic"
    with pytest.raises(plots.PlotError, match="simulate pa405, not pa"):
        plots.macro_netlist([variant], "pa")
    extracted = make_run(tmp_path, "stab", "ff_hot", {}, cells=EXTRACTED)
    schematic = make_run(tmp_path, "stab", "ss_hot", {}, cells=SCHEMATIC)
    for order in ([extracted, schematic], [schematic, extracted]):
        with pytest.raises(plots.PlotError, match="mix"):
            plots.macro_netlist(order, "pa")


def test_carrier_must_be_one_frequency_in_the_band():
    print("carrier: 403.5 MHz is in the MICS band, 2.45 GHz is not, two carriers fail")
    assert plots.carrier([403.5e6, 403.5e6], "pa405", "runs") == 403.5e6
    with pytest.raises(plots.PlotError, match="outside the MICS band of pa405"):
        plots.carrier([2.45e9], "pa405", "runs")
    with pytest.raises(plots.PlotError, match="outside the 2.4 GHz ISM band of pa"):
        plots.carrier([403.5e6], "pa", "runs")
    with pytest.raises(plots.PlotError, match="not one carrier"):
        plots.carrier([403.5e6, 404e6], "pa405", "runs")


def test_axis_unit_span_and_ticks():
    print("axes: MHz for the MICS band, GHz for mu; ticks 1-2-5 over two decades, 1-3 over three")
    assert plots.axis_unit(405e6) == ("MHz", 1e6)
    assert plots.axis_unit(2.4835e9) == ("GHz", 1e9)
    assert plots.span_text(0.1e9, 10e9) == "0.1 to 10 GHz"
    assert plots.span_text(10e6, 10e9) == "10 MHz to 10 GHz"
    assert plots.log_ticks(0.1, 10) == [0.1, 0.2, 0.5, 1, 2, 5, 10]
    assert plots.log_ticks(0.01, 10) == [0.01, 0.03, 0.1, 0.3, 1, 3, 10]


def test_variant_f0_from_the_includes():
    print("f0 of each macro from its variant include")
    assert plots.variant_f0("pa") == 2.45e9
    assert plots.variant_f0("pa405") == 403.5e6
    with pytest.raises(plots.PlotError, match="missing"):
        plots.variant_f0("nomacro")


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
    plots.draw_supply(tmp_path, ["tt", "ss_hot"], SUPPLIES, png)
    assert png.read_bytes()[:4] == b"\x89PNG"


def test_variant_supply_plot_reads_its_carrier(tmp_path, capsys, monkeypatch):
    print("supply of pa405: the caption names 403.5 MHz and signoff/pa405.toml, the drawn points are the runs'")
    supply_runs(tmp_path, macro="pa405")
    saved = {}
    monkeypatch.setattr(plots, "save", lambda figure, title, caption, path: saved.update(
        title=title, caption=caption, lines=[line.get_ydata().tolist() for line in figure.axes[0].lines]))
    plots.draw_supply(tmp_path, ["tt", "ss_hot"], SUPPLIES, tmp_path / "p.png", "pa405")
    assert saved["title"].endswith(", schematic")
    assert "-7 dBm available at 403.5 MHz into 50 ohm" in saved["caption"]
    assert saved["caption"].startswith("signoff sim signoff/pa405.toml pa --corner tt,ss_hot")
    assert saved["lines"][0] == pytest.approx([8.0, 8.6, 9.2, 9.8, 10.4])
    assert saved["lines"][1] == pytest.approx([7.0, 7.6, 8.2, 8.8, 9.4])
    assert "supply ss_hot 1.08 V: 7.00 dBm, 36.0%" in capsys.readouterr().out
    plt.close("all")


def test_variant_supply_at_the_wrong_frequency_fails(tmp_path):
    print("supply of pa405: runs at 2.45 GHz fail")
    supply_runs(tmp_path, macro="pa405", f0=2.45e9)
    with pytest.raises(plots.PlotError, match="2.45 GHz, outside the MICS band"):
        plots.draw_supply(tmp_path, ["tt", "ss_hot"], SUPPLIES, tmp_path / "p.png", "pa405")


def test_supply_without_wave_fails(tmp_path):
    supply_runs(tmp_path, macro="pa405")
    (tmp_path / "spec" / "pa" / "tt_code_4.0_vdd_1.2" / "pa_wave.txt").unlink()
    with pytest.raises(plots.PlotError, match="pa_wave.txt: missing"):
        plots.draw_supply(tmp_path, ["tt", "ss_hot"], SUPPLIES, tmp_path / "p.png", "pa405")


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


def band_runs(out, frequencies, offset=7.0, macro="pa"):
    for freq in frequencies:
        pout = 10 + 1e-9 * (freq - F0[macro])
        make_run(out, "band", f"tt_code_4.0_freq_{float(freq)}",
                 {"freq_ghz": freq / 1e9, "pout_dbm": pout, "gain_db": pout + offset}, cells=CELLS[macro])


MICS = [402e6, 402.5e6, 403e6, 403.5e6, 404e6, 404.5e6, 405e6]


def test_variant_band_in_mhz(tmp_path, monkeypatch):
    print("band of pa405: seven runs across 402 to 405 MHz drawn in MHz at their output power")
    band_runs(tmp_path, MICS, macro="pa405")
    saved = {}

    def keep(figure, title, caption, path):
        axes = figure.axes[0]
        saved.update(title=title, caption=caption, xlabel=axes.get_xlabel(),
                     x=axes.lines[0].get_xdata().tolist(), y=axes.lines[0].get_ydata().tolist())

    monkeypatch.setattr(plots, "save", keep)
    plots.draw_band(tmp_path, "tt", [f"{f:g}" for f in MICS], tmp_path / "b.png", "pa405")
    assert saved["xlabel"] == "Frequency (MHz)"
    assert saved["x"] == pytest.approx([402, 402.5, 403, 403.5, 404, 404.5, 405])
    assert saved["y"] == pytest.approx([10 - 1.5e-3, 10 - 1e-3, 10 - 0.5e-3, 10, 10 + 0.5e-3, 10 + 1e-3, 10 + 1.5e-3])
    assert saved["title"] == "Output power and gain across the MICS band, schematic"
    assert saved["caption"].startswith("signoff sim benches/plots_pa405.toml band --corner tt")
    plt.close("all")


def test_variant_band_wrong_frequency_or_short_fails(tmp_path):
    print("band of pa405: a run at 2.45 GHz, or runs short of 405 MHz, fail")
    band_runs(tmp_path, MICS[:-1], macro="pa405")
    names = [f"{f:g}" for f in MICS[:-1]]
    with pytest.raises(plots.PlotError, match="not the whole MICS band"):
        plots.draw_band(tmp_path, "tt", names, tmp_path / "b.png", "pa405")
    folder = tmp_path / "spec" / "band" / "tt_code_4.0_freq_403500000.0"
    (folder / "post.log").write_text("freq_ghz = 2.45\npout_dbm = 10\ngain_db = 17\n")
    with pytest.raises(plots.PlotError, match="not 4.035e"):
        plots.draw_band(tmp_path, "tt", names, tmp_path / "b.png", "pa405")


def test_variant_band_missing_run_fails(tmp_path):
    band_runs(tmp_path, [f for f in MICS if f != 404e6], macro="pa405")
    with pytest.raises(plots.PlotError, match="tt_code_4.0_freq_404000000.0: no run"):
        plots.draw_band(tmp_path, "tt", [f"{f:g}" for f in MICS], tmp_path / "b.png", "pa405")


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
    with pytest.raises(plots.PlotError, match="not the whole 2.4 GHz ISM band"):
        plots.draw_band(tmp_path, "tt", ["2.4e9", "2.45e9"], tmp_path / "band.png")


def test_band_gain_not_tracking_power_fails(tmp_path):
    print("band: gain that does not sit one drive level above power fails")
    frequencies = [2.4e9, 2.4835e9]
    band_runs(tmp_path, frequencies)
    folder = tmp_path / "spec" / "band" / "tt_code_4.0_freq_2483500000.0"
    (folder / "post.log").write_text("freq_ghz = 2.4835\npout_dbm = 10\ngain_db = 3\n")
    with pytest.raises(plots.PlotError, match="available power"):
        plots.draw_band(tmp_path, "tt", ["2.4e9", "2.4835e9"], tmp_path / "band.png")


def stab_run(out, corner, mu_min, start=0.1e9, macro="pa", f0=None, file_start=None):
    folder = make_run(out, "stab", f"{corner}_code_4.0", {"mu_min": mu_min, "mu_min_ghz": 10},
                      cells=CELLS[macro])
    write(folder / "stab_op.txt", "pin_vss", np.zeros(1),
          {"bias_code": np.full(1, 4.0), "f0": np.full(1, f0 or F0[macro]),
           "sweep_start": np.full(1, start), "sweep_stop": np.full(1, 10e9)})
    freq = np.logspace(np.log10(file_start or start), 10, 21)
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
    with pytest.raises(plots.PlotError, match="not all of 0.1 to 10 GHz"):
        plots.draw_mu(tmp_path, ["tt"], tmp_path / "mu.png")
    with pytest.raises(plots.PlotError, match="ff_cold"):
        plots.draw_mu(tmp_path, ["ff_cold"], tmp_path / "mu.png")


def test_mu_file_short_of_the_bench_sweep_fails(tmp_path):
    stab_run(tmp_path, "tt", 1.25, file_start=1e9)
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.draw_mu(tmp_path, ["tt"], tmp_path / "mu.png")


def test_variant_mu_from_10_mhz(tmp_path, capsys, monkeypatch):
    print("mu of pa405: two corners from 10 MHz, least 1.25 each, titled 10 MHz to 10 GHz")
    for corner in ("tt", "ff_hot"):
        stab_run(tmp_path, corner, 1.25, start=10e6, macro="pa405")
    saved = {}
    monkeypatch.setattr(plots, "save", lambda figure, title, caption, path: saved.update(
        title=title, caption=caption, ticks=list(figure.axes[0].get_xticks())))
    plots.draw_mu(tmp_path, ["tt", "ff_hot"], tmp_path / "mu.png", "pa405")
    assert saved["title"] == "Edwards-Sinsky mu, 10 MHz to 10 GHz, schematic"
    assert saved["ticks"] == pytest.approx([0.01, 0.03, 0.1, 0.3, 1, 3, 10])
    assert saved["caption"].startswith("signoff sim signoff/pa405.toml stab --corner tt,ff_hot")
    assert "mu ff_hot: least 1.2500 at" in capsys.readouterr().out
    plt.close("all")


def test_variant_mu_swept_from_100_mhz_or_at_2450_mhz_fails(tmp_path):
    print("mu of pa405: a sweep from 100 MHz, or a run at 2.45 GHz, fail")
    stab_run(tmp_path / "short", "tt", 1.25, start=0.1e9, macro="pa405")
    with pytest.raises(plots.PlotError, match="not all of 10 MHz to 10 GHz"):
        plots.draw_mu(tmp_path / "short", ["tt"], tmp_path / "mu.png", "pa405")
    stab_run(tmp_path / "other", "tt", 1.25, start=10e6, macro="pa405", f0=2.45e9)
    with pytest.raises(plots.PlotError, match="outside the MICS band"):
        plots.draw_mu(tmp_path / "other", ["tt"], tmp_path / "mu.png", "pa405")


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


def sweep_row(available, pout, source):
    return (f"{available},{available - 0.2},{pout},{pout - available},3,22,25,45,40,"
            + "0.5," * 12 + f"0.5,m1_vds_peak,{source}\n")


def records(out, macro="pa", curve=True):
    """A records folder of one corner, tt, as signoff sim leaves it for the model bench."""
    netlists = out / "netlists"
    netlists.mkdir(parents=True)
    if macro == "pa":
        (netlists / "pa_core.spice").write_text("* pa_core, extracted by the project\n.subckt pa_core a\n")
    else:
        for name in ("pa_bias", "pa_decap", "pa405_imatch", "pa405_driver", "pa405_stage", "pa405_omatch"):
            (netlists / f"{name}.schematic.spice").write_text(f".subckt {name} a\n")
    (netlists / "sg13g2_inv_1.spice").write_text("* sg13g2_inv_1, extracted by Magic\n")
    folder = out / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "sweep.csv").write_text(",".join(plots.SWEEP_HEADER) + "\n" + sweep_row(-13, 5, "sweep")
                                      + sweep_row(-10, 7.5, "sweep") + sweep_row(-7, 9.3, "rated"))
    if curve:
        (folder / "model_curve.csv").write_text(",".join(plots.CURVE_HEADER) + "\n-13,5,18,3,30\n-10,7.5,17.5,4,38\n")


def test_drive_missing_model_curve_fails(tmp_path):
    print("drive: a corner without model_curve.csv fails")
    records(tmp_path, curve=False)
    with pytest.raises(plots.PlotError, match="model_curve.csv"):
        plots.draw_drive(tmp_path, ["tt"], tmp_path / "drive.png")


def test_drive_of_the_variant_from_its_records(tmp_path, monkeypatch):
    print("drive of pa405: schematic leaves named in the title, the transistor points as the sweep gives them")
    records(tmp_path, macro="pa405")
    saved = {}

    def keep(figure, title, caption, path):
        power = figure.axes[0]
        saved.update(title=title, caption=caption, points=[line.get_ydata().tolist() for line in power.lines])

    monkeypatch.setattr(plots, "save", keep)
    plots.draw_drive(tmp_path, ["tt"], tmp_path / "drive.png", "pa405")
    assert saved["title"] == "Drive sweep: transistors (schematic) and the fitted model"
    assert saved["caption"].startswith(f"model bench runs of signoff/pa405.toml in {tmp_path}, tt")
    assert saved["points"][0] == pytest.approx([5, 7.5])
    assert saved["points"][1] == pytest.approx([9.3])
    assert saved["points"][2] == pytest.approx([5, 7.5])
    plt.close("all")


def test_drive_of_the_other_macro_fails(tmp_path):
    print("drive: records of the 2.4 GHz macro drawn as pa405 fail, and a folder without netlists fails")
    records(tmp_path)
    with pytest.raises(plots.PlotError, match="simulate pa, not pa405"):
        plots.draw_drive(tmp_path, ["tt"], tmp_path / "drive.png", "pa405")
    with pytest.raises(plots.PlotError, match="netlists: no such folder"):
        plots.draw_drive(tmp_path / "spec", ["tt"], tmp_path / "drive.png", "pa405")


def test_spectrum_of_a_macro_without_a_mask_fails(tmp_path):
    print("spectrum: a macro with no mask set is not drawn")
    offsets = np.arange(-5e6, 5e6 + 1, 1e5)
    with pytest.raises(plots.PlotError, match="no relative mask is set for the records of pa_none"):
        plots.draw_spectrum(spectrum_file(tmp_path / "a.csv", offsets), "tt", tmp_path / "s.png", "pa_none")


def test_spectrum_of_pa405_against_its_channel(tmp_path, capsys):
    print("spectrum: pa405 draws in kHz around 403.5 MHz; a record short of +-150 kHz fails")
    offsets = np.arange(-400e3, 400e3 + 1, 1e3)
    png = tmp_path / "spectrum.png"
    plots.draw_spectrum(spectrum_file(tmp_path / "a.csv", offsets, carrier=403.5e6, edge=100e3), "tt", png, "pa405")
    assert "highest -30.00 dB beyond the mask edge" in capsys.readouterr().out
    with pytest.raises(plots.PlotError, match="does not reach the mask at \\+-150 kHz"):
        plots.draw_spectrum(spectrum_file(tmp_path / "b.csv", offsets / 4, carrier=403.5e6), "tt", png, "pa405")


def spectrum_file(path, offsets, carrier=0.0, peak=0.0, edge=1e6):
    density = np.where(np.abs(offsets) <= edge, peak, -30.0)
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
