"""Model bench: decks, drive sweep and stress limit"""

import csv
import json
import re
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
import pa_model  # noqa: E402
import plots  # noqa: E402
from pa_model import AmAm, AmPm, PaModel, Supply  # noqa: E402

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
    sources = re.findall(r"^vsrc src 0 dc 0 sin\(0 (\S+) \{f0\} 10n\)$", deck, re.M)
    print(f"sources in the deck: {sources}")
    assert [float(v) for v in sources] == [pytest.approx(0.3990, abs=3e-4)]
    assert re.search(r"^tran 1p \$&drive_stop 0 \$&model_step$", deck, re.M)
    assert deck.splitlines()[0] == TEMPLATE.splitlines()[0]
    assert deck.splitlines()[1] == ".include /h/header.spice"
    assert deck.splitlines()[2] == f".include {tmp_path / 'cells.spice'}"

    # the deck's own levels are read in, its copy of the core is not
    assert re.search(r"^\.subckt pa_top ", deck, re.M)
    assert re.search(r"^\.subckt dut ", deck, re.M)
    assert re.search(r"^\.subckt package ", deck, re.M)
    assert not re.search(r"^\.subckt pa_core ", deck, re.M)
    assert [line for line in deck.splitlines() if line.startswith(".include")][2:] == []


def test_deck_keeps_a_level_that_the_netlist_lacks(tmp_path):
    deck = model.drive_deck(TEMPLATE, -7.0, "/h/header.spice", netlist(tmp_path, ("sg13g2_inv_1",)))
    assert re.search(r"^\.subckt pa_core ", deck, re.M)


def test_includes_are_read_from_their_own_folder(tmp_path):
    print("includes: a.spice reads sub/b.spice, which reads ../c.spice with a cell and ../d.spice without")
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "b.spice").write_text(".include ../c.spice\n.include ../d.spice\n.subckt b x\n.ends b\n")
    (tmp_path / "c.spice").write_text(".subckt cell x\n.ends cell\n")
    (tmp_path / "d.spice").write_text(".subckt d x\n.ends d\n")
    text = model.read_includes(".include sub/b.spice\nr1 a 0 1\n", tmp_path, {"cell"})
    print(text)
    assert ".subckt b x" in text and ".subckt d x" in text and "r1 a 0 1" in text
    assert ".subckt cell" not in text and ".include" not in text
    assert "../c.spice is in the netlist under test" in text


def test_missing_include_fails(tmp_path):
    print("includes: a file that is not there must fail")
    with pytest.raises(OSError):
        model.read_includes(".include absent.spice\n", tmp_path, set())


@pytest.mark.parametrize("damage", ["no source", "two sources", "no transient"])
def test_deck_refuses_a_template_it_cannot_scale(tmp_path, damage):
    template = {
        "no source": TEMPLATE.replace("vsrc src 0 dc 0 sin(", "vsrc src 0 dc 0 pulse("),
        "two sources": TEMPLATE + "vsrc src 0 dc 0 sin(0 0.1 {f0} 10n)\n",
        "no transient": re.sub(r"(?m)^tran .*$", "op", TEMPLATE),
    }[damage]
    print(f"broken template: {damage}")
    with pytest.raises(ValueError):
        model.drive_deck(template, -7.0, "/h/header.spice", netlist(tmp_path))


# Stress limit of the drive sweep

def peaks(**values):
    """Twelve stress peaks at 0.5 V, with the given ones raised."""
    table = {name: 0.5 for name in model.STRESS_NAMES}
    table.update({f"{name}_peak": value for name, value in values.items()})
    return table


def fake_figures(level, stress):
    return {"available_dbm": level, "pout_dbm": level + 16.0, "gain_db": 16.0, "stress": stress}


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_worst_stress_picks_the_highest_in_either_order(order):
    items = [("m2_vds_peak", 1.21), ("m3_vgs_peak", 1.47), ("m1_vgd_peak", 1.33)]
    if order == "backward":
        items.reverse()
    name, value = model.worst_stress(dict(items))
    print(f"{order}: worst {name} at {value} V")
    assert (name, value) == ("m3_vgs_peak", 1.47)


@pytest.mark.parametrize("stress", [{}, {"m1_vds_peak": float("nan")}, {"m1_vds_peak": "1.2 V"},
                                    {"m1_vds_peak": -0.3}])
def test_worst_stress_refuses_garbled_peaks(stress):
    print(f"garbled peaks: {stress}")
    with pytest.raises(ValueError):
        model.worst_stress(stress)


