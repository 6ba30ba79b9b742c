"""Model bench: drive sweep, fit and check at rated drive"""

import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import pa_model  # noqa: E402
import post  # noqa: E402
import records  # noqa: E402

RATED_DBM = post.AVAILABLE_DBM

# Fitted levels of available power: rated drive is left out and run on its own
SWEEP_DBM = (-25.0, -20.0, -16.0, -13.0, -11.0, -9.0, -8.0, -5.5, -4.0)

# ngspice runs at once, each on one thread
JOBS = 2

# A 6 ps step in place of the pa bench's 2 ps halves the run time. At tt and
# rated drive it moved the output power by 0.001 dB and the phase by 1 degree,
# and the AM-PM is read against the lowest level, run with the same step.
MAX_STEP = "6p"

TRAN = re.compile(r"^(tran \S+ \S+ 0 )(\S+)$", re.M)
SOURCE = re.compile(r"^(vsrc src 0 dc 0 sin\(0 )([0-9.eE+-]+)( .*)$", re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)
RECORD_SEED = 1


def source_amplitude(available_dbm):
    """Open-circuit peak of a 50 ohm source with this available power."""
    return np.sqrt(8 * post.SOURCE_OHMS * 1e-3 * 10 ** (available_dbm / 10))


def drive_deck(template, available_dbm, header, netlist):
    """The pa bench's own deck at another drive level, with signoff's models and cells."""
    text, count = SOURCE.subn(lambda m: f"{m[1]}{source_amplitude(available_dbm):.6g}{m[3]}", template)
    if count != 1:
        raise ValueError("benches/pa.spice: no single 50 ohm sine source to scale")
    text, count = TRAN.subn(lambda m: f"{m[1]}{MAX_STEP}", text)
    if count != 1:
        raise ValueError("benches/pa.spice: no single transient with a step limit")
    provided = set(SUBCKT.findall(Path(netlist).read_text()))

    # keep the deck's own levels above the cells, drop its copies of them
    def include(match):
        path = (ROOT / "benches" / match[1]).resolve()
        if provided & set(SUBCKT.findall(path.read_text())):
            return f"* {match[1]} is in the netlist under test"
        return f".include {path}"

    title, body = text.split("\n", 1)
    body = INCLUDE.sub(include, body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(folder, deck, available_dbm):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = result.returncode != 0 or re.search(
        r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log)
    if failed or not (folder / "pa_wave.txt").exists():
        raise RuntimeError(f"ngspice failed in {folder}; see its run.log")
    return post.drive_figures(folder / "pa_wave.txt", available_dbm)


def write_sweep(path, rows):
    names = ["available_dbm", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pdc_pa_mw",
             "pdc_total_mw", "de_pct", "pae_pct", "source"]
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(names)
        for row in sorted(rows, key=lambda r: r["available_dbm"]):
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

    # run the sweep and the rated check
    levels = [*SWEEP_DBM, RATED_DBM]
    print(f"model: {len(levels)} transistor runs at {corner}, {JOBS} at a time", file=sys.stderr)
    with ThreadPoolExecutor(JOBS) as pool:
        runs = {level: pool.submit(simulate, folder / f"drive_{level:g}",
                                   drive_deck(template, level, header, netlist), level)
                for level in levels}
        try:
            figures = {level: run.result() for level, run in runs.items()}
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise

    rows = [{"available_dbm": level, **figures[level],
             "source": "rated" if level == RATED_DBM else "sweep"} for level in levels]
    write_sweep(folder / "sweep.csv", rows)

    # fit with the rated level left out
    sweep = [figures[level] for level in SWEEP_DBM]
    model = pa_model.fit(SWEEP_DBM, [f["pout_dbm"] for f in sweep], [f["phase_deg"] for f in sweep],
                         [1e-3 * f["pdc_pa_mw"] for f in sweep])
    extracted = re.search(r"^\* pa_core, extracted", Path(netlist).read_text(), re.M)
    netlist_kind = "extracted" if extracted else "schematic"
    model.save(folder / "model.json", corner=corner, netlist=netlist_kind)
    write_curve(folder / "model_curve.csv", model, SWEEP_DBM[0], SWEEP_DBM[-1])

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
    p1db = model.p1db_dbm()
    post.report("p1db_in_dbm", p1db)
    post.report("p1db_out_dbm", float(model.pout_dbm(p1db)))
    post.report("fit_gain_rms_db", model.fit["gain_rms_db"])
    post.report("fit_phase_rms_deg", model.fit["phase_rms_deg"])
    post.report("fit_supply_rms_pct", model.fit["supply_rms_pct"])

    # short O-QPSK records through the model
    for name, value in records.short_record_figures(model, RECORD_SEED).items():
        post.report(f"oqpsk_{name}", value)


if __name__ == "__main__":
    main()
