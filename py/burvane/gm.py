# ---------------------------------------------------------------------------
# gm.py    Input-stage transconductance spread
# ---------------------------------------------------------------------------

import math

from burvane.errors import MeasurementError
from burvane.worst import worst_max, worst_min

MINIMUM_POINTS = 10
RANGE_SLACK    = 1e-3   # V, allowed gap or overrun at each end of 0 to VDD

# The benches step evenly and set their last point to VDD itself, which can
# make the last step up to 1.5 steps long. A longer step is a gap in which a
# dip of gm goes unseen.
SPACING_RATIO  = 1.6    # of the median step, longest step allowed


def check_even_sweep(vcm, label):
    """Refuses a common-mode sweep that does not rise, or that has a gap."""
    steps = [after - before for before, after in zip(vcm, vcm[1:])]
    for index, step in enumerate(steps, start=1):
        if step <= 0:
            raise MeasurementError(f"{label}: common mode does not rise at point "
                                   f"{index} ({vcm[index]:.4g} V)")
    median = sorted(steps)[len(steps) // 2]
    longest = max(steps)
    if longest > SPACING_RATIO * median:
        index = steps.index(longest)
        raise MeasurementError(f"{label}: uneven sweep, {longest * 1e3:.4g} mV from "
                               f"{vcm[index]:.4g} V to {vcm[index + 1]:.4g} V "
                               f"against a median step of {median * 1e3:.4g} mV "
                               f"(at most {SPACING_RATIO:g} times)")


def gm_figures(vcm, gm, vdd, dv):
    """Spread in percent, the extreme points of gm over 0 to vdd, and the
    largest DC differential input that the loop leaves over the sweep."""
    if len(dv) != len(vcm) or len(gm) != len(vcm):
        raise MeasurementError(f"gm: {len(vcm)} common-mode points, {len(gm)} gm "
                               f"and {len(dv)} differential inputs")
    if len(vcm) < MINIMUM_POINTS:
        raise MeasurementError(f"gm: {len(vcm)} common-mode points, at least "
                               f"{MINIMUM_POINTS} needed")
    for name, values in (("vcm", vcm), ("gm", gm), ("dv", dv)):
        for value in values:
            if not math.isfinite(value):
                raise MeasurementError(f"gm: {name} holds {value!r}, not a "
                                       f"finite number")

    # sweep range and spacing
    if vcm[0] > RANGE_SLACK or vcm[-1] < vdd - RANGE_SLACK:
        raise MeasurementError(f"gm: sweep {vcm[0]:.4g} V to {vcm[-1]:.4g} V "
                               f"does not cover 0 V to {vdd:.4g} V")
    if vcm[0] < -RANGE_SLACK or vcm[-1] > vdd + RANGE_SLACK:
        raise MeasurementError(f"gm: sweep {vcm[0]:.4g} V to {vcm[-1]:.4g} V "
                               f"runs beyond 0 V to VDD ({vdd:.4g} V)")
    check_even_sweep(vcm, "gm")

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
