"""Datasheet plots"""

import argparse
import csv
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import runs  # noqa: E402
from post_log import RunError  # noqa: E402
from runs import conditions, frequency_text  # noqa: E402

# 600 x 400 px
SIZE = (6.0, 4.0)
DPI = 100

# Characters of a caption line at 7 pt across 600 px
CAPTION_WIDTH = 100

STAB_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
DRIVE_CORNERS = ("tt", "ss_hot")

STRESS_HEADER = [f"{device}_{pair}_peak" for device in ("m1", "m2", "m3", "m4") for pair in ("vds", "vgs", "vgd")]
SWEEP_HEADER = ["available_dbm", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pdc_pa_mw",
                "pdc_total_mw", "de_pct", "pae_pct", *STRESS_HEADER, "worst_peak_v", "worst_peak", "source"]
TEXT_COLUMNS = ("worst_peak", "source")
CURVE_HEADER = ["available_dbm", "pout_dbm", "gain_db", "phase_deg", "de_pct"]
SPECTRUM_HEADER = ["freq_hz", "input_db", "output_db"]

# Configurations that the runs of each macro come from
CONFIGS = {"pa": "signoff/pa.toml", "pa405": "signoff/pa405.toml"}
BAND_CONFIGS = {"pa": "benches/plots.toml", "pa405": "benches/plots_pa405.toml"}

# Sweep over which each macro's mu is judged
STAB_SPANS = {"pa": (0.1e9, 10e9), "pa405": (10e6, 10e9)}


@dataclass(frozen=True)
class Mask:
    record: str
    offset_hz: float
    level_db: float
    rbw_hz: float


# Relative mask of each macro's band-limited records; the MICS one is the
# project's reading of the 300 kHz channel in model/records.py
MASKS = {"pa": Mask("O-QPSK", 3.5e6, -20.0, 100e3), "pa405": Mask("MICS", 150e3, -20.0, 3e3)}

# Bias code of every run that make plots narrows its sweeps to
CODE = "4"

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple",
           "ff_hot": "tab:orange", "ff_cold": "tab:green"}

PlotError = RunError


# Run folders of signoff sim

def run_folder(out, bench, name):
    """The folder of one run; it must hold a post log."""
    folder = Path(out) / "spec" / bench / name
    if not (folder / "post.log").is_file():
        raise PlotError(f"{folder}: no run, or the run left no post.log")
    return folder


def figures(folder, names):
    """Figures that a run's post script printed; every name in names must be there."""
    values = {}
    for line in (folder / "post.log").read_text().splitlines():
        if " = " not in line:
            continue
        name, _, text = line.partition(" = ")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise PlotError(f"{folder}/post.log: '{line}' is not a figure") from None
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise PlotError(f"{folder}/post.log: no {', '.join(missing)}")
    return values


def run_setting(path, name):
    """One positive number that a run wrote as the column name of a wrdata file, the same in every row."""
    if not Path(path).is_file():
        raise PlotError(f"{path}: missing")
    _, vectors = measure.read_wrdata(path, [name])
    column = np.real(vectors[name])
    value = float(column[0])
    if not value > 0 or np.ptp(column) > 1e-9 * value:
        raise PlotError(f"{path}: {name} is not one positive number")
    return value


def macro_netlist(folders, macro):
    """The netlist that a set of runs simulated, which must be one of macro."""
    netlist = runs.one_netlist(folders)
    if netlist.macro.name != macro:
        raise PlotError(f"runs simulate {netlist.macro.name}, not {macro}")
    return netlist


def carrier(frequencies, macro, source):
    """The one carrier of a set of runs, which must lie in the macro's band."""
    found = sorted(set(frequencies))
    if len(found) != 1:
        raise PlotError(f"{source}: runs at {', '.join(frequency_text(f) for f in found)}, not one carrier")
    low, high = runs.MACROS[macro].band
    if not low <= found[0] <= high:
        raise PlotError(f"{source}: runs at {frequency_text(found[0])}, outside the "
                        f"{runs.MACROS[macro].band_name} of {macro}")
    return found[0]


