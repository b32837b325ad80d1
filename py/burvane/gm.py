# ---------------------------------------------------------------------------
# gm.py    Input-stage transconductance spread
# ---------------------------------------------------------------------------

from burvane.errors import MeasurementError
from burvane.worst import worst_max, worst_min

MINIMUM_POINTS = 10
RANGE_SLACK    = 1e-3   # V, allowed gap at each end of 0 to VDD


def gm_figures(vcm, gm, vdd, dv):
    """Spread in percent, the extreme points of gm over 0 to vdd, and the
    largest DC differential input that the loop leaves over the sweep."""
    if len(dv) != len(vcm) or len(gm) != len(vcm):
        raise MeasurementError(f"gm: {len(vcm)} common-mode points, {len(gm)} gm "
                               f"and {len(dv)} differential inputs")
    if len(vcm) < MINIMUM_POINTS:
        raise MeasurementError(f"gm: {len(vcm)} common-mode points, at least "
                               f"{MINIMUM_POINTS} needed")
    if vcm[0] > RANGE_SLACK or vcm[-1] < vdd - RANGE_SLACK:
        raise MeasurementError(f"gm: sweep {vcm[0]:.4g} V to {vcm[-1]:.4g} V "
                               f"does not cover 0 V to {vdd:.4g} V")
    for point, value in zip(vcm, gm):
        if value <= 0:
            raise MeasurementError(f"gm: gm = {value:.4g} S at {point:.4g} V, "
                                   f"must be positive")

    points = list(zip(vcm, gm))
    gm_max, vcm_at_max = worst_max(points)
    gm_min, vcm_at_min = worst_min(points)
    dv_max, vcm_at_dv_max = worst_max(zip(vcm, (abs(value) for value in dv)))
    return {
        "spread_pct":    (gm_max / gm_min - 1.0) * 100.0,
        "gm_min_us":     gm_min * 1e6,
        "gm_max_us":     gm_max * 1e6,
        "vcm_at_min":    vcm_at_min,
        "vcm_at_max":    vcm_at_max,
        "dv_max_mv":     dv_max * 1e3,
        "vcm_at_dv_max": vcm_at_dv_max,
    }
