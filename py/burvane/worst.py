# ---------------------------------------------------------------------------
# worst.py    Worst-case pickers over named figures
# ---------------------------------------------------------------------------

import math
from numbers import Real

from burvane.errors import MeasurementError


def _pairs(items):
    pairs = list(items.items()) if isinstance(items, dict) else list(items)
    if not pairs:
        raise MeasurementError("no values to pick a worst case from")

    # max and min skip past NaN depending on where it stands, so the answer
    # would follow the order of the figures.
    for name, value in pairs:
        if isinstance(value, bool) or not isinstance(value, Real) \
                or not math.isfinite(value):
            raise MeasurementError(f"{name}: {value!r} is not a finite number, "
                                   f"no worst case can be picked")
    return pairs


def worst_max(items):
    """Largest value of (name, value) pairs or a dict, as (value, name)."""
    name, value = max(_pairs(items), key=lambda pair: pair[1])
    return value, name


def worst_min(items):
    """Smallest value of (name, value) pairs or a dict, as (value, name)."""
    name, value = min(_pairs(items), key=lambda pair: pair[1])
    return value, name
