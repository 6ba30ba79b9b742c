"""Design stage current by bias code and corner"""

import numbers

# Quiescent current of M1 and M2 at code 4 in mA, as iq_pa_ma of the stab
# bench on the extracted core of commit 7e58557: `signoff sim signoff/pa.toml
# stab` at the five corners and `signoff sim benches/crossings.toml stab` at
# the four crossings. They follow the bias cell and change with it.
CODE4_MA = {
    "tt": 2.9924,
    "ss_hot": 2.5077,
    "ss_cold": 1.8786,
    "ff_hot": 4.9924,
    "ff_cold": 3.8213,
    "ss_1v32_cold": 2.4195,
    "ff_1v08_hot": 3.9403,
    "ss_bcs_hot": 3.2241,
    "ff_wcs_cold": 3.0832,
}

CODES = range(8)


def design_current(code, corner):
    """Design quiescent current of the power stage in A, (4 + code)/8 of the corner's code-4 current."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise ValueError(f"bias code {code!r} is not an integer from 0 to 7")
    if corner not in CODE4_MA:
        raise ValueError(f"corner {corner!r} has no design stage current")
    return 1e-3 * CODE4_MA[corner] * (4 + int(code)) / 8
