# ---------------------------------------------------------------------------
# model.py    Parameter fit and figures of the behavioural model
# ---------------------------------------------------------------------------

import cmath
import math

from burvane.errors import MeasurementError
from burvane.worst import worst_max

# ---------------------------------------------------------------------------
# Fit settings
# ---------------------------------------------------------------------------

TABLE_POINTS  = 17       # gm table entries from 0 V to VDD
SLEW_LOW      = 0.3      # of the step, start of the slew-rate window
SLEW_HIGH     = 0.7      # of the step, end of the slew-rate window
HARMONICS     = 9        # highest harmonic counted in the THD


def _finite(name, value):
    if not isinstance(value, (int, float, complex)) or not cmath.isfinite(value):
        raise MeasurementError(f"{name}: '{value}' is not a finite number")
    return value


# ---------------------------------------------------------------------------
# Input stage gm against common mode
# ---------------------------------------------------------------------------

def gm_table(vcm, gm, vdd, count=TABLE_POINTS):
    """gm at count equal steps from 0 V to vdd, linear between the samples."""
    if len(vcm) != len(gm):
        raise MeasurementError(f"gm table: {len(vcm)} common modes against "
                               f"{len(gm)} gm values")
    if len(vcm) < 2:
        raise MeasurementError(f"gm table: {len(vcm)} points, at least 2 needed")
    for index in range(1, len(vcm)):
        if vcm[index] <= vcm[index - 1]:
            raise MeasurementError(f"gm table: common mode does not rise at "
                                   f"{vcm[index]:.4g} V")
    slack = 1e-6
    if vcm[0] > slack or vcm[-1] < vdd - slack:
        raise MeasurementError(f"gm table: samples {vcm[0]:.4g} V to "
                               f"{vcm[-1]:.4g} V do not cover 0 V to "
                               f"{vdd:.4g} V")
    for point, value in zip(vcm, gm):
        _finite("gm", value)
        if value <= 0:
            raise MeasurementError(f"gm table: gm = {value:.4g} S at "
                                   f"{point:.4g} V, must be positive")

    table = []
    for k in range(count):
        level = vdd * k / (count - 1)
        upper = next(i for i in range(1, len(vcm)) if vcm[i] >= level - slack)
        lower = upper - 1
        fraction = (level - vcm[lower]) / (vcm[upper] - vcm[lower])
        fraction = min(max(fraction, 0.0), 1.0)
        table.append(gm[lower] + fraction * (gm[upper] - gm[lower]))
    return table


# ---------------------------------------------------------------------------
# Small-signal parameters from the held-output runs
# ---------------------------------------------------------------------------

def small_signal(low, high, driven_low, driven_high, low_hz, high_hz):
    """First-stage, compensation and output-stage parameters.

    low and high are phasor dicts at low_hz and high_hz with the input
    driven and the output held at AC ground: first-stage current i1 (the
    input stage's signed fold-current sum), the gate voltages vgp and vgn,
    the compensation nodes vcp and vcn, and the current iout that the
    amplifier pushes into its held output. driven_low and driven_high hold
    vgp, vgn and iout with the input held and the output driven with 1 V.
    """
    runs = (("low", low, ("i1", "vgp", "vgn", "vcp", "vcn", "iout")),
            ("high", high, ("i1", "vgp", "vgn", "vcp", "vcn", "iout")),
            ("driven low", driven_low, ("iout",)),
            ("driven high", driven_high, ("vgp", "vgn")))
    for label, run, keys in runs:
        for key in keys:
            if key not in run:
                raise MeasurementError(f"small signal: '{key}' missing from "
                                       f"the {label} run")
            _finite(f"{label} {key}", run[key])
    if not 0 < low_hz < high_hz:
        raise MeasurementError(f"small signal: frequencies {low_hz:g} Hz "
                               f"and {high_hz:g} Hz are not in order")
    omega = 2 * math.pi * high_hz

    def gate(run):
        value = 0.5 * (run["vgp"] + run["vgn"])
        if abs(value) == 0:
            raise MeasurementError("small signal: the output gates do not move")
        return value

    # first stage
    admittance_low = -low["i1"] / gate(low)
    if admittance_low.real <= 0:
        raise MeasurementError(f"small signal: gate conductance "
                               f"{admittance_low.real:.4g} S is not positive, "
                               f"check the sign of i1")
    r1 = 1.0 / admittance_low.real

    # output stage
    gmout = -(low["iout"] / gate(low)).real
    if gmout <= 0:
        raise MeasurementError(f"small signal: output transconductance "
                               f"{gmout:.4g} S is not positive, check the "
                               f"sign of iout")
    conductance = -driven_low["iout"].real
    if conductance <= 0:
        raise MeasurementError(f"small signal: output conductance "
                               f"{conductance:.4g} S is not positive")

    # The Miller branch is split from the gate's own load by the divider
    # that a driven output sees at the gates. Reading it from the output
    # current instead would take the output pair's small phase lag as
    # capacitance, which is of the same size at 1 MHz.
    total = -high["i1"] / gate(high)
    branch = gate(driven_high) * total
    if branch == 0 or (1.0 / branch).imag >= 0:
        raise MeasurementError("small signal: the Miller branch is not "
                               "capacitive")
    miller = -1.0 / (omega * (1.0 / branch).imag)
    gate_capacitance = (total.imag - branch.imag) / omega
    if gate_capacitance < 0:
        raise MeasurementError(f"small signal: gate capacitance "
                               f"{gate_capacitance:.4g} F is negative")

    # nulling time constant of each Miller branch
    constants = []
    for voltage, node in (("vgp", "vcp"), ("vgn", "vcn")):
        if abs(high[node]) == 0:
            raise MeasurementError(f"small signal: {node} does not move")
        constants.append((high[voltage] / high[node] - 1.0).imag / omega)
    tau = 0.5 * sum(constants)
    if tau <= 0:
        raise MeasurementError(f"small signal: nulling time constant "
                               f"{tau:.4g} s is not positive")
    return {
        "r1":    r1,
        "c1":    gate_capacitance,
        "cc":    miller,
        "rz":    tau / miller,
        "gmout": gmout,
        "rout":  1.0 / conductance,
    }