def sweep_of(table, jobs=1, always=()):
    """run_sweep over levels whose stress peaks come from table, with the levels started and stopped."""
    started, stopped = [], []

    def run(level):
        started.append(level)
        return fake_figures(level, table[level])

    figures, end = model.run_sweep(sorted(table), run, stopped.append, jobs, always)
    return figures, end, started, stopped


@pytest.mark.parametrize("order", ["m2 first", "m3 first"])
def test_sweep_ends_at_the_first_level_at_the_limit(order):
    # the worst of two unequal peaks ends the sweep at -2 dBm, exactly at 1.5 V
    pair = [("m2_vds", 1.32), ("m3_vgs", 1.5)]
    if order == "m3 first":
        pair.reverse()
    table = {-8.0: peaks(m3_vgs=1.1), -4.0: peaks(m3_vgs=1.3, m2_vds=1.2), -2.0: peaks(**dict(pair)),
             0.0: peaks(m3_vgs=1.62), 2.0: peaks(m3_vgs=1.4)}
    figures, end, started, stopped = sweep_of(table)
    print(f"{order}: end {end} dBm, started {started}, kept {sorted(figures)}")
    assert end == -2.0
    assert started == [-8.0, -4.0, -2.0]
    assert sorted(figures) == [-8.0, -4.0, -2.0]


def test_sweep_past_a_lower_peak_still_ends_at_the_first():
    # a lower peak above the first level at the limit does not reopen the sweep
    table = {-6.0: peaks(m1_vgd=1.2), -4.0: peaks(m1_vgd=1.51), -2.0: peaks(m1_vgd=1.45), 0.0: peaks(m1_vgd=1.3)}
    figures, end, started, _ = sweep_of(table, jobs=2)
    print(f"end {end} dBm, started {started}, kept {sorted(figures)}")
    assert end == -4.0
    assert sorted(figures) == [-6.0, -4.0]
    assert max(started) <= -2.0


def test_sweep_runs_the_rated_level_past_the_end():
    table = {-12.0: peaks(), -10.0: peaks(m4_vds=1.55), -7.0: peaks(m4_vds=1.7), -4.0: peaks(m4_vds=1.8)}
    figures, end, started, _ = sweep_of(table, always=(-7.0,))
    print(f"end {end} dBm, started {started}, kept {sorted(figures)}")
    assert end == -10.0
    assert started == [-12.0, -10.0, -7.0]
    assert sorted(figures) == [-12.0, -10.0, -7.0]


def test_sweep_under_the_limit_runs_every_level():
    table = {level: peaks(m2_vds=1.0 + 0.01 * index) for index, level in enumerate((-9.0, -5.0, -1.0, 2.0))}
    figures, end, started, stopped = sweep_of(table, jobs=2)
    print(f"end {end}, kept {sorted(figures)}")
    assert end is None
    assert sorted(figures) == sorted(started) == [-9.0, -5.0, -1.0, 2.0]
    assert stopped == []


def test_sweep_stops_a_run_in_flight_past_the_end():
    # -2 dBm is held until -4 dBm, at the limit, has returned
    returned = threading.Event()
    stopped = []

    def run(level):
        if level == -2.0:
            returned.wait()
            return fake_figures(level, peaks(m3_vgs=1.2))
        figures = fake_figures(level, peaks(m3_vgs=1.6 if level == -4.0 else 1.1))
        if level == -4.0:
            returned.set()
        return figures

    figures, end = model.run_sweep([-8.0, -6.0, -4.0, -2.0, 0.0], run, stopped.append, jobs=2)
    print(f"end {end} dBm, kept {sorted(figures)}, stopped {stopped}")
    assert end == -4.0
    assert sorted(figures) == [-8.0, -6.0, -4.0]
    assert set(stopped) <= {-2.0}


def test_sweep_fails_on_a_run_that_counts():
    def run(level):
        if level == -6.0:
            raise RuntimeError("ngspice failed")
        return fake_figures(level, peaks())

    print("a failed run below the end fails the sweep")
    with pytest.raises(RuntimeError):
        model.run_sweep([-8.0, -6.0, -4.0], run, lambda level: None, jobs=2)


