#!/usr/bin/env python3
"""Long records through the amplifier model"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mics  # noqa: E402
import oqpsk  # noqa: E402
import spectrum  # noqa: E402

RATED_DRIVE_DBM = -7.0
RATED_POWER = 10 ** (RATED_DRIVE_DBM / 10) * 1e-3
SAMPLES_PER_CHIP = 16
SHORT_SYMBOLS = 200
LONG_SYMBOLS = 10000
SHORT_CHIPS = 6400
LONG_CHIPS = 320000
SEED = 1

# Key prefix and band limit of each record
VARIANTS = (("", False), ("bl_", True))
VARIANT_NAMES = {"": "constant envelope", "bl_": "band-limited"}


class RecordError(Exception):
    pass


def spectrum_figures(freq, density):
    lower, upper = spectrum.acpr(freq, density)
    return {
        "acpr_lower_dbc": lower,
        "acpr_upper_dbc": upper,
        "acpr_dbc": spectrum.worst(lower, upper),
        "mask_margin_db": spectrum.mask_margin(freq, density),
    }


def oqpsk_record(symbols, seed, band_limited):
    return oqpsk.record(symbols, seed, SAMPLES_PER_CHIP, band_limited)


def mics_record(chips, seed, band_limited):
    return mics.record(chips, seed, SAMPLES_PER_CHIP, band_limited)


@dataclass(frozen=True)
class Record:
    """A modulation for the carriers of one band, with its figures and the one that passes or misses"""
    key: str
    band: tuple
    rbw: float
    figures: object
    verdict: str
    make: object
    unit: str
    short: int
    long: int


OQPSK = Record("oqpsk", (2.4e9, 2.4835e9), spectrum.MASK_RBW, spectrum_figures, "mask_margin_db",
               oqpsk_record, "symbols", SHORT_SYMBOLS, LONG_SYMBOLS)
MICS = Record("mics", mics.BAND, mics.RBW, mics.channel_figures, "margin_db",
              mics_record, "chips", SHORT_CHIPS, LONG_CHIPS)
RECORDS = (OQPSK, MICS)


def record_for(f0):
    """The record whose band holds the carrier f0, in Hz."""
    try:
        f0 = float(f0)
    except (TypeError, ValueError):
        raise ValueError(f"carrier {f0!r} is not a number") from None
    for record in RECORDS:
        if record.band[0] <= f0 <= record.band[1]:
            return record
    raise ValueError(f"no record serves a carrier at {f0 / 1e6:g} MHz")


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


def variant_figures(model, envelope, sample_rate, record=OQPSK):
    """Figures of one record through the model, with the input and output densities."""
    incident, output = drive(model, envelope)
    freq, output_density = spectrum.psd(output, sample_rate, record.rbw)
    _, input_density = spectrum.psd(incident, sample_rate, record.rbw)
    figures = record.figures(freq, output_density)
    figures["above_fit_pct"] = 100.0 * np.mean(np.abs(incident) > fit_top(model))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    return {name: float(value) for name, value in figures.items()}, (freq, input_density, output_density)


def short_record_figures(model, seed, record=OQPSK):
    """CI figures of a short record of each variant at rated drive."""
    figures = {}
    for prefix, band_limited in VARIANTS:
        envelope, sample_rate = record.make(record.short, seed, band_limited)
        values, _ = variant_figures(model, envelope, sample_rate, record)
        for name, value in values.items():
            if name != "above_fit_pct":
                figures[prefix + name] = value
        if band_limited:
            figures["bl_above_fit_pct"] = values["above_fit_pct"]
    return figures


def read_runs(runs_dir):
    """Corner, run folder, netlist, carrier and JSON path of every model.json under runs_dir."""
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
        f0 = data.get("f0_hz")
        if isinstance(f0, bool) or not isinstance(f0, (int, float)) or not math.isfinite(f0) or f0 <= 0:
            raise RecordError(f"{path}: no positive 'f0_hz' number")
        corner = data["corner"]
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", corner):
            raise RecordError(f"{path}: corner name {corner!r} cannot name a file")
        if corner in runs:
            raise RecordError(f"{path}: corner {corner} also in {runs[corner]['path']}")
        runs[corner] = {"path": path, "folder": path.parent, "netlist": data["netlist"], "f0": float(f0)}
    return runs


def carrier(runs_dir, runs):
    """The one carrier of a folder's runs."""
    carriers = sorted({run["f0"] for run in runs.values()})
    if len(carriers) != 1:
        raise RecordError(f"{runs_dir}: runs at {len(carriers)} carriers ({', '.join(f'{f:g}' for f in carriers)} Hz)")
    return carriers[0]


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