def transconductance_lag(run, parameters, gm, frequency):
    """Time constant of one first-stage pole that the fitted stages lack.

    run holds iout and vd at frequency with the inverting input driven and
    the output held: the current that the amplifier pushes into its output
    and the input difference. The phase of iout/vd against the phase of the
    fitted stages without the pole gives the lag, which the model places on
    the first-stage current.
    """
    for key in ("iout", "vd"):
        if key not in run:
            raise MeasurementError(f"transconductance lag: '{key}' missing")
        _finite(f"transconductance lag {key}", run[key])
    if frequency <= 0:
        raise MeasurementError(f"transconductance lag: frequency "
                               f"{frequency:g} Hz")
    if gm <= 0:
        raise MeasurementError(f"transconductance lag: gm = {gm:.4g} S")
    if run["vd"] == 0 or run["iout"] == 0:
        raise MeasurementError("transconductance lag: the input or the "
                               "output current does not move")
    omega = 2 * math.pi * frequency
    time_constant = parameters["rz"] * parameters["cc"]
    branch = 1j * omega * parameters["cc"] / (1 + 1j * omega * time_constant)
    gate = 1 / parameters["r1"] + 1j * omega * parameters["c1"] + branch
    predicted = gm * (parameters["gmout"] - branch) / gate
    lag = cmath.phase(predicted / (run["iout"] / run["vd"]))
    if not 0 <= lag < 0.45 * math.pi:
        raise MeasurementError(f"transconductance lag: phase lag of "
                               f"{math.degrees(lag):.1f} deg at "
                               f"{frequency:g} Hz is outside 0 to 81 deg")
    return math.tan(lag) / omega


def input_capacitance(current, voltage, frequency):
    """Capacitance of an input from the current it draws at frequency."""
    _finite("input current", current)
    _finite("input voltage", voltage)
    if frequency <= 0:
        raise MeasurementError(f"input capacitance: frequency {frequency:g} Hz")
    if voltage == 0:
        raise MeasurementError("input capacitance: the input does not move")
    capacitance = (current / voltage).imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise MeasurementError(f"input capacitance: {capacitance:.4g} F is "
                               f"not positive, check the sign of the current")
    return capacitance


# ---------------------------------------------------------------------------
# Slew rate of one step
# ---------------------------------------------------------------------------