def test_sweep_drops_a_failed_run_past_the_end():
    def run(level):
        if level == -2.0:
            raise RuntimeError("ngspice failed")
        return fake_figures(level, peaks(m2_vds=1.6 if level == -4.0 else 1.0))

    figures, end = model.run_sweep([-8.0, -6.0, -4.0, -2.0], run, lambda level: None, jobs=2)
    print(f"end {end} dBm, kept {sorted(figures)}")
    assert end == -4.0
    assert sorted(figures) == [-8.0, -6.0, -4.0]


def test_sweep_fails_on_a_run_without_stress_peaks():
    def run(level):
        return {"pout_dbm": level + 16.0}

    print("a run without stress peaks fails the sweep")
    with pytest.raises(KeyError):
        model.run_sweep([-8.0, -6.0], run, lambda level: None, jobs=1)


def test_fit_needs_six_levels_under_the_limit():
    levels = [-25.0, -20.0, -16.0, -13.0, -11.0, -9.0, -8.0, -5.5]
    assert model.fit_levels(levels, -8.0) == levels[:6]
    assert model.fit_levels(levels, None) == levels
    print("five levels under the limit fail")
    with pytest.raises(model.SweepError):
        model.fit_levels(levels, -9.0)


# Output power at the stress limit

@pytest.mark.parametrize("order", ["forward", "backward"])
def test_stress_limit_point_known_answer(order):
    # the worst peak goes from 1.45 V (M3) to 1.65 V (M2): a quarter of the way from -2 to 0 dBm
    under = {"available_dbm": -2.0, "pout_dbm": 9.0, "stress": peaks(m3_vgs=1.45, m2_vds=1.30)}
    over = {"available_dbm": 0.0, "pout_dbm": 10.0, "stress": peaks(m3_vgs=1.60, m2_vds=1.65)}
    if order == "backward":
        for run in (under, over):
            run["stress"] = dict(reversed(list(run["stress"].items())))
    level, pout = model.stress_limit_point(under, over)
    print(f"{order}: stress limit at {level:.3f} dBm in, {pout:.3f} dBm out; expect -1.5 and 9.25")
    assert level == pytest.approx(-1.5, abs=1e-9)
    assert pout == pytest.approx(9.25, abs=1e-9)


@pytest.mark.parametrize("damage", ["swapped", "no crossing", "both over", "nan power", "no stress"])
def test_stress_limit_point_refuses_what_does_not_cross(damage):
    under = {"available_dbm": -2.0, "pout_dbm": 9.0, "stress": peaks(m3_vgs=1.45)}
    over = {"available_dbm": 0.0, "pout_dbm": 10.0, "stress": peaks(m3_vgs=1.65)}
    if damage == "swapped":
        under, over = over, under
    elif damage == "no crossing":
        over["stress"] = peaks(m3_vgs=1.49)
    elif damage == "both over":
        under["stress"] = peaks(m3_vgs=1.5)
    elif damage == "nan power":
        over["pout_dbm"] = float("nan")
    else:
        del over["stress"]
    print(f"broken pair of runs: {damage}")
    with pytest.raises((ValueError, KeyError)):
        model.stress_limit_point(under, over)


class Compressed:
    """A fitted model stand-in whose gain falls 1 dB below its peak at -6 dBm"""

    def p1db_dbm(self):
        return -6.0

    def pout_dbm(self, level):
        return level + 15.5


class Uncompressed:
    """A model stand-in fitted up to -4 dBm whose gain stays within 1 dB of its 17 dB peak"""

    fit_range = (pa_model.dbm_to_amplitude(-25.0), pa_model.dbm_to_amplitude(-4.0))

    def p1db_dbm(self):
        raise pa_model.NoCompression("gain stays within 1 dB of its peak up to -2.00 dBm")

    def gain_peak_db(self):
        return 17.0


def limit_runs(over_pout):
    """Runs at -2 dBm (gain 16.5 dB, 1.45 V) and 0 dBm (1.65 V) with this output power."""
    return {-4.0: {"available_dbm": -4.0, "pout_dbm": 12.7, "gain_db": 16.7, "stress": peaks(m3_vgs=1.3)},
            -2.0: {"available_dbm": -2.0, "pout_dbm": 14.5, "gain_db": 16.5, "stress": peaks(m3_vgs=1.45)},
            0.0: {"available_dbm": 0.0, "pout_dbm": over_pout, "gain_db": over_pout, "stress": peaks(m1_vgd=1.65)}}


def test_compression_inside_the_fit_is_the_model_point():
    point = model.compression(Compressed(), limit_runs(16.4), 0.0)
    print(f"compressed model: {point}")
    assert point == {"p1db_in_dbm": -6.0, "p1db_out_dbm": 9.5, "p1db_at_stress_limit": 0.0}


