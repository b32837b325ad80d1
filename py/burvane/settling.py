# ---------------------------------------------------------------------------
# settling.py    Step finder and settling-time detector
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from burvane.errors import MeasurementError

# ---------------------------------------------------------------------------
# Detector settings
# ---------------------------------------------------------------------------

TOLERANCE      = 1e-3    # V, settling band
MINIMUM_STEP   = 50e-3   # V, smallest change of src counted as a step
START_FRACTION = 0.01    # of the step, departure that marks t0
FLAT_BAND      = 1e-4    # V, src spread allowed within a flat level
MINIMUM_FLAT   = 1e-9    # s, shortest flat level
AVERAGE_TIME   = 5e-9    # s, final value averaged over this
MINIMUM_HOLD   = 100e-9  # s, record needed after t0
QUIET_FRACTION = 0.1     # of the window, tail checked for quiet
QUIET_BAND     = 0.5     # of the tolerance, allowed in the quiet tail


@dataclass
class Plateau:
    first: int
    last: int
    level: float


@dataclass
class Step:
    t0: float
    start_level: float
    end_level: float
    end: int            # last sample of the new flat level

    @property
    def size(self):
        return self.end_level - self.start_level

    @property
    def rising(self):
        return self.size > 0


# ---------------------------------------------------------------------------
# Flat levels and steps
# ---------------------------------------------------------------------------

def find_plateaus(time, src, band=FLAT_BAND, minimum=MINIMUM_FLAT):
    plateaus = []
    first = 0
    count = len(src)
    while first < count:
        last = first
        while last + 1 < count and abs(src[last + 1] - src[first]) <= band:
            last += 1
        if last > first and time[last] - time[first] >= minimum:
            level = sum(src[first:last + 1]) / (last - first + 1)
            plateaus.append(Plateau(first, last, level))
            first = last + 1
        else:
            first += 1
    return plateaus


def _crossing(time, values, index, threshold):
    """Time where values cross threshold between samples index-1 and index."""
    before, after = values[index - 1], values[index]
    if after == before:
        return time[index]
    fraction = (threshold - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def find_steps(time, src, minimum_step=MINIMUM_STEP):
    plateaus = find_plateaus(time, src)
    steps = []
    for previous, current in zip(plateaus, plateaus[1:]):
        size = current.level - previous.level
        if abs(size) < minimum_step:
            continue

        # first sample past the start band
        limit = START_FRACTION * abs(size)
        index = previous.last + 1
        while abs(src[index] - previous.level) <= limit:
            index += 1
        sign = 1.0 if size > 0 else -1.0
        t0 = _crossing(time, src, index, previous.level + sign * limit)
        steps.append(Step(t0, previous.level, current.level, current.last))
    return steps


# ---------------------------------------------------------------------------
# Settling time of one step
# ---------------------------------------------------------------------------

def _mean(time, values, start, stop):
    """Time average of a piecewise-linear record over [start, stop]."""
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        slope = (values[index] - values[index - 1]) / span
        value_left = values[index - 1] + slope * (left - time[index - 1])
        value_right = values[index - 1] + slope * (right - time[index - 1])
        area += 0.5 * (value_left + value_right) * (right - left)
    return area / (stop - start)


def final_value(time, out, end):
    """Mean of out over the last AVERAGE_TIME up to sample end."""
    stop = time[end]
    return _mean(time, out, stop - AVERAGE_TIME, stop)


def settling_time(time, out, step, tolerance=TOLERANCE):
    """Settling time in seconds from t0 to the last exit from the band."""
    stop = time[step.end]
    window = stop - step.t0
    if window < MINIMUM_HOLD:
        raise MeasurementError(f"step at {step.t0 * 1e9:.3f} ns: only "
                               f"{window * 1e9:.1f} ns of record follow it, "
                               f"{MINIMUM_HOLD * 1e9:.0f} ns needed")
    final = final_value(time, out, step.end)

    # quiet tail
    quiet_start = stop - QUIET_FRACTION * window
    quiet_error = max(abs(out[index] - final) for index in range(step.end + 1)
                      if time[index] >= quiet_start)
    if quiet_error > QUIET_BAND * tolerance:
        raise MeasurementError(f"step at {step.t0 * 1e9:.3f} ns not settled: "
                               f"out moves {quiet_error * 1e3:.3f} mV from its "
                               f"final value in the last "
                               f"{QUIET_FRACTION * window * 1e9:.1f} ns")

    # last exit from the band
    first = next(index for index in range(len(time)) if time[index] >= step.t0)
    last_out = None
    for index in range(first, step.end + 1):
        if abs(out[index] - final) > tolerance:
            last_out = index
    if last_out is None:
        raise MeasurementError(f"step at {step.t0 * 1e9:.3f} ns: out is already "
                               f"within {tolerance * 1e3:g} mV of its final "
                               f"value at the step start")
    error = [value - final for value in out]
    sign = 1.0 if error[last_out] > 0 else -1.0
    exit_time = _crossing(time, error, last_out + 1, sign * tolerance)
    return exit_time - step.t0
