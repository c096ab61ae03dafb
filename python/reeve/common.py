"""Filter frame and the kit's MIM model, shared by the synthesis, the capacitor table and the model."""

import numpy as np

ORDER = 5
SAMPLE_RATE = 500e3

# Kit MIM model, C = ca (w + dw) (l + dw) with w, l in um
MIM_CA_NOM = 2.0e-15
MIM_DW_NOM = 0.15
MIM_CA_HIGH = 2.23e-15
MIM_DW_HIGH = 0.245
MIM_CA_LOW = 1.78e-15
MIM_DW_LOW = 0.055
UNIT_SIDE_UM = 5.0
FRACTION_MIN_UM = 1.0


def mim_capacitance(width_um, length_um, ca=MIM_CA_NOM, dw=MIM_DW_NOM):
    return ca * (width_um + dw) * (length_um + dw)


UNIT_F = mim_capacitance(UNIT_SIDE_UM, UNIT_SIDE_UM)


def delta_response(a, b, c, d, z):
    n = len(b)
    out = []
    for zk in np.atleast_1d(z):
        out.append(c @ np.linalg.solve((zk - 1.0) * np.eye(n) - a, b) + d)
    return np.array(out)