def test_compression_past_the_fit_gives_the_stress_limit():
    # a quarter of the way from -2 to 0 dBm: 14.5 + 0.25 * 1.9 dBm out, gain 16.475 dB
    point = model.compression(Uncompressed(), limit_runs(16.4), 0.0)
    print(f"sweep ended at the stress limit: {point}")
    assert point["p1db_at_stress_limit"] == 1.0
    assert point["p1db_in_dbm"] == pytest.approx(-1.5, abs=1e-9)
    assert point["p1db_out_dbm"] == pytest.approx(14.975, abs=1e-9)


def test_compression_between_the_fit_and_the_stress_limit():
    # gain 16.5 dB at -2 dBm and 15.875 dB at the limit (-1.5 dBm): 16 dB at -1.6 dBm
    point = model.compression(Uncompressed(), limit_runs(14.0), 0.0)
    print(f"compression before the stress limit: {point}")
    assert point["p1db_at_stress_limit"] == 0.0
    assert point["p1db_in_dbm"] == pytest.approx(-1.6, abs=1e-9)
    assert point["p1db_out_dbm"] == pytest.approx(14.4, abs=1e-9)


def test_neither_compression_nor_stress_limit_fails():
    print("no compression and no level at the stress limit: no figure")
    with pytest.raises(model.SweepError):
        model.compression(Uncompressed(), limit_runs(16.4), None)


def test_transistors_compressed_inside_the_fit_fail():
    runs = limit_runs(14.0)
    runs[-4.0]["gain_db"] = 15.9
    print("transistors 1 dB below the model's peak at the last fitted level: no figure")
    with pytest.raises(model.SweepError, match="inside the fit"):
        model.compression(Uncompressed(), runs, 0.0)


def test_compression_at_a_run_past_the_fit():
    # gain 16.7 dB at -4 dBm (fitted) and 15.9 dB at -2 dBm (past the fit): 16 dB at -2.25 dBm
    runs = limit_runs(14.0)
    runs[-2.0]["gain_db"] = 15.9
    point = model.compression(Uncompressed(), runs, 0.0)
    print(f"compression between the fit's top and the next run: {point}")
    assert point["p1db_at_stress_limit"] == 0.0
    assert point["p1db_in_dbm"] == pytest.approx(-2.25, abs=1e-9)
    assert point["p1db_out_dbm"] == pytest.approx(13.75, abs=1e-9)


def test_compression_takes_the_first_crossing():
    # both the run at -2 dBm and the stress limit lie under 16 dB: the first crossing counts
    runs = limit_runs(13.0)
    runs[-2.0]["gain_db"] = 15.9
    point = model.compression(Uncompressed(), runs, 0.0)
    print(f"two levels under the threshold: {point}")
    assert point["p1db_in_dbm"] == pytest.approx(-2.25, abs=1e-9)


# Sweep table

def test_sweep_table_carries_the_stress_peaks(tmp_path):
    base = {"pin_dbm": -7.2, "pout_dbm": 9.0, "gain_db": 16.0, "phase_deg": 3.0, "pdc_pa_mw": 20.0,
            "pdc_total_mw": 24.0, "de_pct": 40.0, "pae_pct": 35.0}
    rows = [{"available_dbm": 0.0, **base, "stress": peaks(m1_vgd=1.52, m3_vgs=1.48), "source": "over_limit"},
            {"available_dbm": -7.0, **base, "stress": peaks(m3_vgs=1.15), "source": "rated"}]
    model.write_sweep(tmp_path / "sweep.csv", rows)
    table = plots.read_table(tmp_path / "sweep.csv", plots.SWEEP_HEADER)
    print(f"sweep.csv: {[(row['available_dbm'], row['worst_peak'], row['worst_peak_v']) for row in table]}")
    assert [row["available_dbm"] for row in table] == [-7.0, 0.0]
    assert [row["worst_peak"] for row in table] == ["m3_vgs_peak", "m1_vgd_peak"]
    assert [row["worst_peak_v"] for row in table] == [1.15, 1.52]
    assert table[1]["m3_vgs_peak"] == 1.48
    assert [row["source"] for row in table] == ["rated", "over_limit"]


# Whole bench on synthetic runs