def _first_crossing(time, values, level, rising, start):
    for index in range(max(start, 1), len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            return index, time[index - 1] + fraction * (time[index] - time[index - 1])
    return None, None


def slew_rate(time, out, start_level, end_level):
    """Slew rate in V/s, positive, between 30% and 70% of a step of out."""
    if len(time) != len(out) or len(time) < 3:
        raise MeasurementError("slew rate: record too short or ragged")
    size = end_level - start_level
    if abs(size) < 1e-3:
        raise MeasurementError(f"slew rate: step of {size:.4g} V is too small")
    rising = size > 0
    if abs(out[0] - start_level) > 0.1 * abs(size):
        raise MeasurementError(f"slew rate: out starts at {out[0]:.4g} V, "
                               f"not at {start_level:.4g} V")
    first_level = start_level + SLEW_LOW * size
    second_level = start_level + SLEW_HIGH * size

    # The window opens at the last crossing of the low level before the high
    # level is reached, because the input edge couples into an unloaded
    # output and can kick it past the low level before it slews.
    end_index, second = _first_crossing(time, out, second_level, rising, 1)
    if end_index is None:
        raise MeasurementError(f"slew rate: out never reaches "
                               f"{second_level:.4g} V")
    first, index = None, 1
    while True:
        index, crossing = _first_crossing(time[:end_index + 1], out[:end_index + 1],
                                          first_level, rising, index)
        if index is None:
            break
        first, index = crossing, index + 1
    if first is None:
        raise MeasurementError(f"slew rate: out never reaches "
                               f"{first_level:.4g} V")
    return (SLEW_HIGH - SLEW_LOW) * abs(size) / (second - first)


def output_rails(vin, vout, vdd):
    """Distance of the lowest output from vss and of the highest from vdd."""
    if len(vin) != len(vout) or len(vin) < 2:
        raise MeasurementError("output rails: sweep too short or ragged")
    if min(vin) > 0.05 * vdd or max(vin) < 0.95 * vdd:
        raise MeasurementError(f"output rails: input {min(vin):.4g} V to "
                               f"{max(vin):.4g} V does not reach both rails")
    low, high = min(vout), max(vout)
    if low < -0.05 or high > vdd + 0.05 or high - low < 0.5 * vdd:
        raise MeasurementError(f"output rails: output {low:.4g} V to "
                               f"{high:.4g} V is not a follower's")
    return max(low, 0.0), max(vdd - high, 0.0)


# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

def model_card(name, module, parameters):
    """A .model line, continued every few parameters."""
    items = [f"{key}={value:.8g}" for key, value in parameters.items()]
    lines = [f".model {name} {module}"]
    for start in range(0, len(items), 4):
        lines.append("+ " + " ".join(items[start:start + 4]))
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def settle_error(model_times, transistor_times):
    """Worse relative settling error in percent over named steps."""
    if set(model_times) != set(transistor_times) or not model_times:
        raise MeasurementError(f"settle error: steps {sorted(model_times)} "
                               f"of the model against "
                               f"{sorted(transistor_times)} of the transistors")
    errors = {}
    for step, reference in transistor_times.items():
        _finite(f"transistor {step}", reference)
        _finite(f"model {step}", model_times[step])
        if reference <= 0 or model_times[step] <= 0:
            raise MeasurementError(f"settle error: {step} has a settling "
                                   f"time that is not positive")
        errors[step] = abs(model_times[step] - reference) / reference * 100.0
    worst, step = worst_max(errors)
    return worst, step


# ---------------------------------------------------------------------------
# Spectrum of a periodic record
# ---------------------------------------------------------------------------

def _fft(values):
    count = len(values)
    if count == 1:
        return list(values)
    even = _fft(values[0::2])
    odd = _fft(values[1::2])
    result = [0j] * count
    for k in range(count // 2):
        twiddle = cmath.exp(-2j * math.pi * k / count) * odd[k]
        result[k] = even[k] + twiddle
        result[k + count // 2] = even[k] - twiddle
    return result


def spectrum(samples, sample_rate):
    """One-sided amplitude spectrum in dBV of a uniformly sampled record.

    The record length must be a power of two and hold whole periods of the
    tone, so no window is used and every harmonic falls on one bin.
    """
    count = len(samples)
    if count < 16 or count & (count - 1):
        raise MeasurementError(f"spectrum: {count} samples, a power of two "
                               f"of at least 16 is needed")
    if sample_rate <= 0:
        raise MeasurementError(f"spectrum: sample rate {sample_rate:g} Hz")
    for value in samples:
        _finite("spectrum sample", value)
    mean = sum(samples) / count
    bins = _fft([value - mean for value in samples])
    frequency, magnitude = [], []
    for k in range(count // 2):
        amplitude = abs(bins[k]) * (1.0 if k == 0 else 2.0) / count
        frequency.append(k * sample_rate / count)
        magnitude.append(20.0 * math.log10(max(amplitude, 1e-15)))
    return frequency, magnitude


def distortion(frequency, magnitude, fundamental):
    """THD and SFDR in dB (both negative) of a tone on exact bins."""
    if len(frequency) != len(magnitude) or len(frequency) < 4:
        raise MeasurementError("distortion: spectrum too short or ragged")
    spacing = frequency[1] - frequency[0]
    tone = round(fundamental / spacing)
    if tone < 1 or abs(tone * spacing - fundamental) > 1e-6 * fundamental:
        raise MeasurementError(f"distortion: {fundamental:g} Hz is not on a "
                               f"bin of {spacing:g} Hz")
    if tone * 2 >= len(frequency):
        raise MeasurementError("distortion: no room for the second harmonic")
    carrier = magnitude[tone]
    power = 0.0
    for order in range(2, HARMONICS + 1):
        index = order * tone
        if index >= len(frequency):
            break
        power += 10.0 ** (magnitude[index] / 10.0)
    thd = 10.0 * math.log10(max(power, 1e-30)) - carrier
    spurs = [value for index, value in enumerate(magnitude)
             if index not in (0, tone)]
    return thd, max(spurs) - carrier
