# ---------------------------------------------------------------------------
# model.py    Parameter fit and figures of the behavioural model
# ---------------------------------------------------------------------------

import cmath
import math

from burvane.errors import MeasurementError
from burvane.gm import check_even_sweep
from burvane.worst import worst_max

# ---------------------------------------------------------------------------
# Fit settings
# ---------------------------------------------------------------------------

TABLE_POINTS   = 17          # gm table entries from 0 V to VDD
STEERED        = 0.5         # V, differential input that steers every pair
CROSSOVER_SPAN = (0.5, 3.0)  # Miller capacitance searched, times the divider's
HARMONICS      = 9           # highest harmonic counted in the THD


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
    slack = 1e-6
    if vcm[0] > slack or vcm[-1] < vdd - slack:
        raise MeasurementError(f"gm table: samples {vcm[0]:.4g} V to "
                               f"{vcm[-1]:.4g} V do not cover 0 V to "
                               f"{vdd:.4g} V")
    if vcm[0] < -slack or vcm[-1] > vdd + slack:
        raise MeasurementError(f"gm table: samples {vcm[0]:.4g} V to "
                               f"{vcm[-1]:.4g} V run beyond 0 V to {vdd:.4g} V")

    # A gap between samples would be bridged by a straight line over
    # whatever gm does inside it.
    check_even_sweep(vcm, "gm table")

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

    stages = output_stage(low, driven_low)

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
        "r1":    stages["r1"],
        "c1":    gate_capacitance,
        "cc":    miller,
        "rz":    tau / miller,
        "gmout": stages["gmout"],
        "rout":  stages["rout"],
    }


def output_stage(low, driven_low):
    """r1, gmout and rout from the low-frequency held-output runs.

    low holds i1, vgp, vgn and iout with the input driven, driven_low iout
    with the output driven with 1 V, as in small_signal.
    """
    for label, run, keys in (("low", low, ("i1", "vgp", "vgn", "iout")),
                             ("driven low", driven_low, ("iout",))):
        for key in keys:
            if key not in run:
                raise MeasurementError(f"output stage: '{key}' missing from "
                                       f"the {label} run")
            _finite(f"{label} {key}", run[key])
    gate = 0.5 * (low["vgp"] + low["vgn"])
    if abs(gate) == 0:
        raise MeasurementError("output stage: the output gates do not move")

    # first stage
    admittance = -low["i1"] / gate
    if admittance.real <= 0:
        raise MeasurementError(f"output stage: gate conductance "
                               f"{admittance.real:.4g} S is not positive, "
                               f"check the sign of i1")

    # output pair
    gmout = -(low["iout"] / gate).real
    if gmout <= 0:
        raise MeasurementError(f"output stage: output transconductance "
                               f"{gmout:.4g} S is not positive, check the "
                               f"sign of iout")
    conductance = -driven_low["iout"].real
    if conductance <= 0:
        raise MeasurementError(f"output stage: output conductance "
                               f"{conductance:.4g} S is not positive")
    return {"r1": 1.0 / admittance.real, "gmout": gmout,
            "rout": 1.0 / conductance}


def gate_levels(levels, gmout, rout, reference):
    """Gate level of the unloaded output at each output level, from the
    level with index reference, where it is zero.

    Its slope is -1/(gmout rout), since a held gate moves the output by
    gmout rout per volt. The slope is integrated by the trapezoid rule.
    """
    if not len(levels) == len(gmout) == len(rout) or len(levels) < 2:
        raise MeasurementError(f"gate levels: {len(levels)} levels, "
                               f"{len(gmout)} gmout and {len(rout)} rout")
    if not 0 <= reference < len(levels):
        raise MeasurementError(f"gate levels: reference index {reference}")
    for index in range(1, len(levels)):
        if levels[index] <= levels[index - 1]:
            raise MeasurementError(f"gate levels: level does not rise at "
                                   f"{levels[index]:.4g} V")
    slopes = []
    for value, resistance in zip(gmout, rout):
        _finite("gate levels gmout", value)
        _finite("gate levels rout", resistance)
        if value <= 0 or resistance <= 0:
            raise MeasurementError(f"gate levels: gmout {value:.4g} S and "
                                   f"rout {resistance:.4g} ohm must be "
                                   f"positive")
        slopes.append(-1.0 / (value * resistance))
    gates = [0.0] * len(levels)
    for index in range(reference + 1, len(levels)):
        gates[index] = gates[index - 1] + 0.5 * (
            slopes[index] + slopes[index - 1]) * (levels[index] - levels[index - 1])
    for index in range(reference - 1, -1, -1):
        gates[index] = gates[index + 1] - 0.5 * (
            slopes[index] + slopes[index + 1]) * (levels[index + 1] - levels[index])
    return gates


