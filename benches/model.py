"""Model bench: drive sweep, fit and check at rated drive"""

import csv
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import pa_model  # noqa: E402
import post  # noqa: E402
import records  # noqa: E402

RATED_DBM = post.AVAILABLE_DBM

# Levels of available power for the fit, run in ascending order with rated
# drive among them. Rated drive always runs and stays out of the fit.
SWEEP_DBM = (-25.0, -20.0, -16.0, -13.0, -11.0, -9.0, -8.0, -5.5, -4.0, -2.0, 0.0, 2.0)

# Rating of sg13_lv. The first level whose worst stress peak reaches it ends
# the sweep, and it and every level above stay out of the fit.
STRESS_LIMIT_V = 1.5
FIT_LEVELS = 6

STRESS_NAMES = [f"{device}_{pair}_peak" for device in post.DEVICES for pair in ("vds", "vgs", "vgd")]

# ngspice runs at once, each on one thread
JOBS = 3

# Step limit of the variant include in place of the pa bench's own. The
# AM-PM is read against the lowest level, run with the same step.
MAX_STEP = "$&model_step"

TRAN = re.compile(r"^(tran \S+ \S+ 0 )(\S+)$", re.M)
SOURCE = re.compile(r"^(vsrc src 0 dc 0 sin\(0 )([0-9.eE+-]+)( .*)$", re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)
EXTRACTED = re.compile(r"^\* (\S+), extracted\b", re.M)
RECORD_SEED = 1

# The kit's standard cells come with their own layout in every configuration,
# so they do not tell how the macro's cells are given
KIT_CELL = re.compile(r"sg13g2_", re.I)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


def source_amplitude(available_dbm):
    """Open-circuit peak of a 50 ohm source with this available power."""
    return np.sqrt(8 * post.SOURCE_OHMS * 1e-3 * 10 ** (available_dbm / 10))


def read_includes(text, folder, provided):
    """Deck text with each included file read in place, and the files that define a cell of provided left out."""
    def include(match):
        path = (folder / match[1]).resolve()
        body = path.read_text()
        if provided & set(SUBCKT.findall(body)):
            return f"* {match[1]} is in the netlist under test"
        return read_includes(body, path.parent, provided)

    return INCLUDE.sub(include, text)


def netlist_kind(text):
    """'extracted' where the netlist gives every cell of the macro extracted, 'schematic' where it gives none.

    A cell is extracted where a header line "* NAME, extracted" names it."""
    cells = [name for name in dict.fromkeys(SUBCKT.findall(text)) if not KIT_CELL.match(name)]
    if not cells:
        raise ValueError("the netlist defines no cell of the macro")
    extracted = set(EXTRACTED.findall(text))
    drawn = [name for name in cells if name in extracted]
    if not drawn:
        return "schematic"
    if len(drawn) == len(cells):
        return "extracted"
    return f"extracted {', '.join(drawn)}, schematic {', '.join(c for c in cells if c not in extracted)}"


def spice_number(text):
    """Value of a SPICE number such as 403.5e6 or 2.45g."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def header_param(path, name):
    """Value of .param name in the header or the files that it includes, defined exactly once."""
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", re.M | re.I)
    header = Path(path).read_text()
    includes = [Path(path).parent / match.strip('"') for match in INCLUDE.findall(header)]
    texts = [header] + [include.read_text() for include in includes]
    values = [value for text in texts for value in pattern.findall(text)]
    if len(values) != 1:
        raise ValueError(f"{path}: {len(values)} definitions of .param {name} in the header and its includes")
    return spice_number(values[0])


def drive_deck(template, available_dbm, header, netlist):
    """The pa bench's own deck at another drive level, with signoff's models, variant include and cells.

    The header carries the configuration's variant include."""
    text, count = SOURCE.subn(lambda m: f"{m[1]}{source_amplitude(available_dbm):.6g}{m[3]}", template)
    if count != 1:
        raise ValueError("benches/pa.spice: no single 50 ohm sine source to scale")
    text, count = TRAN.subn(lambda m: f"{m[1]}{MAX_STEP}", text)
    if count != 1:
        raise ValueError("benches/pa.spice: no single transient with a step limit")
    provided = set(SUBCKT.findall(Path(netlist).read_text()))

    # keep the deck's own levels above the cells, drop its copies of them
    title, body = text.split("\n", 1)
    body = read_includes(body, ROOT / "benches", provided)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


