"""Design stage current by bias code and corner"""

import numbers

# Drain current of M1 at code 4 in mA, stage_ma of the replica bench on the
# schematic of the gm-holding bias cell (`make replicas`, five corners and
# four crossings). They follow the bias cell and change with it.
CODE4_MA = {
    "tt": 1.6411,
    "ss_hot": 1.3989,
    "ss_cold": 1.2084,
    "ff_hot": 2.1385,
    "ff_cold": 1.8727,
    "ss_1v32_cold": 1.3137,
    "ff_1v08_hot": 2.0265,
    "ss_bcs_hot": 1.7189,
    "ff_wcs_cold": 1.4922,
}

CODES = range(8)


def design_current(code, corner):
    """Design quiescent current of the power stage in A, (4 + code)/8 of the corner's code-4 current."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
        raise ValueError(f"bias code {code!r} is not an integer from 0 to 7")
    if corner not in CODE4_MA:
        raise ValueError(f"corner {corner!r} has no design stage current")
    return 1e-3 * CODE4_MA[corner] * (4 + int(code)) / 8
