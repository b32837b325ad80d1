# ---------------------------------------------------------------------------
# wake.py    Wake-up figures from power-down records
# ---------------------------------------------------------------------------

from burvane.errors import MeasurementError
from burvane.settling import Step, settling_time

MINIMUM_SWING = 0.5     # V, least pd swing read as a toggling pin
EDGE_LEVEL    = 0.5     # of the pd swing, crossing that marks an edge
EDGE_START    = 0.01    # of the pd swing, departure that starts an edge
SECOND_WITHIN = 1e-6    # s, latest second power-down after the first wake-up


# ---------------------------------------------------------------------------
# Edges of pd
# ---------------------------------------------------------------------------

def _edges(time, pd, falling):
    if len(time) != len(pd) or len(time) < 2:
        raise MeasurementError("pd record is empty or its length differs "
                               "from the time axis")
    low, high = min(pd), max(pd)
    if high - low < MINIMUM_SWING:
        raise MeasurementError(f"pd swings only {high - low:.3g} V, "
                               f"no edge to start from")
    threshold = low + EDGE_LEVEL * (high - low)
    edges = []
    for index in range(1, len(time)):
        before, after = pd[index - 1], pd[index]
        crossed = (before > threshold >= after) if falling \
            else (before < threshold <= after)
        if crossed:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1]
                         + fraction * (time[index] - time[index - 1]))
    return edges


def falling_edges(time, pd):
    return _edges(time, pd, falling=True)


def rising_edges(time, pd):
    return _edges(time, pd, falling=False)


# ---------------------------------------------------------------------------
# One wake-up
# ---------------------------------------------------------------------------

def wake_up(time, pd, out, isupply, final, number=1, label="wake-up"):
    """Figures of the number-th falling edge of pd, up to the next rising
    edge or the end of the record, against final, the output's DC level with
    pd low: settle time in s, the output's least and greatest value, its
    excursion beyond the span from its value at the edge to final, the peak
    supply current and the edge time."""
    if not len(time) == len(pd) == len(out) == len(isupply):
        raise MeasurementError(f"{label}: {len(time)} times against {len(pd)} "
                               f"pd, {len(out)} out and {len(isupply)} supply "
                               f"samples")
    falls = falling_edges(time, pd)
    if len(falls) < number:
        raise MeasurementError(f"{label}: {len(falls)} falling edges of pd, "
                               f"edge {number} needed")
    start = falls[number - 1]
    later = [edge for edge in rising_edges(time, pd) if edge > start]
    stop = later[0] if later else time[-1]

    # The window closes where pd starts to rise, before the output moves.
    first = next(index for index, value in enumerate(time) if value >= start)
    end = max(index for index, value in enumerate(time) if value <= stop)
    if later:
        quiet = min(pd) + EDGE_START * (max(pd) - min(pd))
        while end > first and pd[end] > quiet:
            end -= 1
    if end <= first:
        raise MeasurementError(f"{label}: no record after the edge of pd")
    settle = settling_time(time, out, Step(start, out[first], final, end),
                           final)

    window = out[first:end + 1]
    least, greatest = min(window), max(window)
    lower, upper = sorted((out[first], final))
    excursion = max(lower - least, greatest - upper, 0.0)
    peak = max(isupply[first:end + 1])
    return {"settle": settle, "least": least, "greatest": greatest,
            "excursion": excursion, "peak": peak, "edge": start}


def check_second_cycle(time, pd, first_settle):
    """Time from the end of the first wake-up to pd rising again, which
    must lie within SECOND_WITHIN."""
    falls = falling_edges(time, pd)
    rises = [edge for edge in rising_edges(time, pd) if falls and edge > falls[0]]
    if len(falls) < 2 or not rises:
        raise MeasurementError("second cycle: pd does not fall, rise and fall "
                               "again")
    gap = rises[0] - (falls[0] + first_settle)
    if not 0 < gap <= SECOND_WITHIN:
        raise MeasurementError(f"second cycle: pd rises {gap * 1e6:.3g} us "
                               f"after the first wake-up settles, not within "
                               f"{SECOND_WITHIN * 1e6:g} us")
    return gap
