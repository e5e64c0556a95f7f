"""Stage-induced DNL from the array's step errors.

At each comparator threshold one unit moves to a reference. The input-referred jump of the
converter's transfer there, less the ideal jump, is that transition's DNL.
"""

import numpy as np

from . import backend

EDGE = 1e-9


def transfer(ratios, vin):
    """Input-referred output of stage plus unquantized back end, for unit-to-feedback ratios C_k/C_f.

    Units 1 to 7 carry the code; unit 8 samples and stays at the common mode.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (8,):
        raise ValueError("need eight unit-to-feedback ratios")
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    decisions = vin[:, None] > backend.thresholds()[None, :]
    code = backend.stage_code(decisions)
    up = decisions[:, 7:]
    down = ~decisions[:, 6::-1]
    moved = up.astype(float) - down.astype(float)
    residue = ratios.sum() * vin - backend.REFERENCE * moved @ ratios[:7]
    return code * backend.REFERENCE / backend.STAGE_GAIN + residue / backend.STAGE_GAIN


def step_errors_lsb(ratios):
    t = backend.thresholds()
    jump = transfer(ratios, t + EDGE) - transfer(ratios, t - EDGE)
    return jump / backend.LSB


def dnl_lsb(ratios):
    return backend.worst_abs(step_errors_lsb(ratios))
