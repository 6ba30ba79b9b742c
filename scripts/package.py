#!/usr/bin/env python3
"""Package page from the runs of make package"""

import sys
from dataclasses import dataclass
from pathlib import Path

from post_log import RunError, read_figures

# Bias codes and inductance of each ground bondwire in nH, as make package sweeps them
CODES = ("4", "7")
GROUND_NH = ("0.1", "0.25", "0.5", "1")


@dataclass(frozen=True)
class Column:
    bench: str
    corner: str
    figure: str
    words: str
    unit: str
    kind: str
    limit: float
    digits: int

    def heading(self):
        text = f"{self.words[0].upper()}{self.words[1:]} at {self.corner}"
        return f"{text} ({self.unit})" if self.unit else text

    def label(self):
        return f"the {self.words} at {self.corner}"

    def holds(self, value):
        if self.kind == "above":
            return value > self.limit
        if self.kind == "at least":
            return value >= self.limit
        return value <= self.limit


# Table columns, in order
COLUMNS = (
    Column("stab", "ff_cold", "mu_min", "least mu", "", "above", 1, 3),
    Column("stab", "ss_cold", "mu_min", "least mu", "", "above", 1, 3),
    Column("pa", "ss_hot", "pout_dbm", "output power", "dBm", "at least", 5, 2),
    Column("pa", "ss_hot", "de_pct", "drain efficiency", "%", "at least", 22, 2),
    Column("pa", "ff_cold", "de_pct", "drain efficiency", "%", "at least", 22, 2),
    Column("pa", "ff_cold", "m2_vds_peak", "peak Vds of M2", "V", "at most", 1.5, 3),
)

# Group the columns by run, as (bench, corner) with the figures read from it
RUNS = {}
for column in COLUMNS:
    RUNS.setdefault((column.bench, column.corner), []).append(column.figure)

# A crashed post script leaves this in its post.log, after any figures it printed
CRASH = "Traceback (most recent call last)"


def run_folder(root, bench, corner, code, ground_nh):
    """The folder of one run, named as signoff names it."""
    # signoff joins the swept names in alphabetical order and spells each value as a float
    name = f"{corner}_code_{float(code)}_ground_nh_{float(ground_nh)}"
    return Path(root) / bench / "spec" / bench / name


def check_post(log):
    if log.is_file() and CRASH in log.read_text():
        raise RunError(f"{log}: the post script failed")


def check_code(log, figures, code):
    if figures["bias_code"] != float(code):
        raise RunError(f"{log}: the run is at code {figures['bias_code']:g}, not {code}")