def header(tmp_path, variant):
    """A header like signoff's, with a kit line and the configuration's variant include."""
    path = tmp_path / "header.spice"
    path.write_text(f'* tt\n.lib /opt/pdk/models.lib mos_tt\n.param vdd=1.2\n'
                    f'.include "{ROOT / "benches" / variant}"\n')
    return path


def synthetic_bench(tmp_path, monkeypatch, truth, stress_of, variant="variant_pa.spice"):
    """Run the model bench's main on runs drawn from a known model, with M3's Vgs peak from stress_of."""
    def simulate(folder, deck, level, processes):
        a = pa_model.dbm_to_amplitude(level)
        b = truth.am_am(a)
        pout, supply = float(pa_model.amplitude_to_dbm(b)), float(truth.supply(b))
        return {"pout_dbm": pout, "gain_db": pout - level, "pin_dbm": level - 0.05, "mismatch_db": 0.05,
                "phase_deg": float(truth.am_pm(a)) - 40.0, "pdc_pa_mw": 1e3 * supply,
                "pdc_total_mw": 1e3 * supply + 3.0, "de_pct": 100 * b ** 2 / supply,
                "pae_pct": 90 * b ** 2 / supply, "h2_dbc": -20.0, "h3_dbc": -30.0, "iq_pa_ma": 3.0,
                "stress": peaks(m3_vgs=stress_of(level), m2_vds=0.9)}

    monkeypatch.setattr(model, "simulate", simulate)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path, variant)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    model.main()


def late_compression():
    return PaModel(AmAm(gain=9.5, expansion=2.5, a_expand=0.01, b_sat=3.0, knee=1.3),
                   AmPm(9.0, 0.004, -15.0, 0.01), Supply(2.5e-3, 0.12, 0.9), (1e-3, 1e-2))


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_bench_at_the_stress_limit(tmp_path, monkeypatch, capsys):
    # M3's peak rises 0.06 V per dB: 1.48 V at -2 dBm, 1.6 V at 0 dBm, so 1.5 V at -5/3 dBm
    truth = late_compression()
    synthetic_bench(tmp_path, monkeypatch, truth, lambda level: 1.6 + 0.06 * level)
    figures = printed(capsys.readouterr().out)
    low, high = (float(pa_model.amplitude_to_dbm(truth.am_am(pa_model.dbm_to_amplitude(x)))) for x in (-2.0, 0.0))
    expected = low + (high - low) / 6
    print(f"bench: p1db_out_dbm {figures['p1db_out_dbm']:.4f}, expect {expected:.4f} at the stress limit")
    assert figures["p1db_at_stress_limit"] == 1.0
    assert figures["p1db_in_dbm"] == pytest.approx(-2.0 + 2.0 / 6, abs=1e-4)
    assert figures["p1db_out_dbm"] == pytest.approx(expected, abs=1e-4)
    assert figures["fit_levels"] == 10
    assert figures["fit_top_dbm"] == -2.0
    assert figures["fit_stress_peak_v"] == pytest.approx(1.48, abs=1e-9)
    with open(tmp_path / "sweep.csv", newline="") as file:
        rows = [(row["available_dbm"], row["source"]) for row in csv.DictReader(file)]
    print(f"sweep.csv: {rows}")
    assert [level for level, _ in rows] == ["-25", "-20", "-16", "-13", "-11", "-9", "-8", "-7",
                                            "-5.5", "-4", "-2", "0"]
    assert [(level, kind) for level, kind in rows if kind != "sweep"] == [("-7", "rated"), ("0", "over_limit")]


def test_bench_without_compression_or_stress_limit_fails(tmp_path, monkeypatch):
    print("no compression up to +2 dBm and every peak under 1.5 V: the bench fails")
    with pytest.raises(model.SweepError, match="no 1 dB compression point"):
        synthetic_bench(tmp_path, monkeypatch, late_compression(), lambda level: 1.2)


def test_bench_with_five_levels_under_the_limit_fails(tmp_path, monkeypatch):
    print("the stress limit at -11 dBm leaves five levels for the fit: the bench fails")
    with pytest.raises(model.SweepError, match="the fit needs 6"):
        synthetic_bench(tmp_path, monkeypatch, late_compression(), lambda level: 1.6 if level >= -11 else 1.0)
    assert "over_limit" in (tmp_path / "sweep.csv").read_text()


@pytest.mark.parametrize("variant, key, f0", [("variant_pa.spice", "oqpsk", 2.45e9),
                                              ("variant_pa405.spice", "mics", 403.5e6)])