def _open_loop(parameters, gm, omega, load):
    """Open-loop gain of the fitted stages into load, without the lag pole."""
    time_constant = parameters["rz"] * parameters["cc"]
    branch = 1j * omega * parameters["cc"] / (1 + 1j * omega * time_constant)
    gate = 1 / parameters["r1"] + 1j * omega * parameters["c1"] + branch
    forward = gm * (parameters["gmout"] - branch) / gate
    output = (parameters["gmout"] * branch / gate + branch * (1 - branch / gate)
              + 1 / parameters["rout"])
    return forward / (load + output)


def crossover_fit(run, parameters, gm, frequency, load):
    """Miller capacitance and lag that give the measured open-loop gain.

    run holds, at frequency, iout and vd with the inverting input driven and
    the output held (the current that the amplifier pushes into its output
    and the input difference), and driven, the current it pushes with the
    inputs held and the output driven with 1 V. load is the admittance on
    the output besides the amplifier. The open-loop gain is
    iout/vd / (load - driven). The lag pole on the first-stage current takes
    the phase that the fitted stages lack, and the Miller capacitance is
    then chosen so that the gain with the pole has the measured magnitude.
    The divider of small_signal reads the Miller capacitors alone, while the
    loop near its crossover also sees the admittance that the cascode
    boosters add at the gates, which the single gate node cannot carry.
    Returns {"cc": F, "delay": s}.
    """
    for key in ("iout", "vd", "driven"):
        if key not in run:
            raise MeasurementError(f"crossover fit: '{key}' missing")
        _finite(f"crossover fit {key}", run[key])
    _finite("crossover fit load", load)
    if frequency <= 0:
        raise MeasurementError(f"crossover fit: frequency {frequency:g} Hz")
    if gm <= 0:
        raise MeasurementError(f"crossover fit: gm = {gm:.4g} S")
    if run["vd"] == 0 or run["iout"] == 0:
        raise MeasurementError("crossover fit: the input or the output "
                               "current does not move")
    omega = 2 * math.pi * frequency
    measured = run["iout"] / run["vd"] / (load - run["driven"])
    if measured == 0 or not cmath.isfinite(measured):
        raise MeasurementError("crossover fit: the open-loop gain is not "
                               "finite")

    def with_lag(miller):
        predicted = _open_loop(dict(parameters, cc=miller), gm, omega, load)
        lag = cmath.phase(predicted / measured)
        return abs(predicted) * math.cos(lag) / abs(measured) - 1.0, lag

    # The gain falls as the capacitance grows, so the root is bracketed on
    # a span about the divider's value and halved on a log scale.
    low, high = (factor * parameters["cc"] for factor in CROSSOVER_SPAN)
    if with_lag(low)[0] < 0 or with_lag(high)[0] > 0:
        raise MeasurementError(f"crossover fit: no Miller capacitance from "
                               f"{low:.4g} F to {high:.4g} F gives the "
                               f"measured gain of {abs(measured):.4g} at "
                               f"{frequency:g} Hz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if with_lag(middle)[0] > 0:
            low = middle
        else:
            high = middle
    miller = math.sqrt(low * high)
    lag = with_lag(miller)[1]

    # The search ends far closer to the root than any real lag, so a lead
    # below 0.01 deg is its rounding and is taken as no lag.
    if -math.radians(0.01) < lag < 0:
        lag = 0.0
    if not 0 <= lag < 0.45 * math.pi:
        raise MeasurementError(f"crossover fit: phase lag of "
                               f"{math.degrees(lag):.1f} deg at "
                               f"{frequency:g} Hz is outside 0 to 81 deg")
    return {"cc": miller, "delay": math.tan(lag) / omega}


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
# Slew currents and rails
# ---------------------------------------------------------------------------

def _interpolate(x, y, point):
    for index in range(1, len(x)):
        if x[index - 1] <= point <= x[index]:
            fraction = (point - x[index - 1]) / (x[index] - x[index - 1])
            return y[index - 1] + fraction * (y[index] - y[index - 1])
    raise MeasurementError(f"no sample brackets {point:.4g}")


def slew_currents(vd, delivered):
    """Currents (rise, fall), both positive, that the summing stage pulls
    out of and pushes into the held gates with the pairs steered each way.

    vd is the differential input, rising, and delivered the current into
    both gates together. Each is counted from the balanced input, so a
    hold a little off the quiescent level cancels.
    """
    if len(vd) != len(delivered) or len(vd) < 3:
        raise MeasurementError("slew currents: sweep too short or ragged")
    for value in list(vd) + list(delivered):
        _finite("slew currents", value)
    for index in range(1, len(vd)):
        if vd[index] <= vd[index - 1]:
            raise MeasurementError(f"slew currents: the differential input "
                                   f"does not rise at {vd[index]:.4g} V")
    slack = 1e-6
    if vd[0] > -STEERED + slack or vd[-1] < STEERED - slack:
        raise MeasurementError(f"slew currents: sweep {vd[0]:.4g} V to "
                               f"{vd[-1]:.4g} V does not reach +-{STEERED} V")
    balanced = _interpolate(vd, delivered, 0.0)
    rise = balanced - _interpolate(vd, delivered, STEERED)
    fall = _interpolate(vd, delivered, -STEERED) - balanced
    if rise <= 0 or fall <= 0:
        raise MeasurementError(f"slew currents: {rise:.4g} A rising and "
                               f"{fall:.4g} A falling, both must be positive, "
                               f"check the sign of the gate current")
    return rise, fall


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
    """HD2, HD3 and THD in dBc (negative) and SFDR in dB (positive) of a
    tone on exact bins."""
    if len(frequency) != len(magnitude) or len(frequency) < 4:
        raise MeasurementError("distortion: spectrum too short or ragged")
    for value in magnitude:
        _finite("distortion magnitude", value)
    spacing = frequency[1] - frequency[0]
    if spacing <= 0:
        raise MeasurementError(f"distortion: bin spacing {spacing:g} Hz")
    tone = round(fundamental / spacing)
    if tone < 1 or abs(tone * spacing - fundamental) > 1e-6 * fundamental:
        raise MeasurementError(f"distortion: {fundamental:g} Hz is not on a "
                               f"bin of {spacing:g} Hz")
    if tone * 3 >= len(frequency):
        raise MeasurementError("distortion: no room for the third harmonic")
    carrier = magnitude[tone]
    spurs = [value for index, value in enumerate(magnitude)
             if index not in (0, tone)]
    if carrier <= max(spurs):
        raise MeasurementError(f"distortion: the tone at {fundamental:g} Hz "
                               f"is not the largest line")

    power = 0.0
    for order in range(2, HARMONICS + 1):
        index = order * tone
        if index >= len(frequency):
            break
        power += 10.0 ** (magnitude[index] / 10.0)
    return {"hd2":  magnitude[2 * tone] - carrier,
            "hd3":  magnitude[3 * tone] - carrier,
            "thd":  10.0 * math.log10(max(power, 1e-30)) - carrier,
            "sfdr": carrier - max(spurs)}
