#!/usr/bin/env python3
"""Ruggedness page from the runs of make ruggedness"""

import sys
from dataclasses import dataclass
from pathlib import Path

import runs
from post_log import RunError, read_figures as read_post_log

RATING = 1.5
RATED_DBM = -7.0
PHASES = tuple(range(0, 360, 45))

# Cases as (VSWR, phase in degrees, dB over rated drive), in table order
SWEEP = ([(1, 0, 0)]
         + [(vswr, phase, 0) for vswr in (2, 3) for phase in PHASES]
         + [(1, 0, 3)]
         + [(2, phase, 3) for phase in PHASES])

DEVICES = ("m1", "m2", "m3", "m4")
TERMINALS = ("vds", "vgs", "vgd")
STRESS = tuple(f"{device}_{terminal}_peak" for device in DEVICES for terminal in TERMINALS)
SETTINGS = ("bias_code", "f0_mhz", "drive_periods", "window_periods")
FIGURES = ("drive_dbm", "gamma_mag", "gamma_deg", "pload_dbm") + STRESS + SETTINGS

# Section titles, in page order
TITLES = {"pa": "The 2.4 GHz macro", "pa405": "pa405, the 405 MHz variant"}

# Peaks below this in every case are left out of the table
SHOWN_FROM = 1.2

# Largest distance between a run's realised load and drive and its case
GAMMA_TOLERANCE = 0.01
PHASE_TOLERANCE = 1.0
DRIVE_TOLERANCE = 0.05


def stress_label(name):
    device, terminal, _ = name.split("_")
    return f"{device.upper()} {terminal[0].upper()}{terminal[1:]}"


def read_figures(path):
    """Figures of one rugged run, every name of FIGURES among them."""
    return read_post_log(path, FIGURES)


def gamma_of(vswr):
    return (vswr - 1) / (vswr + 1)


def matches(case, figures):
    """Whether a run's realised load and drive are those of a case."""
    vswr, phase, overdrive = case
    if abs(figures["gamma_mag"] - gamma_of(vswr)) > GAMMA_TOLERANCE:
        return False
    if abs(figures["drive_dbm"] - RATED_DBM - overdrive) > DRIVE_TOLERANCE:
        return False
    if vswr == 1:
        return True
    error = (figures["gamma_deg"] - phase + 180) % 360 - 180
    return abs(error) <= PHASE_TOLERANCE


@dataclass
class Sweep:
    results: dict
    netlist: runs.Netlist
    folders: list
    conditions: tuple
    settings: dict


def one_setting(found, name):
    """A setting that every run of a sweep shares."""
    values = {figures[name] for _, figures in found.values()}
    if len(values) != 1:
        raise RunError(f"runs differ in {name}: {', '.join(f'{value:g}' for value in sorted(values))}")
    return values.pop()


def collect(root):
    """Figures of every case of SWEEP, from the run folders below root, with the netlist and settings they share."""
    root = Path(root)
    if not root.is_dir():
        raise RunError(f"{root}: no such folder")
    folders = sorted(deck.parent for deck in root.rglob("run.sp"))
    if not folders:
        raise RunError(f"{root}: no runs")

    # match every run to exactly one case
    found = {}
    for folder in folders:
        figures = read_figures(folder / "post.log")
        cases = [case for case in SWEEP if matches(case, figures)]
        if len(cases) != 1:
            raise RunError(f"{folder}: load {figures['gamma_mag']:.4f} at {figures['gamma_deg']:.1f} "
                           f"degrees and {figures['drive_dbm']:.2f} dBm available match "
                           f"{len(cases)} cases of the sweep")
        if cases[0] in found:
            raise RunError(f"{folder}: case {cases[0]} was already run in {found[cases[0]][0]}")
        found[cases[0]] = (folder, figures)
        print(f"ruggedness: {folder.name} is VSWR {cases[0][0]}:1 at {cases[0][1]} degrees, "
              f"{cases[0][2]} dB over rated drive")

    # every case must have run
    missing = [case for case in SWEEP if case not in found]
    if missing:
        raise RunError(f"{root}: no run of {len(missing)} cases, first VSWR {missing[0][0]}:1 at "
                       f"{missing[0][1]} degrees, {missing[0][2]} dB over rated drive")

    # one macro, netlist, corner, code and record for the whole sweep
    try:
        netlist = runs.one_netlist(folders)
        settings = {name: one_setting(found, name) for name in SETTINGS}
    except RunError as error:
        raise RunError(f"{root}: {error}") from None
    conditions = {runs.conditions(folder) for folder in folders}
    if len(conditions) != 1:
        raise RunError(f"{root}: runs differ in process, supply or temperature: {sorted(conditions)}")
    outputs = sorted({folder.parents[2] for folder in folders})
    print(f"ruggedness: {root} holds the {netlist.words()} of {netlist.macro.name}")
    return Sweep({case: found[case][1] for case in SWEEP}, netlist, outputs, conditions.pop(), settings)


