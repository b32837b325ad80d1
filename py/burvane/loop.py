# ---------------------------------------------------------------------------
# loop.py    Gain, unity-gain frequency and phase margin
# ---------------------------------------------------------------------------

import cmath
import math

from burvane.errors import MeasurementError


def unwrap(phases):
    result = [phases[0]]
    for phase in phases[1:]:
        delta = phase - result[-1]
        delta -= 2.0 * math.pi * round(delta / (2.0 * math.pi))
        result.append(result[-1] + delta)
    return result


def loop_figures(frequency, ratio, label="loop"):
    """DC gain in dB, UGF in Hz and phase margin in degrees of a return ratio."""
    if frequency[0] <= 0:
        raise MeasurementError(f"{label}: frequency must be positive")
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
    fraction = (math.log(magnitude[upper])
                / (math.log(magnitude[upper]) - math.log(magnitude[lower])))
    log_ugf = (math.log(frequency[upper])
               + fraction * (math.log(frequency[lower]) - math.log(frequency[upper])))
    phase = unwrap([cmath.phase(value) for value in ratio])
    phase_at_ugf = phase[upper] + fraction * (phase[lower] - phase[upper])
    margin = 180.0 + math.degrees(phase_at_ugf)
    return gain_db, math.exp(log_ugf), margin
