#!/usr/bin/env python3
"""Package page from the runs of make package"""

import sys
from dataclasses import dataclass
from pathlib import Path

from post_log import RunError, read_figures

# Inductance of each ground bondwire in nH, as make package sweeps it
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


def run_folder(root, bench, corner, ground_nh):
    """The folder of one run, with the swept value spelled as signoff spells it."""
    return Path(root) / bench / "spec" / bench / f"{corner}_ground_nh_{float(ground_nh)}"


def check_post(log):
    if log.is_file() and CRASH in log.read_text():
        raise RunError(f"{log}: the post script failed")


def check_netlist(folder):
    """Fail on a run whose pa_core is not the extracted core."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise RunError(f"{cells}: missing")
    if not any(line.startswith("* pa_core, extracted") for line in cells.read_text().splitlines()):
        raise RunError(f"{cells}: pa_core is not the extracted core")


def collect(root):
    """Every figure of the table, as results[ground_nh][column]."""
    root = Path(root)
    if not root.is_dir():
        raise RunError(f"{root}: no such folder")
    results = {}
    for ground_nh in GROUND_NH:
        results[ground_nh] = {}
        for (bench, corner), names in RUNS.items():
            # read one run
            folder = run_folder(root, bench, corner, ground_nh)
            check_post(folder / "post.log")
            figures = read_figures(folder / "post.log", names)
            check_netlist(folder)

            # file its figures under their columns
            for column in COLUMNS:
                if (column.bench, column.corner) == (bench, corner):
                    results[ground_nh][column] = figures[column.figure]
            shown = ", ".join(f"{name} = {figures[name]:g}" for name in names)
            print(f"package: {bench} at {corner}, {ground_nh} nH: {shown}")
    return results


def misses(row):
    return [column for column in COLUMNS if not column.holds(row[column])]


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def miss_words(row):
    """The figures of one row that miss, as a clause."""
    missed = [column.label() for column in misses(row)]
    verb = "misses its limit" if len(missed) == 1 else "miss their limits"
    return f"{joined(missed)} {verb}"


def limit_sentence(results):
    """The largest inductance up to which every figure holds, or that none does."""
    for index, ground_nh in enumerate(GROUND_NH):
        if not misses(results[ground_nh]):
            continue
        clause = miss_words(results[ground_nh])
        if index == 0:
            return (f"No inductance of the sweep holds every figure. At the smallest, {ground_nh} nH "
                    f"per ground pin, {clause}.")
        sentence = (f"The largest ground inductance per pin at which every figure holds is "
                    f"{GROUND_NH[index - 1]} nH. At {ground_nh} nH, {clause}.")

        # name a larger inductance that holds again, which the limit leaves out
        again = [f"{larger} nH" for larger in GROUND_NH[index + 1:] if not misses(results[larger])]
        if again:
            sentence += (f" Every figure holds again at {joined(again)}, but an inductance above the "
                         "first miss does not count.")
        return sentence
    return (f"The largest ground inductance per pin at which every figure holds is {GROUND_NH[-1]} nH, "
            "the largest swept.")


def cell(column, value):
    text = f"{value:.{column.digits}f}"
    return text if column.holds(value) else f"**{text} miss**"


def table(results):
    rows = [["Ground inductance per pin (nH)"] + [column.heading() for column in COLUMNS]]
    for ground_nh, row in results.items():
        rows.append([ground_nh] + [cell(column, row[column]) for column in COLUMNS])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return lines


def page(results):
    sweep = ", ".join(GROUND_NH[:-1]) + f" and {GROUND_NH[-1]}"
    text = [
        "Ground bondwires",
        "================",
        "",
        "This page gives the amplifier's figures against the inductance of its two ground bondwires, "
        f"vss and vss_pa, which ``ground_nh`` in ``benches/package.spice`` sets to {sweep} nH each "
        "(coupled, k = 0.3). The stab bench runs at ff_cold and ss_cold and the pa bench at ss_hot and "
        "ff_cold, all on the extracted core. The page is generated by ``scripts/package.py`` from the "
        "runs of ``make package``, so do not edit it by hand. Run ``make package`` again after you "
        "change the core, the benches or the package model.",
        "",
        "Limit",
        "-----",
        "",
        limit_sentence(results),
        "",
        "Figures",
        "-------",
        "",
        "A figure that misses its limit is printed in bold and marked miss. The limits are a least mu "
        "above 1, an output power of at least 5 dBm, a drain efficiency of at least 22% and a peak Vds "
        "of M2 of at most 1.5 V.",
        "",
    ] + table(results)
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
    print(f"package: wrote {output} from {len(GROUND_NH) * len(RUNS)} runs")


if __name__ == "__main__":
    main()