def check_netlist(folder):
    """Fail on a run whose pa_core is not the extracted core."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise RunError(f"{cells}: missing")
    if not any(line.startswith("* pa_core, extracted") for line in cells.read_text().splitlines()):
        raise RunError(f"{cells}: pa_core is not the extracted core")


def collect(root, codes=CODES):
    """Every figure of the tables, as results[code][ground_nh][column], the codes in rising order."""
    root = Path(root)
    if not root.is_dir():
        raise RunError(f"{root}: no such folder")
    results = {}
    for code in sorted(codes, key=float):
        results[code] = {}
        for ground_nh in GROUND_NH:
            results[code][ground_nh] = {}
            for (bench, corner), names in RUNS.items():
                # read one run
                folder = run_folder(root, bench, corner, code, ground_nh)
                log = folder / "post.log"
                check_post(log)
                figures = read_figures(log, names + ["bias_code"])
                check_code(log, figures, code)
                check_netlist(folder)

                # file its figures under their columns
                for column in COLUMNS:
                    if (column.bench, column.corner) == (bench, corner):
                        results[code][ground_nh][column] = figures[column.figure]
                shown = ", ".join(f"{name} = {figures[name]:g}" for name in names)
                print(f"package: {bench} at {corner}, code {code}, {ground_nh} nH: {shown}")
    return results


def misses(row):
    return [column for column in COLUMNS if not column.holds(row[column])]


def first_miss(rows):
    """Index in GROUND_NH of the smallest inductance with a miss, or len(GROUND_NH) where none misses."""
    return next((index for index, ground_nh in enumerate(GROUND_NH) if misses(rows[ground_nh])),
                len(GROUND_NH))


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def code_words(codes):
    return f"code {codes[0]}" if len(codes) == 1 else f"codes {joined(list(codes))}"


def miss_words(row):
    """The figures of one row that miss, as a clause."""
    missed = [column.label() for column in misses(row)]
    verb = "misses its limit" if len(missed) == 1 else "miss their limits"
    return f"{joined(missed)} {verb}"


def code_sentence(code, rows):
    """The largest inductance up to which every figure holds at one code, or that none does."""
    index = first_miss(rows)
    if index == len(GROUND_NH):
        return (f"At code {code}, the largest ground inductance per pin at which every figure holds is "
                f"{GROUND_NH[-1]} nH, the largest swept.")
    ground_nh = GROUND_NH[index]
    clause = miss_words(rows[ground_nh])
    if index == 0:
        return (f"At code {code}, no inductance of the sweep holds every figure. At the smallest, "
                f"{ground_nh} nH per ground pin, {clause}.")
    sentence = (f"At code {code}, the largest ground inductance per pin at which every figure holds is "
                f"{GROUND_NH[index - 1]} nH. At {ground_nh} nH, {clause}.")

    # name a larger inductance that holds again, which the limit leaves out
    again = [f"{larger} nH" for larger in GROUND_NH[index + 1:] if not misses(rows[larger])]
    if again:
        sentence += (f" Every figure holds again at {joined(again)}, but an inductance above the "
                     "first miss does not count.")
    return sentence


def overall_sentence(results):
    """The largest inductance at which every figure holds at every code, and the codes that set it."""
    firsts = {code: first_miss(rows) for code, rows in results.items()}
    index = min(firsts.values())
    swept = code_words(list(results))
    if index == len(GROUND_NH):
        return (f"Over {swept}, the largest ground inductance per pin at which every figure holds is "
                f"{GROUND_NH[-1]} nH, the largest swept.")
    setters = [code for code, first in firsts.items() if first == index]
    setting = code_words(setters)
    if index == 0:
        verb = "misses" if len(setters) == 1 else "miss"
        return (f"Over {swept}, no inductance of the sweep holds every figure, since {setting} "
                f"already {verb} at {GROUND_NH[0]} nH.")
    return (f"Over {swept}, the largest ground inductance per pin at which every figure holds is "
            f"{GROUND_NH[index - 1]} nH, set by {setting}.")


def cell(column, value):
    text = f"{value:.{column.digits}f}"
    return text if column.holds(value) else f"**{text} miss**"


def table(rows):
    entries = [["Ground inductance per pin (nH)"] + [column.heading() for column in COLUMNS]]
    for ground_nh, row in rows.items():
        entries.append([ground_nh] + [cell(column, row[column]) for column in COLUMNS])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for entry in entries:
        lines.append(f"   * - {entry[0]}")
        lines += [f"     - {text}" for text in entry[1:]]
    return lines


def page(results):
    sweep = ", ".join(GROUND_NH[:-1]) + f" and {GROUND_NH[-1]}"
    codes = code_words(list(results))
    text = [
        "Ground bondwires",
        "================",
        "",
        f"This page gives the amplifier's figures at bias {codes} against the inductance of its two "
        f"ground bondwires, vss and vss_pa, which ``ground_nh`` in ``benches/package.spice`` sets to "
        f"{sweep} nH each (coupled, k = 0.3). The stab bench runs at ff_cold and ss_cold and the pa bench "
        "at ss_hot and ff_cold, all on the extracted core and without mismatch samples. The page is "
        "generated by ``scripts/package.py`` from the runs of ``make package``, so do not edit it by hand. "
        "Run ``make package`` again after you change the core, the benches or the package model.",
        "",
        "Limit",
        "-----",
        "",
        overall_sentence(results),
    ]
    for code, rows in results.items():
        text += ["", code_sentence(code, rows)]
    text += [
        "",
        "Figures",
        "-------",
        "",
        "A figure that misses its limit is printed in bold and marked miss. The limits are a least mu "
        "above 1, an output power of at least 5 dBm, a drain efficiency of at least 22% and a peak Vds "
        "of M2 of at most 1.5 V.",
    ]
    for code, rows in results.items():
        heading = f"Code {code}"
        text += ["", heading, "~" * len(heading), ""] + table(rows)
    return "\n".join(text) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: package.py RUN_FOLDER PAGE")
    root, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        results = collect(root)
    except RunError as error:
        raise SystemExit(f"package: {error}") from None
    output.write_text(page(results))
    print(f"package: wrote {output} from {len(CODES) * len(GROUND_NH) * len(RUNS)} runs")


if __name__ == "__main__":
    main()