def misses(figures):
    return [name for name in STRESS if figures[name] > RATING]


def condition_words(vswr, overdrive):
    load = "a 50 ohm load" if vswr == 1 else f"a VSWR of {vswr}:1 at every phase swept"
    if overdrive == 0:
        return f"{load} at rated drive ({RATED_DBM:g} dBm available)"
    return f"{load} at {overdrive:g} dB over rated drive ({RATED_DBM + overdrive:g} dBm available)"


def limit_sentence(results):
    """One sentence naming the largest mismatch and drive that keep every peak within RATING."""
    conditions = sorted({(vswr, overdrive) for vswr, _, overdrive in results})
    holds = {condition: all(not misses(figures) for (vswr, _, overdrive), figures in results.items()
                            if (vswr, overdrive) == condition)
             for condition in conditions}

    # A condition counts only when every smaller one swept holds too
    def below(condition):
        return [other for other in conditions
                if other != condition and other[0] <= condition[0] and other[1] <= condition[1]]

    safe = [condition for condition in conditions
            if holds[condition] and all(holds[other] for other in below(condition))]
    largest = sorted((condition for condition in safe
                      if not any(condition in below(other) for other in safe)),
                     key=lambda condition: (condition[1], condition[0]))
    if not largest:
        return (f"No case of the sweep keeps every peak at or below {RATING:g} V, "
                f"not even {condition_words(*conditions[0])}.")
    words = ", and ".join(condition_words(*condition) for condition in largest)
    verb = "is" if len(largest) == 1 else "are"
    return (f"The largest mismatch and drive under which every peak of M1 to M4 stays at or below "
            f"{RATING:g} V {verb} {words}.")


def cell(value):
    text = f"{value:.3f}"
    return f"**{text} over**" if value > RATING else text


def realised(vswr, figures):
    if vswr == 1:
        return f"{figures['gamma_mag']:.3f}"
    return f"{figures['gamma_mag']:.3f} at {round(figures['gamma_deg'], 1) % 360:.1f} degrees"


def table(results):
    shown = [name for name in STRESS if max(figures[name] for figures in results.values()) >= SHOWN_FROM]
    header = (["VSWR", "Phase (degrees)", "Drive (dBm available)", "Realised load"]
              + [f"{stress_label(name)} (V)" for name in shown]
              + ["Delivered power (dBm)", f"Within {RATING:g} V"])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    rows = [header]
    for (vswr, phase, overdrive), figures in results.items():
        over = misses(figures)
        verdict = "yes" if not over else "**no**: " + ", ".join(stress_label(name) for name in over)
        rows.append([f"{vswr}:1", "" if vswr == 1 else f"{phase}", f"{RATED_DBM + overdrive:g}",
                     realised(vswr, figures)]
                    + [cell(figures[name]) for name in shown]
                    + [f"{figures['pload_dbm']:.2f}", verdict])
    for row in rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {entry}".rstrip() for entry in row[1:]]
    return shown, lines


def worst(results, condition):
    """Highest peak over the cases of one VSWR and drive, with its name and phase."""
    peaks = [(figures[name], name, phase) for (vswr, phase, overdrive), figures in results.items()
             if (vswr, overdrive) == condition for name in STRESS]
    return max(peaks)


def heading(text, underline):
    return [text, underline * len(text), ""]


def introduction():
    return "\n".join(heading("Ruggedness", "=") + [
        "The cascode shares the drain swing of the power stage between M1 and M2, and that of the driver "
        "between M3 and M4. A load away from 50 ohm, or a drive above the rated -7 dBm, moves that swing "
        "and can take a device past the 1.5 V rating of sg13_lv. This page gives the peaks over a sweep of "
        "load mismatch and drive for each macro. It is generated by ``scripts/ruggedness.py`` from the runs "
        "of ``make ruggedness``, so run ``make ruggedness`` again after a change to a core or the bench. "
        "``make ruggedness405`` runs the sweep of pa405 alone and rewrites its section, keeping the other "
        "as it stands.",
        "",
        "The rugged bench (``benches/rugged.spice``) runs at ff_cold (fast process, 1.32 V, 0 C), the corner "
        "of the highest stress, with bias code 7, the largest quiescent current. The load's reflection "
        "coefficient against 50 ohm is set by ``gamma`` and ``phase`` at the output pad, behind the pad's "
        "0.3 ohm and 60 fF, and the 50 ohm source runs at ``overdrive_db`` over rated drive. The load is a "
        "series R with a series L or C that gives the reflection at the macro's f0, so the harmonics see "
        "that network and not a constant reflection. The peaks of ``|Vds|``, ``|Vgs|`` and ``|Vgd|`` are "
        "taken from the start of drive at 10 ns to the end of the drive record and include the turn-on. "
        "The realised load and the delivered power, ``0.5 |I|^2 R`` at the fundamental, come from the "
        "load's voltage and current over the last periods of the record. Each section names the netlist, "
        "the record and the run folders of its macro.",
    ])