def heading(text, mark):
    return [text, mark * len(text), ""]


def verdict(figures, record):
    return "pass" if figures[record.verdict] >= 0 else "miss"


def sources_table(runs):
    return list_table(["Corner", "Run folder", "Netlist"],
                      [[corner, f"``{run['folder']}``", f"``{run['netlist']}``"] for corner, run in runs.items()],
                      [1, 3, 3])


def oqpsk_section(section):
    runs, inputs, results = section["runs"], section["inputs"], section["results"]
    edge = oqpsk.BAND_EDGE / 1e6
    lines = heading(f"IEEE 802.15.4 O-QPSK at {section['f0'] / 1e9:g} GHz", "-") + [
        f"Each corner's model is driven with IEEE 802.15.4 O-QPSK records of {section['length']} random symbols "
        f"(seed {section['seed']}) at 2 Mchip/s with half-sine chips, sampled at {SAMPLES_PER_CHIP} samples per "
        f"chip. The mean available input power is the rated drive of {RATED_DRIVE_DBM:g} dBm. "
        "The constant-envelope record is the standard's signal. "
        f"The band-limited record passes a linear-phase low-pass filter before the amplifier "
        f"(Blackman-windowed sinc, {oqpsk.FILTER_CHIPS} chips long, -6 dB at {edge:g} MHz), "
        f"so its envelope varies with a peak-to-average ratio of {inputs['bl_']['papr_db']:.2f} dB. "
        "Every figure in this section comes from the model, whose parameters were fitted to simulations "
        "of the netlist named for each corner.", "",
        "ACPR is the power in 2 MHz bands centred at -5 and +5 MHz, each against the 2 MHz band at the "
        "carrier, and the worst is the larger of the two. "
        "The mask margin is the distance below the relative limit of -20 dB beyond 3.5 MHz from the "
        "carrier, with the density measured in a 100 kHz resolution bandwidth against its peak "
        "(IEEE Standard for Low-Rate Wireless Networks (IEEE Std 802.15.4), O-QPSK PHY, transmit power "
        "spectral density mask). A negative margin is a miss. "
        "Input samples above the top of the model's fit range are extrapolated by the model, "
        "so their share is given with the figures.", "",
    ]
    lines += heading("Sources", "~") + sources_table(runs) + [""] + heading("Results", "~")
    rows = []
    for corner in runs:
        for prefix, _ in VARIANTS:
            figures = results[corner][prefix]
            rows.append([corner, VARIANT_NAMES[prefix],
                         f"{figures['acpr_lower_dbc']:.1f}", f"{figures['acpr_upper_dbc']:.1f}",
                         f"{figures['acpr_dbc']:.1f}", f"{figures['mask_margin_db']:.1f}",
                         f"{figures['above_fit_pct']:.2f}", verdict(figures, OQPSK)])
    lines += list_table(["Corner", "Record", "ACPR lower (dBc)", "ACPR upper (dBc)", "ACPR worst (dBc)",
                         "Mask margin (dB)", "Above fit range (%)", "Mask"], rows, [1, 2, 1, 1, 1, 1, 1, 1])
    lines += ["", "The input records alone, before the amplifier:", ""]
    lines += list_table(["Record", "ACPR worst (dBc)", "Mask margin (dB)", "Peak-to-average (dB)"],
                        [[VARIANT_NAMES[prefix], f"{inputs[prefix]['acpr_dbc']:.1f}",
                          f"{inputs[prefix]['mask_margin_db']:.1f}", f"{inputs[prefix]['papr_db']:.2f}"]
                         for prefix, _ in VARIANTS], [2, 1, 1, 1])
    lines += [""] + heading("Spectra", "~") + [
        f"``{section['runs_dir']}/spectrum_CORNER.csv`` holds the band-limited record's density at the input "
        "and at the output of each corner's model (columns freq_hz, input_db and output_db), in dB against "
        "each record's own peak, in a 100 kHz resolution bandwidth.", "",
    ]
    return lines


