# ---------------------------------------------------------------------------
# settling.py    Step finder and settling-time detector
# ---------------------------------------------------------------------------

import math
from bisect import bisect_left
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
END_TIME       = 5e-9    # s, end of the record held to the DC level
END_BAND       = 0.5e-3  # V, allowed from the DC level over END_TIME
MINIMUM_HOLD   = 100e-9  # s, record needed after t0
QUIET_FRACTION = 0.1     # of the window, tail checked for quiet
QUIET_BAND     = 0.5     # of the tolerance, allowed in the quiet tail
DRIFT_BAND     = 0.5     # of the tolerance, drift allowed over one more window
FIT_POINTS     = 200     # even samples of the quiet tail in the slope fit
LEAST_MOVE     = 0.5     # of the step, least movement of out towards the step
LEVEL_MATCH    = 1e-3    # V, DC input level against a step's end level

# The buffer is a unity-gain follower, so out must end near src's end level.
# Its largest static error is 12.6 mV (fs, 1.98 V, 100 C crossing) and an
# output clipped 100 mV short must fail, so 25 mV sits at twice the one and a
# quarter of the other.
FOLLOWER_SLACK = 25e-3   # V, final value allowed from src's end level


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
    if len(src) != len(time):
        raise MeasurementError(f"{len(src)} input samples against "
                               f"{len(time)} times")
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
    """Mean of out over the last END_TIME up to sample end. The curves use
    it; the settling time never does."""
    stop = time[end]
    return _mean(time, out, stop - END_TIME, stop)


def _value_at(time, values, moment):
    """values at moment, linear between the samples."""
    index = min(max(bisect_left(time, moment), 1), len(time) - 1)
    fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def _slope(time, out, start, stop):
    moments = [start + (stop - start) * k / (FIT_POINTS - 1)
               for k in range(FIT_POINTS)]
    values = [_value_at(time, out, moment) for moment in moments]
    mean_time = sum(moments) / FIT_POINTS
    mean_value = sum(values) / FIT_POINTS
    covariance = sum((moment - mean_time) * (value - mean_value)
                     for moment, value in zip(moments, values))
    variance = sum((moment - mean_time) ** 2 for moment in moments)
    return covariance / variance


def tail_slope(time, out, start, end):
    """Least-squares slope in V/s of out from time start to sample end,
    read on FIT_POINTS even samples so that dense steps do not weigh more."""
    return _slope(time, out, start, time[end])


def drift_horizon(time, out, start, end, window):
    """Time over which the tail's slope is carried: the window, or the time
    constant of a tail whose slope decays within the fit."""
    stop = time[end]
    middle = 0.5 * (start + stop)
    early = _slope(time, out, start, middle)
    late = _slope(time, out, middle, stop)
    if early * late <= 0 or abs(late) >= abs(early):
        return window
    constant = (middle - start) / math.log(abs(early) / abs(late))
    return min(window, constant)