def section(sweep):
    """The section of one macro, from its sweep."""
    results, settings = sweep.results, sweep.settings
    process, vdd, temp = sweep.conditions
    shown, lines = table(results)
    hidden = [(figures[name], name) for figures in results.values() for name in STRESS if name not in shown]
    folders = runs.listed(f"``{folder}``" for folder in sweep.folders)
    verb = "is" if len(sweep.folders) == 1 else "are"
    text = heading(TITLES[sweep.netlist.macro.name], "-") + [
        f"Every run of this section simulated the {sweep.netlist.words()} at {process}, {vdd:g} V, "
        f"{temp:g} C and bias code {settings['bias_code']:g}. The load gives its reflection at "
        f"{runs.frequency_text(settings['f0_mhz'] * 1e6)}, and each record is "
        f"{settings['drive_periods']:g} periods of drive, read over its last {settings['window_periods']:g}. "
        f"The runs {verb} in {folders}.",
        "",
    ] + heading("Limit", "~") + [
        limit_sentence(results),
        "",
    ] + heading("Cases", "~") + [
        f"A peak above {RATING:g} V is printed in bold and marked over, and the last column names every "
        "device and voltage that is over.",
        "",
    ] + lines + [""]
    if hidden:
        value, name = max(hidden)
        text += [f"Peaks that stay below {SHOWN_FROM:g} V in every case are left out of the table. "
                 f"The highest of them is {value:.3f} V ({stress_label(name)}).", ""]
    for vswr, overdrive in sorted({(case[0], case[2]) for case in results}, key=lambda pair: (pair[1], pair[0])):
        value, name, phase = worst(results, (vswr, overdrive))
        where = "" if vswr == 1 else f" at {phase} degrees"
        text.append(f"At VSWR {vswr}:1 and {RATED_DBM + overdrive:g} dBm available, the highest peak is "
                    f"{value:.3f} V ({stress_label(name)}){where}.")
    return "\n".join(text)


def sections_of(text):
    """The section of each macro on a page, from its title to the next title or the end."""
    lines = text.splitlines()
    starts = []
    for number, line in enumerate(lines[:-1]):
        for macro, title in TITLES.items():
            if line == title and lines[number + 1] == "-" * len(title):
                starts.append((number, macro))
    found = {}
    for index, (number, macro) in enumerate(starts):
        if macro in found:
            raise RunError(f"the page holds two sections titled '{TITLES[macro]}'")
        end = starts[index + 1][0] if index + 1 < len(starts) else len(lines)
        found[macro] = "\n".join(lines[number:end]).rstrip()
    return found


def page(sweeps, kept=None):
    """The whole page, with a section from each sweep and the sections of kept for the other macros."""
    sections = dict(kept or {})
    for sweep in sweeps:
        sections[sweep.netlist.macro.name] = section(sweep)
    ordered = [sections[macro] for macro in TITLES if macro in sections]
    return "\n\n".join([introduction()] + ordered) + "\n"


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: ruggedness.py PAGE RUN_FOLDER...")
    output, roots = Path(sys.argv[1]), [Path(arg) for arg in sys.argv[2:]]
    try:
        sweeps = [collect(root) for root in roots]
        macros = [sweep.netlist.macro.name for sweep in sweeps]
        twice = sorted({macro for macro in macros if macros.count(macro) > 1})
        if twice:
            raise RunError(f"more than one folder holds runs of {', '.join(twice)}")
        kept = {}
        if output.is_file():
            kept = {macro: text for macro, text in sections_of(output.read_text()).items() if macro not in macros}
    except RunError as error:
        raise SystemExit(f"ruggedness: {error}") from None
    for macro in TITLES:
        if macro in kept:
            print(f"ruggedness: keeps the section of {macro} as {output} has it")
        elif macro not in macros:
            print(f"ruggedness: no runs of {macro} and no section of it in {output}, so the page has none")
    output.write_text(page(sweeps, kept))
    print(f"ruggedness: wrote {output} from {len(sweeps) * len(SWEEP)} runs")


if __name__ == "__main__":
    main()