def mics_section(section):
    runs, inputs, results = section["runs"], section["inputs"], section["results"]
    chip_rate = mics.CHIP_RATE / 1e3
    half = mics.CHANNEL_WIDTH / 2e3
    edge_db = float(mics.msk_relative_db(mics.CHANNEL_WIDTH / 2))
    lines = heading(f"MICS at {section['f0'] / 1e6:g} MHz", "-") + [
        f"Each corner's model is driven with O-QPSK records of {section['length']} random chips "
        f"(seed {section['seed']}) at {chip_rate:g} kchip/s with half-sine chips, sampled at "
        f"{SAMPLES_PER_CHIP} samples per chip, at a mean available input power of {RATED_DRIVE_DBM:g} dBm. "
        f"Half-sine O-QPSK is MSK, whose main lobe ends at 0.75 times the chip rate. At {chip_rate:g} kchip/s "
        f"it ends at {0.75 * chip_rate:g} kHz, and the density at the {half:g} kHz edge of the channel lies "
        f"{-edge_db:.0f} dB under its peak, so the record fits the channel with about "
        f"{mics.LIMIT_DB - edge_db:.0f} dB to spare. "
        "The constant-envelope record is that signal, and it passes the model at one gain and one phase, "
        "so its figures repeat the input's at every corner. "
        "The band-limited record passes a linear-phase low-pass filter before the amplifier "
        f"(Blackman-windowed sinc, {oqpsk.FILTER_CHIPS} chips long, -6 dB at {mics.BAND_EDGE / 1e3:g} kHz), "
        f"so its envelope varies with a peak-to-average ratio of {inputs['bl_']['papr_db']:.2f} dB and the "
        "model's AM-AM and AM-PM spread it. "
        "Every figure in this section comes from the model, whose parameters were fitted to simulations "
        "of the netlist named for each corner.", "",
        f"The MICS band allows at most {mics.CHANNEL_WIDTH / 1e3:g} kHz of emission bandwidth per channel. "
        "The project reads that as two figures, with the carrier at the centre of its channel. "
        f"The out-of-channel power is the power beyond {half:g} kHz on either side of the carrier against "
        "the power of the whole record. "
        f"The spectrum margin is the distance of the highest density beyond {half:g} kHz below a limit "
        f"{-mics.LIMIT_DB:g} dB under the peak density, with both densities measured in a "
        f"{mics.RBW / 1e3:g} kHz resolution bandwidth, 1% of the channel. A negative margin is a miss. "
        "Input samples above the top of the model's fit range are extrapolated by the model, "
        "so their share is given with the figures.", "",
    ]
    lines += heading("Sources", "~") + sources_table(runs) + [""] + heading("Results", "~")
    rows = []
    for corner in runs:
        for prefix, _ in VARIANTS:
            figures = results[corner][prefix]
            rows.append([corner, VARIANT_NAMES[prefix], f"{figures['out_of_channel_dbc']:.1f}",
                         f"{figures['margin_db']:.1f}", f"{figures['above_fit_pct']:.2f}",
                         verdict(figures, MICS)])
    lines += list_table(["Corner", "Record", "Out-of-channel power (dBc)", "Spectrum margin (dB)",
                         "Above fit range (%)", "Limit"], rows, [1, 2, 1, 1, 1, 1])
    lines += ["", "The input records alone, before the amplifier:", ""]
    lines += list_table(["Record", "Out-of-channel power (dBc)", "Spectrum margin (dB)", "Peak-to-average (dB)"],
                        [[VARIANT_NAMES[prefix], f"{inputs[prefix]['out_of_channel_dbc']:.1f}",
                          f"{inputs[prefix]['margin_db']:.1f}", f"{inputs[prefix]['papr_db']:.2f}"]
                         for prefix, _ in VARIANTS], [2, 1, 1, 1])
    lines += [""] + heading("Spectra", "~") + [
        f"``{section['runs_dir']}/spectrum_CORNER.csv`` holds the band-limited record's density at the input "
        "and at the output of each corner's model (columns freq_hz, input_db and output_db), in dB against "
        f"each record's own peak, in a {mics.RBW / 1e3:g} kHz resolution bandwidth.", "",
    ]
    return lines


