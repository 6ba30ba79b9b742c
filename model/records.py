#!/usr/bin/env python3
"""O-QPSK records through the amplifier model"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oqpsk  # noqa: E402
import spectrum  # noqa: E402

RATED_DRIVE_DBM = -7.0
RATED_POWER = 10 ** (RATED_DRIVE_DBM / 10) * 1e-3
SAMPLES_PER_CHIP = 16
SHORT_SYMBOLS = 200
LONG_SYMBOLS = 10000
SEED = 1

# Key prefix and band limit of each record
VARIANTS = (("", False), ("bl_", True))
VARIANT_NAMES = {"": "constant envelope", "bl_": "band-limited"}


class RecordError(Exception):
    pass


def fit_top(model):
    try:
        low, high = (float(value) for value in model.fit_range)
    except (TypeError, ValueError) as error:
        raise ValueError(f"model.fit_range is not a pair of numbers: {error}") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 <= low < high):
        raise ValueError(f"model.fit_range ({low}, {high}) is not a rising pair of finite amplitudes")
    return high


def drive(model, envelope):
    """Scale a unit-power record to rated drive and amplify it."""
    incident = math.sqrt(RATED_POWER) * envelope
    output = np.asarray(model.amplify(incident))
    if output.shape != incident.shape:
        raise ValueError(f"model returned shape {output.shape} for input {incident.shape}")
    if not np.all(np.isfinite(output)):
        raise ValueError("model returned non-finite samples")
    return incident, output


def spectrum_figures(freq, density):
    lower, upper = spectrum.acpr(freq, density)
    return {
        "acpr_lower_dbc": lower,
        "acpr_upper_dbc": upper,
        "acpr_dbc": spectrum.worst(lower, upper),
        "mask_margin_db": spectrum.mask_margin(freq, density),
    }


def variant_figures(model, envelope, sample_rate):
    """Figures of one record through the model, with the input and output densities."""
    incident, output = drive(model, envelope)
    freq, output_density = spectrum.psd(output, sample_rate)
    _, input_density = spectrum.psd(incident, sample_rate)
    figures = spectrum_figures(freq, output_density)
    figures["above_fit_pct"] = 100.0 * np.mean(np.abs(incident) > fit_top(model))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    return {name: float(value) for name, value in figures.items()}, (freq, input_density, output_density)


def short_record_figures(model, seed):
    """CI figures of a short record of each variant at rated drive."""
    figures = {}
    for prefix, band_limited in VARIANTS:
        envelope, sample_rate = oqpsk.record(SHORT_SYMBOLS, seed, SAMPLES_PER_CHIP, band_limited)
        values, _ = variant_figures(model, envelope, sample_rate)
        for name in ("acpr_lower_dbc", "acpr_upper_dbc", "acpr_dbc", "mask_margin_db"):
            figures[prefix + name] = values[name]
        if band_limited:
            figures["bl_above_fit_pct"] = values["above_fit_pct"]
    return figures


def read_runs(runs_dir):
    """Corner, run folder, netlist and JSON path of every model.json under runs_dir."""
    paths = sorted(Path(runs_dir).rglob("model.json"))
    if not paths:
        raise RecordError(f"no model.json under {runs_dir}")
    runs = {}
    for path in paths:
        try:
            data = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise RecordError(f"{path}: cannot read: {error}") from None
        if not isinstance(data, dict):
            raise RecordError(f"{path}: not a JSON object")
        for key in ("corner", "netlist"):
            if not isinstance(data.get(key), str) or not data[key]:
                raise RecordError(f"{path}: no '{key}' string")
        corner = data["corner"]
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", corner):
            raise RecordError(f"{path}: corner name {corner!r} cannot name a file")
        if corner in runs:
            raise RecordError(f"{path}: corner {corner} also in {runs[corner]['path']}")
        runs[corner] = {"path": path, "folder": path.parent, "netlist": data["netlist"]}
    return runs


def write_spectrum(path, freq, input_density, output_density):
    table = np.column_stack([freq, spectrum.relative_db(input_density), spectrum.relative_db(output_density)])
    np.savetxt(path, table, fmt=["%.1f", "%.3f", "%.3f"], delimiter=",",
               header="freq_hz,input_db,output_db", comments="")


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_page(path, runs_dir, symbols, seed, inputs, runs, results):
    title = "O-QPSK records through the amplifier model"
    edge = oqpsk.BAND_EDGE / 1e6
    lines = [
        title, "=" * len(title), "",
        f"This page is generated by ``model/records.py`` from the model bench's runs in ``{runs_dir}``. "
        "Edit the script, not the page.", "",
        f"Each corner's model is driven with IEEE 802.15.4 O-QPSK records of {symbols} random symbols "
        f"(seed {seed}) at 2 Mchip/s with half-sine chips, sampled at {SAMPLES_PER_CHIP} samples per chip. "
        f"The mean available input power is the rated drive of {RATED_DRIVE_DBM:g} dBm. "
        "The constant-envelope record is the standard's signal. "
        f"The band-limited record passes a linear-phase low-pass filter before the amplifier "
        f"(Blackman-windowed sinc, {oqpsk.FILTER_CHIPS} chips long, -6 dB at {edge:g} MHz), "
        f"so its envelope varies with a peak-to-average ratio of {inputs['bl_']['papr_db']:.2f} dB. "
        "Every figure on this page comes from the model, whose parameters were fitted to simulations "
        "of the netlist named for each corner.", "",
        "ACPR is the power in 2 MHz bands centred at -5 and +5 MHz, each against the 2 MHz band at the "
        "carrier, and the worst is the larger of the two. "
        "The mask margin is the distance below the relative limit of -20 dB beyond 3.5 MHz from the "
        "carrier, with the density measured in a 100 kHz resolution bandwidth against its peak "
        "(IEEE Standard for Low-Rate Wireless Networks (IEEE Std 802.15.4), O-QPSK PHY, transmit power "
        "spectral density mask). A negative margin is a miss. "
        "Input samples above the top of the model's fit range are extrapolated by the model, "
        "so their share is given with the figures.", "",
        "Sources", "-------", "",
    ]
    lines += list_table(["Corner", "Run folder", "Netlist"],
                        [[corner, f"``{run['folder']}``", f"``{run['netlist']}``"]
                         for corner, run in runs.items()], [1, 3, 3])
    lines += ["", "Results", "-------", ""]
    rows = []
    for corner in runs:
        for prefix, _ in VARIANTS:
            figures = results[corner][prefix]
            rows.append([corner, VARIANT_NAMES[prefix],
                         f"{figures['acpr_lower_dbc']:.1f}", f"{figures['acpr_upper_dbc']:.1f}",
                         f"{figures['acpr_dbc']:.1f}", f"{figures['mask_margin_db']:.1f}",
                         f"{figures['above_fit_pct']:.2f}",
                         "pass" if figures["mask_margin_db"] >= 0 else "miss"])
    lines += list_table(["Corner", "Record", "ACPR lower (dBc)", "ACPR upper (dBc)", "ACPR worst (dBc)",
                         "Mask margin (dB)", "Above fit range (%)", "Mask"], rows, [1, 2, 1, 1, 1, 1, 1, 1])
    lines += [
        "", "The input records alone, before the amplifier:", "",
    ]
    lines += list_table(["Record", "ACPR worst (dBc)", "Mask margin (dB)", "Peak-to-average (dB)"],
                        [[VARIANT_NAMES[prefix], f"{inputs[prefix]['acpr_dbc']:.1f}",
                          f"{inputs[prefix]['mask_margin_db']:.1f}", f"{inputs[prefix]['papr_db']:.2f}"]
                         for prefix, _ in VARIANTS], [2, 1, 1, 1])
    lines += [
        "", "Spectra", "-------", "",
        f"``{runs_dir}/spectrum_CORNER.csv`` holds the band-limited record's density at the input and at "
        "the output of each corner's model (columns freq_hz, input_db and output_db), in dB against "
        "each record's own peak, in a 100 kHz resolution bandwidth.", "",
    ]
    path.write_text("\n".join(lines))


def report(label, figures):
    verdict = "pass" if figures["mask_margin_db"] >= 0 else "MISS"
    print(f"records: {label}: acpr {figures['acpr_lower_dbc']:.1f} / {figures['acpr_upper_dbc']:.1f} dBc, "
          f"mask margin {figures['mask_margin_db']:.1f} dB ({verdict}), "
          f"above fit {figures['above_fit_pct']:.2f}%", flush=True)


def run_corner(model_class, corner, run, records, sample_rate):
    """Figures of both records at one corner, and the band-limited densities."""
    print(f"records: {corner}: {run['path']}", flush=True)
    try:
        model = model_class.load(run["path"])
        results = {}
        densities = {}
        for prefix, _ in VARIANTS:
            results[prefix], densities[prefix] = variant_figures(model, records[prefix], sample_rate)
            report(f"{corner} {VARIANT_NAMES[prefix]}", results[prefix])
    except (ValueError, OSError, KeyError, TypeError) as error:
        raise RecordError(f"{corner}: {error}") from None
    return results, densities["bl_"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long O-QPSK records through each corner's amplifier model")
    parser.add_argument("runs_dir", type=Path, help="folder of model bench runs, each with a model.json")
    parser.add_argument("out_rst", type=Path, help="reStructuredText page to write")
    parser.add_argument("--symbols", type=int, default=LONG_SYMBOLS, help="symbols per record")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    try:
        if args.symbols < 1:
            raise RecordError("--symbols must be positive")
        runs = read_runs(args.runs_dir)
        print(f"records: {len(runs)} corners: {', '.join(runs)}", flush=True)
        try:
            from pa_model import PaModel
        except ImportError as error:
            raise RecordError(f"cannot import the model: {error}") from None

        # Make both records once and measure them alone
        records = {}
        inputs = {}
        for prefix, band_limited in VARIANTS:
            records[prefix], sample_rate = oqpsk.record(args.symbols, args.seed, SAMPLES_PER_CHIP, band_limited)
            inputs[prefix] = spectrum_figures(*spectrum.psd(records[prefix], sample_rate))
            inputs[prefix]["papr_db"] = oqpsk.peak_to_average_db(records[prefix])
            print(f"records: {VARIANT_NAMES[prefix]} input, {args.symbols} symbols: "
                  f"papr {inputs[prefix]['papr_db']:.2f} dB, acpr {inputs[prefix]['acpr_dbc']:.1f} dBc, "
                  f"mask margin {inputs[prefix]['mask_margin_db']:.1f} dB", flush=True)

        # Run every corner, then write its band-limited spectra
        results = {}
        for corner, run in runs.items():
            results[corner], densities = run_corner(PaModel, corner, run, records, sample_rate)
            csv = args.runs_dir / f"spectrum_{corner}.csv"
            write_spectrum(csv, *densities)
            print(f"records: wrote {csv}", flush=True)

        write_page(args.out_rst, args.runs_dir, args.symbols, args.seed, inputs, runs, results)
        print(f"records: wrote {args.out_rst}", flush=True)
    except RecordError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