class SweepError(Exception):
    """The sweep gives no figure that can be stated."""


class Stopped(Exception):
    """A run past the end of the sweep was stopped."""


class Processes:
    """ngspice runs in flight by level, so that runs past the end of the sweep can be stopped"""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = {}
        self.stopped = set()
        self.started = []

    def run(self, level, folder):
        """Output and exit code of ngspice on folder/run.sp."""
        with self.lock:
            if level in self.stopped:
                raise Stopped(level)
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True)
            self.running[level] = process
            self.started.append(level)
        stdout, stderr = process.communicate()
        with self.lock:
            del self.running[level]
            if level in self.stopped:
                raise Stopped(level)
        return process.returncode, stdout + stderr

    def stop(self, level):
        with self.lock:
            self.stopped.add(level)
            process = self.running.get(level)
            if process is not None and process.poll() is None:
                process.terminate()


def simulate(folder, deck, available_dbm, processes):
    """Drive figures of one level, with the stress peaks of M1 to M4 under 'stress'."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    code, log = processes.run(available_dbm, folder)
    (folder / "run.log").write_text(log)
    failed = code != 0 or re.search(
        r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log)
    wave = folder / "pa_wave.txt"
    if failed or not wave.exists():
        raise RuntimeError(f"ngspice failed in {folder}; see its run.log")
    time, vectors = measure.read_wrdata(wave, post.DRIVE_VECTORS)
    figures = post.drive_figures(wave, available_dbm, record=(time, vectors))
    figures["stress"] = post.stress_peak_values(time, vectors, post.RF_START)
    return figures


def worst_stress(peaks):
    """Name and value of the highest stress peak."""
    if not peaks:
        raise ValueError("no stress peaks")
    values = {}
    for name, value in peaks.items():
        values[name] = float(value)
        if not np.isfinite(values[name]) or values[name] < 0:
            raise ValueError(f"stress peak {name} is {value}, not a finite magnitude")
    name = max(values, key=values.get)
    return name, values[name]


def run_sweep(levels, run, stop, jobs=JOBS, always=(), limit=STRESS_LIMIT_V):
    """Run levels in ascending order, jobs at a time, up to the first whose worst stress peak reaches limit.

    run(level) returns the figures of a level with its stress peaks under
    'stress', and stop(level) ends a run in flight. The levels in always run
    wherever the sweep ends. Returns the figures of every level up to and
    including that first one, and of the levels in always, with that first
    level, or None where none reaches the limit. A run that fails at a level
    that counts raises its error, once the levels below it have ended."""
    queue = sorted(set(levels) | set(always))
    results = {}
    failures = {}
    end = None
    flight = {}

    def beyond(level, ceiling):
        return ceiling is not None and level > ceiling and level not in always

    def ceiling():
        return min([level for level in (end, *failures) if level is not None], default=None)

    with ThreadPoolExecutor(jobs) as pool:
        try:
            while queue or flight:
                # start the next levels that still count
                while queue and len(flight) < jobs:
                    level = queue.pop(0)
                    if not beyond(level, ceiling()):
                        flight[pool.submit(run, level)] = level
                if not flight:
                    break

                # judge each run that has ended, lowest first
                done, _ = wait(flight, return_when=FIRST_COMPLETED)
                for future in sorted(done, key=flight.get):
                    level = flight.pop(future)
                    if beyond(level, ceiling()):
                        print(f"model: {level:g} dBm: past the end of the sweep, dropped", file=sys.stderr)
                        continue
                    try:
                        figures = future.result()
                        name, value = worst_stress(figures["stress"])
                    except Exception as error:
                        print(f"model: {level:g} dBm: failed: {error}", file=sys.stderr)
                        failures[level] = error
                    else:
                        results[level] = figures
                        print(f"model: {level:g} dBm: pout {figures['pout_dbm']:.2f} dBm, "
                              f"worst stress peak {value:.3f} V ({name})", file=sys.stderr)
                        if value >= limit and (end is None or level < end):
                            end = level
                            print(f"model: {level:g} dBm reaches {limit:g} V: the sweep ends here",
                                  file=sys.stderr)

                    # stop the runs that no longer count
                    for other in flight.values():
                        if beyond(other, ceiling()):
                            stop(other)
        except BaseException:
            for level in flight.values():
                stop(level)
            raise

    # fail on a run that counts
    for level in sorted(failures):
        if not beyond(level, end):
            raise failures[level]
    return {level: figures for level, figures in results.items() if not beyond(level, end)}, end


def fit_levels(levels, end, count=FIT_LEVELS):
    """Sweep levels below end, the first level at or over the stress limit, with count or more of them."""
    fitted = sorted(level for level in levels if end is None or level < end)
    if len(fitted) < count:
        raise SweepError(f"{len(fitted)} levels under the stress limit, the fit needs {count}")
    return fitted


def stress_limit_point(under, over, limit=STRESS_LIMIT_V):
    """Level and output power where the worst stress peak crosses limit.

    under and over are the figures of the last level under the limit and the
    first at or over it, each with available_dbm, pout_dbm and stress; both
    are read linear in dBm between them."""
    levels = [float(under["available_dbm"]), float(over["available_dbm"])]
    powers = [float(under["pout_dbm"]), float(over["pout_dbm"])]
    peaks = [worst_stress(under["stress"])[1], worst_stress(over["stress"])[1]]
    if not np.all(np.isfinite(levels + powers)) or not levels[0] < levels[1]:
        raise ValueError(f"levels {levels} with powers {powers} do not rise")
    if not peaks[0] < limit <= peaks[1]:
        raise ValueError(f"worst peaks {peaks[0]:.3f} and {peaks[1]:.3f} V do not cross {limit:g} V")
    share = (limit - peaks[0]) / (peaks[1] - peaks[0])
    return (levels[0] + share * (levels[1] - levels[0]), powers[0] + share * (powers[1] - powers[0]))


def compression(model, runs, end, limit=STRESS_LIMIT_V):
    """p1db_in_dbm, p1db_out_dbm and p1db_at_stress_limit of a fitted sweep.

    runs holds the figures of every level run up to end, the first level at
    or over the stress limit (None where the whole sweep stays under it).
    Where the model does not compress within its fit, the point is read on
    the transistor runs past the fit's top, the rated level among them, and
    at the stress limit, 1 dB below the model's peak gain."""
    try:
        p1db = model.p1db_dbm()
    except pa_model.NoCompression as error:
        reason = error
    else:
        return {"p1db_in_dbm": p1db, "p1db_out_dbm": float(model.pout_dbm(p1db)), "p1db_at_stress_limit": 0.0}
    if end is None:
        raise SweepError(f"{reason}, and no stress peak reaches {limit:g} V: no 1 dB compression point")

    # read the output power where the worst peak reaches the limit
    below = [level for level in runs if level < end]
    if not below:
        raise SweepError(f"no level under {limit:g} V below {end:g} dBm")
    under = {**runs[max(below)], "available_dbm": max(below)}
    level, pout = stress_limit_point(under, {**runs[end], "available_dbm": end}, limit)

    # look for compression past the fit, on the transistor runs up to the stress limit
    threshold = model.gain_peak_db() - 1
    fit_top = float(pa_model.amplitude_to_dbm(model.fit_range[1]))
    fitted = [other for other in below if other <= fit_top + 1e-9]
    if not fitted:
        raise SweepError(f"no run at or below the top of the fit, {fit_top:g} dBm")
    past = [max(fitted)] + sorted(other for other in below if other > fit_top + 1e-9)
    points = [(float(other), float(runs[other]["gain_db"])) for other in past]
    points.append((level, pout - level))
    for index, (at, gain) in enumerate(points):
        if gain > threshold:
            continue
        if index == 0:
            raise SweepError(f"the transistors are 1 dB below the model's peak gain at "
                             f"{at:g} dBm, inside the fit, and the model is not")
        start, gain_start = points[index - 1]
        share = (gain_start - threshold) / (gain_start - gain)
        p1db = start + share * (at - start)
        return {"p1db_in_dbm": p1db, "p1db_out_dbm": p1db + threshold, "p1db_at_stress_limit": 0.0}
    return {"p1db_in_dbm": level, "p1db_out_dbm": pout, "p1db_at_stress_limit": 1.0}