def axis_unit(hz):
    """Unit and scale of a frequency axis that reaches up to hz."""
    return ("GHz", 1e9) if hz >= 1e9 else ("MHz", 1e6)


def span_text(low, high):
    """A frequency span as a title gives it, one unit for both ends where the low end allows."""
    unit, scale = axis_unit(high)
    if low >= 0.1 * scale:
        return f"{low / scale:g} to {high / scale:g} {unit}"
    return f"{frequency_text(low)} to {frequency_text(high)}"


def log_ticks(low, high):
    """Ticks of a log axis: 1, 2 and 5 in each decade over two decades or less, else 1 and 3."""
    mantissas = (1, 2, 5) if high <= 100 * low * (1 + 1e-9) else (1, 3)
    ticks = []
    for exponent in range(int(np.floor(np.log10(low))), int(np.ceil(np.log10(high))) + 1):
        for mantissa in mantissas:
            tick = round(mantissa * 10.0 ** exponent, 12)
            if low * (1 - 1e-9) <= tick <= high * (1 + 1e-9):
                ticks.append(tick)
    return ticks


def variant_f0(macro):
    """f0 of a macro from its variant include."""
    path = ROOT / "benches" / f"variant_{macro}.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    match = re.search(r"^\.param f0 = (\S+)$", path.read_text(), re.M)
    if not match:
        raise PlotError(f"{path}: no '.param f0 = ' line")
    return float(match[1])


def command(config, bench, corners, source, sweep=""):
    """The signoff sim line of a set of runs, for a caption."""
    line = f"signoff sim {config} {bench} --corner {','.join(corners)} --at code={CODE}"
    if sweep:
        line += f" --at {sweep}"
    line += " --samples 0"
    if source == "schematic":
        line += " --schematic"
    return line


def sweep_values(text):
    values = [value for value in text.split(",") if value]
    if not values:
        raise PlotError("empty sweep")
    return values


def swept(value):
    """A swept value as signoff spells it in a run folder's name."""
    return str(float(value))


def run_name(corner, name=None, value=None):
    """A run folder's name at CODE, with one more swept value where given."""
    # signoff joins the swept names in alphabetical order, so code comes
    # before freq and vdd
    text = f"{corner}_code_{swept(CODE)}"
    return f"{text}_{name}_{swept(value)}" if name else text


# Figures

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def wrap(line):
    """A caption line in lines of at most CAPTION_WIDTH, breaking before an option of a command."""
    lines = []
    for group in re.split(r" (?=--)", line):
        if lines and len(lines[-1]) + 1 + len(group) <= CAPTION_WIDTH:
            lines[-1] += " " + group
        else:
            lines += textwrap.wrap(group, CAPTION_WIDTH)
    return lines


def save(figure, title, caption, path):
    lines = [part for line in caption.splitlines() for part in wrap(line)]
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.01, "\n".join(lines), ha="center", va="bottom", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.02 + 0.03 * len(lines), 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def style(axes):
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.tick_params(labelsize=8)


def corner_label(folder, corner, supply=True):
    process, vdd, temp = conditions(folder)
    if not supply:
        return f"{process}, {temp:g} C"
    if process == corner:
        return f"{corner}, {vdd:g} V, {temp:g} C"
    return f"{corner}: {process}, {vdd:g} V, {temp:g} C"


# Output power and drain efficiency against supply