def test_bench_takes_the_record_of_its_carrier(tmp_path, monkeypatch, capsys, variant, key, f0):
    synthetic_bench(tmp_path, monkeypatch, late_compression(), lambda level: 1.6 + 0.06 * level, variant)
    figures = printed(capsys.readouterr().out)
    short = sorted(name for name in figures if name.startswith(("oqpsk_", "mics_")))
    print(f"{variant}: {short}")
    names = {"oqpsk": ["acpr_lower_dbc", "acpr_upper_dbc", "acpr_dbc", "mask_margin_db"],
             "mics": ["out_of_channel_dbc", "margin_db"]}[key]
    expected = [f"{key}_{name}" for name in names] + [f"{key}_bl_{name}" for name in names]
    assert short == sorted(expected + [f"{key}_bl_above_fit_pct"])
    saved = json.loads((tmp_path / "model.json").read_text())
    assert (saved["f0_hz"], saved["netlist"], saved["corner"]) == (f0, "schematic", "tt")


def test_bench_refuses_a_carrier_in_no_band(tmp_path, monkeypatch):
    variant = tmp_path / "variant_odd.spice"
    variant.write_text(".param f0 = 915e6\n")
    print("a carrier at 915 MHz has no record: the bench fails before any run")
    with pytest.raises(ValueError, match="915"):
        synthetic_bench(tmp_path, monkeypatch, late_compression(), lambda level: 1.2, variant)
    assert not (tmp_path / "sweep.csv").exists()


# Netlist kind and carrier

INVERTER = "* sg13g2_inv_1, extracted by Magic\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends sg13g2_inv_1\n"
LEAVES = ("pa405_imatch", "pa405_driver", "pa405_stage", "pa405_omatch", "pa_bias", "pa_decap")


def leaves(extracted=()):
    return "".join((f"* {cell}, extracted by the project\n" if cell in extracted else f"** sch_path: {cell}.sch\n")
                   + f".subckt {cell} a b\n.ends\n" for cell in LEAVES)


@pytest.mark.parametrize("text, kind", [
    ("* The cells of bench model\n* pa_core, extracted by the project\n* pa_core\n.subckt pa_core a b\n.ends\n"
     + INVERTER, "extracted"),
    (INVERTER + "* pa405_core, extracted by the project\n.subckt pa405_core a b\n.ends\n", "extracted"),
    (INVERTER + leaves(), "schematic"),
    (leaves() + INVERTER, "schematic"),
    (INVERTER + leaves(LEAVES), "extracted"),
    (INVERTER + leaves(("pa405_stage",)),
     "extracted pa405_stage, schematic pa405_imatch, pa405_driver, pa405_omatch, pa_bias, pa_decap"),
])
def test_netlist_kind(text, kind):
    found = model.netlist_kind(text)
    print(f"netlist kind: {found}")
    assert found == kind


@pytest.mark.parametrize("text", ["", INVERTER, "* pa_core, extracted by the project\n"])
def test_netlist_kind_refuses_a_netlist_without_the_macro(text):
    print(f"a netlist with no cell of the macro must fail: {text!r}")
    with pytest.raises(ValueError):
        model.netlist_kind(text)


@pytest.mark.parametrize("variant, f0", [("variant_pa.spice", 2.45e9), ("variant_pa405.spice", 403.5e6)])
def test_header_param_reads_the_variant_include(tmp_path, variant, f0):
    value = model.header_param(header(tmp_path, variant), "f0")
    print(f"{variant}: f0 {value:g} Hz")
    assert value == f0


@pytest.mark.parametrize("text, value", [("2.45g", 2.45e9), ("403.5MEG", 403.5e6), ("-7", -7.0), ("40p", 40e-12),
                                         (".5e3", 500.0)])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("body", ["", ".param f0 = 2.45e9\n.param f0 = 403.5e6\n", ".param f0 = {fc}\n",
                                  ".param f0 = 403.5x6\n"])
def test_header_param_refuses_a_missing_twice_or_garbled_value(tmp_path, body):
    (tmp_path / "variant.spice").write_text(body)
    path = tmp_path / "header.spice"
    path.write_text('.include "variant.spice"\n')
    print(f"variant include {body!r} must fail")
    with pytest.raises(ValueError):
        model.header_param(path, "f0")


def test_header_param_refuses_a_missing_include(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text('.include "absent.spice"\n')
    print("an include that is not there must fail")
    with pytest.raises(OSError):
        model.header_param(path, "f0")