def write_sweep(path, rows):
    names = ["available_dbm", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pdc_pa_mw",
             "pdc_total_mw", "de_pct", "pae_pct", *STRESS_NAMES, "worst_peak_v", "worst_peak", "source"]
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(names)
        for row in sorted(rows, key=lambda r: r["available_dbm"]):
            row = {**row, **row["stress"]}
            row["worst_peak"], row["worst_peak_v"] = worst_stress(row["stress"])
            writer.writerow([row[n] if isinstance(row[n], str) else f"{row[n]:.6g}" for n in names])


def write_curve(path, model, low_dbm, high_dbm):
    level = np.linspace(low_dbm, high_dbm, 211)
    a = pa_model.dbm_to_amplitude(level)
    phase = model.am_pm(a) - model.am_pm(a[0])
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["available_dbm", "pout_dbm", "gain_db", "phase_deg", "de_pct"])
        for x, p, ph, de in zip(level, model.pout_dbm(level), phase, 100 * model.drain_efficiency(level)):
            writer.writerow([f"{x:.4f}", f"{p:.5f}", f"{p - x:.5f}", f"{ph:.4f}", f"{de:.4f}"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    template = (ROOT / "benches" / "pa.spice").read_text()

    # name the netlist and the record of the macro's carrier before any run
    kind = netlist_kind(Path(netlist).read_text())
    f0 = header_param(header, "f0")
    record = records.record_for(f0)
    print(f"model: {kind} netlist, f0 {f0 / 1e6:g} MHz, short {record.key} records", file=sys.stderr)

    # run the sweep up to the stress limit, and the rated check
    processes = Processes()

    def run(level):
        deck = drive_deck(template, level, header, netlist)
        return simulate(folder / f"drive_{level:g}", deck, level, processes)

    print(f"model: up to {len(SWEEP_DBM) + 1} transistor runs at {corner}, {JOBS} at a time, "
          f"ending where a stress peak reaches {STRESS_LIMIT_V:g} V", file=sys.stderr)
    figures, end = run_sweep(SWEEP_DBM, run, processes.stop, JOBS, (RATED_DBM,))

    def source(level):
        if level == RATED_DBM:
            return "rated"
        return "sweep" if end is None or level < end else "over_limit"

    rows = [{"available_dbm": level, **figures[level], "source": source(level)} for level in sorted(figures)]
    write_sweep(folder / "sweep.csv", rows)
    fitted = fit_levels([level for level in SWEEP_DBM if level in figures], end)
    print(f"model: {len(processes.started)} transistor runs started, {len(figures)} kept, "
          f"{len(fitted)} levels in the fit, "
          f"{fitted[0]:g} to {fitted[-1]:g} dBm", file=sys.stderr)

    # fit with the rated level left out
    sweep = [figures[level] for level in fitted]
    model = pa_model.fit(fitted, [f["pout_dbm"] for f in sweep], [f["phase_deg"] for f in sweep],
                         [1e-3 * f["pdc_pa_mw"] for f in sweep])
    model.save(folder / "model.json", corner=corner, netlist=kind, f0_hz=f0)
    write_curve(folder / "model_curve.csv", model, fitted[0], fitted[-1])

    # compare at rated drive
    rated = figures[RATED_DBM]
    a_rated = pa_model.dbm_to_amplitude(RATED_DBM)
    pout_model = float(model.pout_dbm(RATED_DBM))
    post.report("pout_err_db", abs(pout_model - rated["pout_dbm"]))
    post.report("pout_model_dbm", pout_model)
    post.report("pout_dbm", rated["pout_dbm"])
    post.report("de_model_pct", 100 * float(model.drain_efficiency(RATED_DBM)))
    post.report("de_pct", rated["de_pct"])
    post.report("am_pm_deg", float(model.am_pm(a_rated) - model.am_pm(model.fit_range[0])))

    # state compression, or the stress limit where the sweep ends first
    point = compression(model, figures, end)
    if point["p1db_at_stress_limit"]:
        print(f"model: the gain stays within 1 dB of its peak up to the stress limit. "
              f"p1db_out_dbm is the output power where the worst peak reaches {STRESS_LIMIT_V:g} V, "
              f"at {point['p1db_in_dbm']:.2f} dBm available", file=sys.stderr)
    for name, value in point.items():
        post.report(name, value)
    post.report("fit_levels", len(fitted))
    post.report("fit_top_dbm", fitted[-1])
    post.report("fit_stress_peak_v", max(worst_stress(figures[level]["stress"])[1] for level in fitted))
    post.report("fit_gain_rms_db", model.fit["gain_rms_db"])
    post.report("fit_phase_rms_deg", model.fit["phase_rms_deg"])
    post.report("fit_supply_rms_pct", model.fit["supply_rms_pct"])

    # short records of the carrier's band through the model
    for name, value in records.short_record_figures(model, RECORD_SEED, record).items():
        post.report(f"{record.key}_{name}", value)


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"model: {error}")
