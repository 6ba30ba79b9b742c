"""Figures of one run's post.log"""

import math
from pathlib import Path


class RunError(Exception):
    pass


def read_figures(path, names):
    """Figures printed as 'name = number' in one run's post.log; every name in names must be there."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, separator, value = line.partition(" = ")
        if not separator:
            continue
        name = name.strip()
        if name in figures:
            raise RunError(f"{path}:{number}: {name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise RunError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not math.isfinite(figures[name]):
            raise RunError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return figures
