"""Synthetic ngspice wrdata files for the tests"""

import numpy as np


def write(path, scale_name, scale, vectors):
    names = list(vectors)
    table = np.column_stack([scale] + [vectors[name] for name in names])
    lines = [" ".join([scale_name] + names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write_complex(path, freq, vectors):
    """Write complex sweeps as ngspice wrdata does, real and imaginary columns under one name."""
    lines = [" ".join(["frequency"] + [f"{name} {name}" for name in vectors])]
    for k, f in enumerate(freq):
        fields = [f]
        for values in vectors.values():
            fields += [values[k].real, values[k].imag]
        lines.append(" ".join(f"{x:.9e}" for x in fields))
    path.write_text("\n".join(lines) + "\n")
