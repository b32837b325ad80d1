# ---------------------------------------------------------------------------
# loop.py    Gain, unity-gain frequency and phase margin
# ---------------------------------------------------------------------------

import cmath
import math

from burvane.errors import MeasurementError

# The phase at the UGF is read linearly in log frequency between the two
# points around the crossing, and its error grows with the square of their
# spacing. A loop with a zero and a double pole past the crossing reads
# 19 deg high at one point a decade and within 0.3 deg at ten, so a tenth of
# a decade is the widest spacing taken there. The benches sweep 20 a decade.
CROSSING_STEP = 0.1     # decades, widest grid step across the crossing


def unwrap(phases):
    result = [phases[0]]
    for phase in phases[1:]:
        delta = phase - result[-1]
        delta -= 2.0 * math.pi * round(delta / (2.0 * math.pi))
        result.append(result[-1] + delta)
    return result


def loop_figures(frequency, ratio, label="loop"):
    """DC gain in dB, UGF in Hz and phase margin in degrees of a return ratio."""
    if len(ratio) != len(frequency) or len(frequency) < 2:
        raise MeasurementError(f"{label}: {len(frequency)} frequencies against "
                               f"{len(ratio)} values of T")
    for value in list(frequency) + list(ratio):
        if not cmath.isfinite(value):
            raise MeasurementError(f"{label}: {value!r} is not a finite number")
    if frequency[0] <= 0:
        raise MeasurementError(f"{label}: frequency must be positive")
    for index in range(1, len(frequency)):
        if frequency[index] <= frequency[index - 1]:
            raise MeasurementError(f"{label}: frequency does not rise at "
                                   f"{frequency[index]:.4g} Hz")
    magnitude = [abs(value) for value in ratio]
    if min(magnitude) == 0:
        raise MeasurementError(f"{label}: |T| is zero at some frequency")

    # low-frequency checks
    if ratio[0].real <= 0:
        raise MeasurementError(f"{label}: T is not positive real at the lowest "
                               f"frequency ({ratio[0]:.4g}), check its sign")
    if magnitude[0] <= 1:
        raise MeasurementError(f"{label}: |T| = {magnitude[0]:.4g} is not above "
                               f"1 at the lowest frequency")
    gain_db = 20.0 * math.log10(magnitude[0])

    # first fall through unity
    crossing = next((index for index in range(1, len(magnitude))
                     if magnitude[index] < 1.0), None)
    if crossing is None:
        raise MeasurementError(f"{label}: |T| never falls through 1 "
                               f"(|T| = {magnitude[-1]:.4g} at "
                               f"{frequency[-1]:.4g} Hz)")
    again = next((index for index in range(crossing, len(magnitude))
                  if magnitude[index] >= 1.0), None)
    if again is not None:
        raise MeasurementError(f"{label}: |T| rises back to 1 at "
                               f"{frequency[again]:.4g} Hz, the UGF is ambiguous")

    # log interpolation at the crossing
    upper, lower = crossing - 1, crossing
    step = math.log10(frequency[lower] / frequency[upper])
    if round(step, 6) > CROSSING_STEP:
        raise MeasurementError(f"{label}: grid too coarse at the crossing, "
                               f"{frequency[upper]:.4g} Hz to "
                               f"{frequency[lower]:.4g} Hz is {step:.3g} "
                               f"decades (at most {CROSSING_STEP:g})")
    fraction = (math.log(magnitude[upper])
                / (math.log(magnitude[upper]) - math.log(magnitude[lower])))
    log_ugf = (math.log(frequency[upper])
               + fraction * (math.log(frequency[lower]) - math.log(frequency[upper])))
    phase = unwrap([cmath.phase(value) for value in ratio])
    phase_at_ugf = phase[upper] + fraction * (phase[lower] - phase[upper])
    margin = 180.0 + math.degrees(phase_at_ugf)
    return gain_db, math.exp(log_ugf), margin
