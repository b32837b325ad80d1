# ---------------------------------------------------------------------------
# worst.py    Worst-case pickers over named figures
# ---------------------------------------------------------------------------

from burvane.errors import MeasurementError


def _pairs(items):
    pairs = list(items.items()) if isinstance(items, dict) else list(items)
    if not pairs:
        raise MeasurementError("no values to pick a worst case from")
    return pairs


def worst_max(items):
    """Largest value of (name, value) pairs or a dict, as (value, name)."""
    name, value = max(_pairs(items), key=lambda pair: pair[1])
    return value, name


def worst_min(items):
    """Smallest value of (name, value) pairs or a dict, as (value, name)."""
    name, value = min(_pairs(items), key=lambda pair: pair[1])
    return value, name