def draw_supply(out, corners, supplies, path, macro="pa"):
    figure, (power, efficiency) = new_figure(1, 2)
    folders = []
    carriers = []
    for corner in corners:
        rows = []
        for supply in supplies:
            folder = run_folder(out, "pa", run_name(corner, "vdd", supply))
            got = figures(folder, ["pout_dbm", "de_pct"])
            _, vdd, _ = conditions(folder)
            if abs(vdd - float(supply)) > 1e-9:
                raise PlotError(f"{folder}: deck runs at {vdd} V, not {supply} V")
            carriers.append(run_setting(folder / "pa_wave.txt", "f0"))
            rows.append((vdd, got["pout_dbm"], got["de_pct"]))
            folders.append(folder)
            print(f"plots: supply {corner} {vdd:g} V: {got['pout_dbm']:.2f} dBm, {got['de_pct']:.1f}%")
        vdd, pout, de = np.array(sorted(rows)).T
        label = corner_label(folders[-1], corner, supply=False)
        power.plot(vdd, pout, "o-", color=COLOURS.get(corner), label=label, markersize=4)
        efficiency.plot(vdd, de, "o-", color=COLOURS.get(corner), label=label, markersize=4)

    power.set_ylabel("Output power (dBm)", fontsize=9)
    efficiency.set_ylabel("Drain efficiency (%)", fontsize=9)
    for axes in (power, efficiency):
        axes.set_xlabel("Supply (V)", fontsize=9)
        style(axes)
    power.legend(fontsize=8)
    source = macro_netlist(folders, macro).kind
    f0 = carrier(carriers, macro, out)
    run = command(CONFIGS[macro], "pa", corners, source, f"vdd={','.join(supplies)}")
    save(figure, f"Output power and drain efficiency against supply, {source}",
         f"{run}\n-7 dBm available at {frequency_text(f0)} into 50 ohm", path)


# Output power and gain across the band

def draw_band(out, corner, frequencies, path, macro="pa"):
    rows = []
    folders = []
    for freq in frequencies:
        folder = run_folder(out, "band", run_name(corner, "freq", freq))
        got = figures(folder, ["freq_ghz", "pout_dbm", "gain_db"])
        ran = got["freq_ghz"] * 1e9
        if abs(ran - float(freq)) > 1e-6 * float(freq):
            raise PlotError(f"{folder}: wave runs at {got['freq_ghz']} GHz, not {freq} Hz")
        rows.append((ran, got["pout_dbm"], got["gain_db"]))
        folders.append(folder)
        print(f"plots: band {frequency_text(ran)}: {got['pout_dbm']:.2f} dBm, {got['gain_db']:.2f} dB")
    freq, pout, gain = np.array(sorted(rows)).T
    source = macro_netlist(folders, macro).kind

    # The drive is fixed, so gain sits a constant offset above output power;
    # one line then carries both, with gain on the right-hand axis.
    offset = gain - pout
    if np.ptp(offset) > 1e-3:
        raise PlotError(f"{out}: gain and output power differ by {offset.min():.3f} to "
                        f"{offset.max():.3f} dB, not by one available power")
    band = runs.MACROS[macro].band
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise PlotError(f"{out}: runs span {frequency_text(freq[0])} to {frequency_text(freq[-1])}, "
                        f"not the whole {runs.MACROS[macro].band_name}")
    unit, scale = axis_unit(band[1])
    figure, power = new_figure()
    power.plot(freq / scale, pout, "o-", color=COLOURS.get(corner), markersize=4)

    # label the band edges
    for index, align, rise in ((0, "left", -14), (-1, "right", 8)):
        power.annotate(f"{pout[index]:.2f} dBm, {gain[index]:.2f} dB", (freq[index] / scale, pout[index]),
                       textcoords="offset points", xytext=(0, rise), ha=align, fontsize=7)
    power.set_xlabel(f"Frequency ({unit})", fontsize=9)
    power.set_ylabel("Output power (dBm)", fontsize=9)
    low, high = pout.min(), pout.max()
    margin = max(0.25, 0.5 * (high - low))
    power.set_ylim(low - margin, high + margin)
    shift = float(offset.mean())
    gain_axis = power.secondary_yaxis("right", functions=(lambda p: p + shift, lambda g: g - shift))
    gain_axis.set_ylabel("Gain (dB)", fontsize=9)
    gain_axis.tick_params(labelsize=8)
    style(power)
    process, vdd, temp = conditions(folders[0])
    run = command(BAND_CONFIGS[macro], "band", [corner], source, f"freq={','.join(frequencies)}")
    save(figure, f"Output power and gain across the {runs.MACROS[macro].band_name}, {source}",
         f"{run}\n{corner}: {process}, {vdd:g} V, {temp:g} C, -7 dBm available into 50 ohm", path)