def settling_time(time, out, step, final, tolerance=TOLERANCE):
    """Settling time in seconds from t0 to the last exit from the band about
    final, the output's DC level at the step's end level."""
    if len(out) != len(time):
        raise MeasurementError(f"{len(out)} output samples against "
                               f"{len(time)} times")
    if not math.isfinite(final):
        raise MeasurementError(f"DC level {final!r} is not a number")
    at = f"step at {step.t0 * 1e9:.3f} ns"
    stop = time[step.end]
    window = stop - step.t0
    if window < MINIMUM_HOLD:
        raise MeasurementError(f"{at}: only "
                               f"{window * 1e9:.1f} ns of record follow it, "
                               f"{MINIMUM_HOLD * 1e9:.0f} ns needed")

    # end of the record against the DC level
    end_error = max((out[index] - final for index in range(step.end + 1)
                     if time[index] >= stop - END_TIME), key=abs)
    if abs(end_error) > END_BAND:
        raise MeasurementError(f"{at} not settled: out sits "
                               f"{end_error * 1e3:+.3f} mV from its DC level "
                               f"{final:.6g} V in the last "
                               f"{END_TIME * 1e9:g} ns of the record (at most "
                               f"{END_BAND * 1e3:g} mV)")

    # quiet tail
    quiet_start = stop - QUIET_FRACTION * window
    quiet_error = max(abs(out[index] - final) for index in range(step.end + 1)
                      if time[index] >= quiet_start)
    if quiet_error > QUIET_BAND * tolerance:
        raise MeasurementError(f"{at} not settled: "
                               f"out moves {quiet_error * 1e3:.3f} mV from its "
                               f"DC level in the last "
                               f"{QUIET_FRACTION * window * 1e9:.1f} ns")

    # A ring that crosses the DC level near the end of the record passes the
    # level checks, so the tail's fitted slope is carried over one more
    # window and held to the same half band. A tail whose slope decays within
    # the fit is carried over its own time constant instead.
    slope = tail_slope(time, out, quiet_start, step.end)
    horizon = drift_horizon(time, out, quiet_start, step.end, window)
    drift = abs(slope) * horizon
    if drift > DRIFT_BAND * tolerance:
        raise MeasurementError(f"{at} not settled: out still moves "
                               f"{slope * 1e-3:+.3g} uV/ns at the end of the "
                               f"record, {drift * 1e3:.3f} mV in a further "
                               f"{horizon * 1e9:.1f} ns (at most "
                               f"{DRIFT_BAND * tolerance * 1e3:g} mV)")

    # DC level against the input
    if abs(final - step.end_level) > FOLLOWER_SLACK:
        raise MeasurementError(f"{at}: out ends at {final:.4g} V, "
                               f"{(final - step.end_level) * 1e3:.1f} mV from "
                               f"the input's end level {step.end_level:.4g} V "
                               f"(at most {FOLLOWER_SLACK * 1e3:g} mV)")
    sign = 1.0 if step.rising else -1.0
    start_value = _value_at(time, out, step.t0)
    if sign * (final - start_value) < LEAST_MOVE * abs(step.size):
        raise MeasurementError(f"{at}: out moves from {start_value:.4g} V to "
                               f"{final:.4g} V against or short of a "
                               f"{step.size * 1e3:+.0f} mV step of the input")

    # last exit from the band
    first = next(index for index in range(len(time)) if time[index] >= step.t0)
    last_out = None
    for index in range(first, step.end + 1):
        if abs(out[index] - final) > tolerance:
            last_out = index
    if last_out is None:
        raise MeasurementError(f"{at}: out is already "
                               f"within {tolerance * 1e3:g} mV of its final "
                               f"value at the step start")
    error = [value - final for value in out]
    side = 1.0 if error[last_out] > 0 else -1.0
    exit_time = _crossing(time, error, last_out + 1, side * tolerance)
    return exit_time - step.t0


# ---------------------------------------------------------------------------
# DC levels
# ---------------------------------------------------------------------------

def read_levels(path):
    """[(name, input, output)] in volts from a bench's DC level file, one
    operating point a line: a name, the input level in volts and out less
    the input in microvolts. ngspice echoes six digits, so the difference
    keeps the output's microvolts."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"DC levels: {path}: file missing")
    except OSError as error:
        raise MeasurementError(f"DC levels: {path}: {error.strerror}")
    levels = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if len(fields) != 3 or not fields[0].isidentifier():
                raise ValueError
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed DC level line "
                                   f"{line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: DC level that is not "
                                   f"finite: {line.strip()!r}")
        levels.append((fields[0], values[0], values[0] + values[1] * 1e-6))
    if not levels:
        raise MeasurementError(f"{path}: no DC level")
    return levels


def level_at(levels, level, label):
    """out at the DC operating point whose input is level."""
    found = {output for _, source, output in levels
             if abs(source - level) <= LEVEL_MATCH}
    if len(found) != 1:
        raise MeasurementError(f"{label}: {len(found)} DC levels for an "
                               f"input of {level:.4g} V, expected one")
    return found.pop()


def level_named(levels, name, label):
    """out at the DC operating point called name."""
    found = [output for key, _, output in levels if key == name]
    if len(found) != 1:
        raise MeasurementError(f"{label}: {len(found)} DC levels named "
                               f"'{name}', expected one")
    return found[0]
