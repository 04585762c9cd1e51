"""Operating points that a DC figure may use."""

import numpy as np

from blenaro import MeasurementError

RAIL_MARGIN = 0.050
WE_TOLERANCE = 1e-3


def check_points(current, vout, we, vg, vdd, what="record"):
    """Refuse the record if any point is near a rail or has WE off VG.

    vout, we and vg are taken from vss. A point whose output lies within
    50 mV of either rail, or whose electrode sits more than 1 mV from VG, is
    no closed-loop point: its slope would be the op-amp's swing, not the
    feedback network's.
    """
    current, vout, we, vg = (np.broadcast_to(np.asarray(values, dtype=float), np.shape(vout))
                             for values in (current, vout, we, vg))
    if vout.ndim != 1 or vout.size == 0:
        raise MeasurementError(f"{what}: no points")
    if not np.all(np.isfinite(vout)) or not np.all(np.isfinite(we)):
        raise MeasurementError(f"{what}: a point is not a finite number")

    for k in range(vout.size):
        where = f"{what}: point {k} at {current[k] * 1e12:.4g} pA"
        if vout[k] < RAIL_MARGIN or vout[k] > vdd - RAIL_MARGIN:
            raise MeasurementError(
                f"{where} has the output at {vout[k]:.4f} V, within "
                f"{RAIL_MARGIN * 1e3:g} mV of a rail (0 and {vdd:g} V)")
        if abs(we[k] - vg[k]) > WE_TOLERANCE:
            raise MeasurementError(
                f"{where} has WE {(we[k] - vg[k]) * 1e3:.3f} mV off VG, more than "
                f"{WE_TOLERANCE * 1e3:g} mV")