# Edwards-Sinsky mu

def draw_mu(out, corners, path, macro="pa"):
    figure, axes = new_figure()
    low, high = STAB_SPANS[macro]
    unit, scale = axis_unit(high)
    folders = []
    carriers = []
    for corner in corners:
        folder = run_folder(out, "stab", run_name(corner))
        got = figures(folder, ["mu_min", "mu_min_ghz"])
        start, stop = (run_setting(folder / "stab_op.txt", name) for name in ("sweep_start", "sweep_stop"))
        if start > low * (1 + 1e-9) or stop < high * (1 - 1e-9):
            raise PlotError(f"{folder}: the bench swept {span_text(start, stop)}, "
                            f"not all of {span_text(low, high)}")
        carriers.append(run_setting(folder / "stab_op.txt", "f0"))
        freq, s = measure.read_wrdata(folder / "stab_sp.txt", ["s_1_1", "s_1_2", "s_2_1", "s_2_2"])
        if freq[0] > start * (1 + 1e-9) or freq[-1] < stop * (1 - 1e-9):
            raise PlotError(f"{folder}/stab_sp.txt: sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz "
                            f"does not cover {span_text(start, stop)}")
        mu = measure.mu(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
        least = int(np.argmin(mu))
        if abs(mu[least] - got["mu_min"]) > 1e-4 * got["mu_min"]:
            raise PlotError(f"{folder}: least mu {mu[least]:.5f} of stab_sp.txt is not the bench's "
                            f"{got['mu_min']:.5f}")
        folders.append(folder)
        print(f"plots: mu {corner}: least {mu[least]:.4f} at {frequency_text(freq[least])}")
        colour = COLOURS.get(corner)
        axes.semilogx(freq / scale, mu, color=colour, linewidth=1.2,
                      label=f"{corner_label(folder, corner)}, least {mu[least]:.4f}")
        axes.plot(freq[least] / scale, mu[least], "o", color=colour, markersize=4)

    axes.axhline(1.0, color="k", linewidth=0.8, linestyle="--")
    ticks = log_ticks(low / scale, high / scale)
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xlabel(f"Frequency ({unit})", fontsize=9)
    axes.set_ylabel("mu", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    style(axes)
    source = macro_netlist(folders, macro).kind
    carrier(carriers, macro, out)
    run = command(CONFIGS[macro], "stab", corners, source)
    save(figure, f"Edwards-Sinsky mu, {span_text(low, high)}, {source}",
         f"{run}\nS-parameters at the quiescent point, 50 ohm ports outside the pads", path)


# Drive sweep of the model bench

def read_table(path, header):
    """Rows of a CSV file with exactly this header, numbers as floats except the text columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        found = next(reader, None)
        if found is None or [name.strip() for name in found] != header:
            raise PlotError(f"{path}: header is {found}, not {header}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if not row:
                continue
            if len(row) != len(header):
                raise PlotError(f"{path}: line {number} has {len(row)} fields, not {len(header)}")
            record = {}
            for name, text in zip(header, row):
                if name in TEXT_COLUMNS:
                    record[name] = text.strip()
                    continue
                try:
                    record[name] = float(text)
                except ValueError:
                    raise PlotError(f"{path}: line {number}: {name} '{text}' is not a number") from None
                if not np.isfinite(record[name]):
                    raise PlotError(f"{path}: line {number}: {name} is not finite")
            rows.append(record)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def model_files(out, corner):
    """sweep.csv and model_curve.csv of one corner's run, found by glob."""
    found = {}
    for name in ("sweep.csv", "model_curve.csv"):
        matches = [path for path in Path(out).glob(f"spec/**/{name}") if path.parent.name == corner]
        if len(matches) != 1:
            raise PlotError(f"{out}: {len(matches)} files {name} for corner {corner}, not one")
        found[name] = matches[0]
    return found["sweep.csv"], found["model_curve.csv"]


def draw_drive(out, corners, path, macro="pa"):
    """Drive sweep of a macro's model bench runs in a records folder.

    out is the --out folder of signoff sim on the macro's model bench: its
    netlists folder names the macro and netlist, and each corner's run folder
    holds sweep.csv and model_curve.csv."""
    configured = runs.configured_netlist(out)
    if configured.macro.name != macro:
        raise PlotError(f"{out}: runs simulate {configured.macro.name}, not {macro}")
    figure, grid = new_figure(2, 2, sharex=True)
    panels = [("pout_dbm", "Output power (dBm)"), ("gain_db", "Gain (dB)"),
              ("de_pct", "Drain efficiency (%)"), ("pae_pct", "PAE (%)")]
    for corner in corners:
        sweep_path, curve_path = model_files(out, corner)
        points = read_table(sweep_path, SWEEP_HEADER)
        curve = read_table(curve_path, CURVE_HEADER)
        kinds = {row["source"] for row in points}
        if not kinds <= {"sweep", "rated", "over_limit"} or "sweep" not in kinds:
            raise PlotError(f"{sweep_path}: sources {sorted(kinds)}, expected sweep rows and rated")
        curve_x = np.array([row["available_dbm"] for row in curve])
        if not np.all(np.diff(curve_x) > 0):
            raise PlotError(f"{curve_path}: available_dbm does not increase")
        colour = COLOURS.get(corner)
        print(f"plots: drive {corner}: {len(points)} transistor runs, {len(curve)} model points")

        for axes, (name, label) in zip(grid.flat, panels):
            for kind, marker in (("sweep", "o"), ("rated", "*"), ("over_limit", "x")):
                chosen = [row for row in points if row["source"] == kind]
                if chosen:
                    axes.plot([row["available_dbm"] for row in chosen], [row[name] for row in chosen],
                              marker, color=colour, markersize=8 if kind == "rated" else 4,
                              linestyle="none",
                              label=f"{corner}, transistors" if kind == "sweep" else None)
            if name in CURVE_HEADER:
                axes.plot(curve_x, [row[name] for row in curve], "-", color=colour, linewidth=1,
                          label=f"{corner}, model")
            axes.set_ylabel(label, fontsize=8)
            style(axes)

    for axes in grid[1]:
        axes.set_xlabel("Available input power (dBm)", fontsize=8)
    grid[0][0].legend(fontsize=6)
    save(figure, f"Drive sweep: transistors ({configured.kind}) and the fitted model",
         f"model bench runs of {CONFIGS[macro]} in {out}, {', '.join(corners)}\n"
         "transistor runs as dots (star: rated drive, cross: stress peak at 1.5 V or more, "
         "both left out of the fit), model as lines", path)


# Spectrum of a band-limited record against the mask

def draw_spectrum(csv_path, corner, path, macro="pa"):
    if macro not in MASKS:
        raise PlotError(f"no relative mask is set for the records of {macro}")
    mask = MASKS[macro]
    rows = read_table(csv_path, SPECTRUM_HEADER)
    freq = np.array([row["freq_hz"] for row in rows])
    if not np.all(np.diff(freq) > 0):
        raise PlotError(f"{csv_path}: freq_hz does not increase")

    # A record without negative frequencies is read as absolute, around
    # the macro's f0.
    offset = freq - variant_f0(macro) if freq.min() > 0 else freq
    scale, unit = (1e6, "MHz") if mask.offset_hz >= 1e6 else (1e3, "kHz")
    if offset[0] > -mask.offset_hz or offset[-1] < mask.offset_hz:
        raise PlotError(f"{csv_path}: record of {offset[0] / scale:.2f} to {offset[-1] / scale:.2f} {unit} "
                        f"does not reach the mask at +-{mask.offset_hz / scale:g} {unit}")
    traces = {}
    for name in ("input_db", "output_db"):
        trace = np.array([row[name] for row in rows])
        if abs(trace.max()) > 0.5:
            raise PlotError(f"{csv_path}: {name} peaks at {trace.max():.2f} dB, not 0 dB")
        traces[name] = trace
        outside = np.abs(offset) > mask.offset_hz
        print(f"plots: spectrum {name}: highest {trace[outside].max():.2f} dB beyond the mask edge")

    figure, axes = new_figure()
    axes.plot(offset / scale, traces["input_db"], color="0.5", linewidth=1, label="input")
    axes.plot(offset / scale, traces["output_db"], color="tab:blue", linewidth=1, label="output")
    span = np.abs(offset).max() / scale
    edge = mask.offset_hz / scale
    level = mask.level_db
    axes.plot([-span, -edge, -edge, edge, edge, span], [level, level, 0, 0, level, level],
              color="tab:red", linewidth=1, linestyle="--", label="mask")
    axes.set_xlabel(f"Offset from carrier ({unit})", fontsize=9)
    axes.set_ylabel(f"Relative density (dB, {mask.rbw_hz / 1e3:g} kHz RBW)", fontsize=9)
    axes.legend(fontsize=8)
    style(axes)
    save(figure, f"Band-limited {mask.record} spectrum against the relative mask, model",
         f"{csv_path} from the records of {macro}, {corner}, model\n"
         f"mask {level:g} dB beyond +-{edge:g} {unit}", path)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots")
    commands = parser.add_subparsers(dest="plot", required=True)

    supply = commands.add_parser("supply")
    supply.add_argument("out")
    supply.add_argument("png")
    supply.add_argument("--corners", default="tt,ss_hot")
    supply.add_argument("--vdd", required=True)

    band = commands.add_parser("band")
    band.add_argument("out")
    band.add_argument("png")
    band.add_argument("--corner", default="tt")
    band.add_argument("--freq", required=True)

    mu = commands.add_parser("mu")
    mu.add_argument("out")
    mu.add_argument("png")
    mu.add_argument("--corners", default=",".join(STAB_CORNERS))

    drive = commands.add_parser("drive")
    drive.add_argument("out")
    drive.add_argument("png")
    drive.add_argument("--corners", default=",".join(DRIVE_CORNERS))

    spectrum = commands.add_parser("spectrum")
    spectrum.add_argument("csv")
    spectrum.add_argument("png")
    spectrum.add_argument("--corner", default="tt")

    for command_parser in (supply, band, mu, drive, spectrum):
        command_parser.add_argument("--macro", default="pa", choices=sorted(runs.MACROS))

    args = parser.parse_args()
    try:
        if args.plot == "supply":
            supplies = sweep_values(args.vdd)
            if len(supplies) < 5:
                raise PlotError(f"{len(supplies)} supply points, at least 5 are drawn")
            draw_supply(args.out, sweep_values(args.corners), supplies, args.png, args.macro)
        elif args.plot == "band":
            draw_band(args.out, args.corner, sweep_values(args.freq), args.png, args.macro)
        elif args.plot == "mu":
            draw_mu(args.out, sweep_values(args.corners), args.png, args.macro)
        elif args.plot == "drive":
            draw_drive(args.out, sweep_values(args.corners), args.png, args.macro)
        else:
            draw_spectrum(args.csv, args.corner, args.png, args.macro)
    except (PlotError, OSError, KeyError, ValueError) as error:
        raise SystemExit(f"plots: {args.plot}: {error}")


if __name__ == "__main__":
    main()