SECTIONS = {"oqpsk": oqpsk_section, "mics": mics_section}


def write_page(path, sections):
    title = "Long records through the amplifier model"
    folders = " and ".join(f"``{section['runs_dir']}``" for section in sections)
    lines = heading(title, "=") + [
        f"This page is generated by ``model/records.py`` from the model bench's runs in {folders}. "
        "Edit the script, not the page.", "",
    ]
    for section in sections:
        lines += SECTIONS[section["record"].key](section)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")


def report(label, figures, record):
    names = [name for name in figures if name != "above_fit_pct"]
    values = ", ".join(f"{name} {figures[name]:.1f}" for name in names)
    print(f"records: {label}: {values} ({verdict(figures, record)}), "
          f"above fit {figures['above_fit_pct']:.2f}%", flush=True)


def run_corner(model_class, corner, run, envelopes, sample_rate, record):
    """Figures of both records at one corner, and the band-limited densities."""
    print(f"records: {corner}: {run['path']}", flush=True)
    try:
        model = model_class.load(run["path"])
        results = {}
        densities = {}
        for prefix, _ in VARIANTS:
            results[prefix], densities[prefix] = variant_figures(model, envelopes[prefix], sample_rate, record)
            report(f"{corner} {VARIANT_NAMES[prefix]}", results[prefix], record)
    except (ValueError, OSError, KeyError, TypeError) as error:
        raise RecordError(f"{corner}: {error}") from None
    return results, densities["bl_"]


def run_folder(model_class, runs_dir, lengths, seed):
    """Records of the carrier of every run in runs_dir through each corner's model."""
    runs = read_runs(runs_dir)
    f0 = carrier(runs_dir, runs)
    try:
        record = record_for(f0)
    except ValueError as error:
        raise RecordError(f"{runs_dir}: {error}") from None
    length = lengths[record.key]
    if length < 1:
        raise RecordError(f"{record.key}: the record length must be positive")
    print(f"records: {runs_dir}: {record.key} at {f0 / 1e6:g} MHz, {len(runs)} corners: {', '.join(runs)}",
          flush=True)

    # make both records once and measure them alone
    envelopes = {}
    inputs = {}
    try:
        for prefix, band_limited in VARIANTS:
            envelopes[prefix], sample_rate = record.make(length, seed, band_limited)
            inputs[prefix] = record.figures(*spectrum.psd(envelopes[prefix], sample_rate, record.rbw))
            inputs[prefix]["papr_db"] = oqpsk.peak_to_average_db(envelopes[prefix])
            print(f"records: {VARIANT_NAMES[prefix]} input, {length} {record.unit}: "
                  f"papr {inputs[prefix]['papr_db']:.2f} dB", flush=True)
    except ValueError as error:
        raise RecordError(f"{record.key} record of {length} {record.unit}: {error}") from None

    # run every corner, then write its band-limited spectra
    results = {}
    for corner, run in runs.items():
        results[corner], densities = run_corner(model_class, corner, run, envelopes, sample_rate, record)
        csv = Path(runs_dir) / f"spectrum_{corner}.csv"
        write_spectrum(csv, *densities)
        print(f"records: wrote {csv}", flush=True)
    return {"record": record, "runs_dir": runs_dir, "runs": runs, "f0": f0, "length": length, "seed": seed,
            "inputs": inputs, "results": results}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records through each corner's amplifier model")
    parser.add_argument("runs_dirs", type=Path, nargs="+", metavar="runs_dir",
                        help="folder of one macro's model bench runs, each with a model.json")
    parser.add_argument("out_rst", type=Path, help="reStructuredText page to write")
    parser.add_argument("--symbols", type=int, default=LONG_SYMBOLS, help="symbols per O-QPSK record")
    parser.add_argument("--chips", type=int, default=LONG_CHIPS, help="chips per MICS record")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    try:
        try:
            from pa_model import PaModel
        except ImportError as error:
            raise RecordError(f"cannot import the model: {error}") from None
        lengths = {"oqpsk": args.symbols, "mics": args.chips}
        sections = [run_folder(PaModel, runs_dir, lengths, args.seed) for runs_dir in args.runs_dirs]
        write_page(args.out_rst, sections)
        print(f"records: wrote {args.out_rst}", flush=True)
    except RecordError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
