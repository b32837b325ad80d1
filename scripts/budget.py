#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# budget.py    Settling budget and block targets
# ---------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "py"))

from burvane.worst import worst_min     # noqa: E402

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

I_T            = 60e-6     # A, main pair tail
CC_P           = 1.35e-12  # F, Miller capacitor to gate_p
CC_N           = 1.35e-12  # F, Miller capacitor to gate_n
GM             = 1.07e-3   # S, two conducting pairs at tt, from the gm bench
BIAS_SS_COLD   = 0.70      # reference current at ss_cold against tt
# res_high_po sheet resistance of the kit's corners, 370 and 277 against 325
R_HIGH         = 370 / 325
R_LOW          = 277 / 325
MIM_HIGH       = 1.12
MIM_LOW        = 0.88
LINEAR_RANGE   = 0.1       # V, input stage linear range
STEP           = 1.0       # V
TOLERANCE      = 1e-3      # V
PM_NOMINAL     = 62.0      # deg
PM_FLOOR       = 55.0      # deg
EDGE_DELAY     = 2e-9      # s, input edge and delay
SETTLE_LIMIT   = 60e-9     # s
UGF_LIMIT      = 40e6      # Hz
OUTPUT_POLE    = 2.2       # minimum, in UGF
FOLD_POLE      = 8.0       # minimum, in UGF

T_NOMINAL = 300.15         # K
CORNERS = {
    # name: (temperature in K, resistor factor, capacitor factor)
    "tt":      (300.15, 1.0,    1.0),
    "ss_cold": (233.15, R_HIGH, MIM_HIGH),
    "ff_hot":  (373.15, R_LOW,  MIM_LOW),
}


# ---------------------------------------------------------------------------
# Second-order settling factor
# ---------------------------------------------------------------------------

def settling_factor(phase_margin, error_ratio=TOLERANCE / LINEAR_RANGE):
    """Settling time of a two-pole loop over ln(1/error_ratio) time constants.

    The loop is T(s) = w0 / (s (1 + s/wp)) in unity feedback and the time
    constant is 1/w0, with w0 = GM/Cc. Underdamped responses are bounded by
    their decay envelope, because the last exit of the ringing itself jumps
    by half a period as the phase margin moves.
    """
    if not 0 < phase_margin < 90:
        raise ValueError("phase margin must lie between 0 and 90 degrees")
    ratio = math.tan(math.radians(90 - phase_margin))      # wc / wp
    crossing = 1 / math.sqrt(1 + ratio * ratio)             # wc with w0 = 1
    pole = crossing / ratio
    natural = math.sqrt(pole)
    damping = 0.5 * math.sqrt(pole)

    # envelope of the underdamped response
    if damping < 1:
        time = (math.log(1 / (error_ratio * math.sqrt(1 - damping * damping)))
                / (damping * natural))
        return time / math.log(1 / error_ratio)

    # exact overdamped response, monotonic
    root = natural * math.sqrt(damping * damping - 1)
    fast, slow = -damping * natural - root, -damping * natural + root

    def error(t):
        return (fast * math.exp(slow * t) - slow * math.exp(fast * t)) / (fast - slow)

    low, high = 0.0, 1.0
    while error(high) > error_ratio:
        high *= 2
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if error(middle) > error_ratio else (low, middle)
    return high / math.log(1 / error_ratio)


# ---------------------------------------------------------------------------
# Corner budget
# ---------------------------------------------------------------------------

def corner_budget(name):
    temperature, resistor, capacitor = CORNERS[name]
    thermal = temperature / T_NOMINAL
    bias = BIAS_SS_COLD if name == "ss_cold" else thermal / resistor
    capacitance = (CC_P + CC_N) * capacitor

    # gm of pairs in weak inversion tracks I / Ut
    transconductance = GM * bias / thermal
    slew_rate = 2 * I_T * bias / capacitance
    ugf = transconductance / (2 * math.pi * capacitance)
    slewing = (STEP - LINEAR_RANGE) / slew_rate
    ln_ratio = math.log(LINEAR_RANGE / TOLERANCE)
    linear = {margin: ln_ratio * settling_factor(margin) / (2 * math.pi * ugf)
              for margin in (PM_NOMINAL, PM_FLOOR)}
    spare = {margin: SETTLE_LIMIT - EDGE_DELAY - slewing - linear[margin]
             for margin in linear}

    # least SR at this UGF and least UGF at this SR, both at the floor
    slew_target = (STEP - LINEAR_RANGE) / (SETTLE_LIMIT - EDGE_DELAY - linear[PM_FLOOR])
    ugf_target = max(UGF_LIMIT, ln_ratio * settling_factor(PM_FLOOR)
                     / (2 * math.pi * (SETTLE_LIMIT - EDGE_DELAY - slewing)))
    return {
        "bias": bias, "gm": transconductance, "slew_rate": slew_rate, "ugf": ugf,
        "slewing": slewing, "linear": linear, "spare": spare,
        "slew_target": slew_target, "ugf_target": ugf_target,
        "output_pole": OUTPUT_POLE * ugf, "fold_pole": FOLD_POLE * ugf,
    }


def report():
    budgets = {name: corner_budget(name) for name in CORNERS}
    lines = [f"settling factor  {settling_factor(PM_NOMINAL):.3f} at {PM_NOMINAL:g} deg, "
             f"{settling_factor(PM_FLOOR):.3f} at {PM_FLOOR:g} deg", ""]

    rows = [
        ("bias scaling",                  lambda b: b["bias"],               "{:8.3f}"),
        ("GM (mS)",                       lambda b: b["gm"] * 1e3,           "{:8.3f}"),
        ("slew rate (V/us)",              lambda b: b["slew_rate"] * 1e-6,   "{:8.1f}"),
        ("UGF (MHz)",                     lambda b: b["ugf"] * 1e-6,         "{:8.1f}"),
        ("edge and delay (ns)",           lambda b: EDGE_DELAY * 1e9,        "{:8.1f}"),
        ("slewing 0.9 V (ns)",            lambda b: b["slewing"] * 1e9,      "{:8.1f}"),
        (f"linear at {PM_NOMINAL:g} deg (ns)", lambda b: b["linear"][PM_NOMINAL] * 1e9, "{:8.1f}"),
        (f"linear at {PM_FLOOR:g} deg (ns)",   lambda b: b["linear"][PM_FLOOR] * 1e9,   "{:8.1f}"),
        (f"margin at {PM_NOMINAL:g} deg (ns)", lambda b: b["spare"][PM_NOMINAL] * 1e9,  "{:8.1f}"),
        (f"margin at {PM_FLOOR:g} deg (ns)",   lambda b: b["spare"][PM_FLOOR] * 1e9,    "{:8.1f}"),
        ("target SR min (V/us)",          lambda b: b["slew_target"] * 1e-6, "{:8.1f}"),
        ("target UGF min (MHz)",          lambda b: b["ugf_target"] * 1e-6,  "{:8.1f}"),
        ("output pole min (MHz)",         lambda b: b["output_pole"] * 1e-6, "{:8.1f}"),
        ("fold pole min (MHz)",           lambda b: b["fold_pole"] * 1e-6,   "{:8.1f}"),
    ]
    lines.append(f"{'':<26}" + "".join(f"{name:>10}" for name in budgets))
    for label, value, form in rows:
        lines.append(f"{label:<26}" + "".join(f"{form.format(value(b)):>10}"
                                              for b in budgets.values()))

    temperature, resistor, _ = CORNERS["ss_cold"]
    derived = temperature / T_NOMINAL / resistor
    lines += ["", f"ss_cold bias     {derived:.3f} from Ut and the high resistor corner, "
                  f"{BIAS_SS_COLD:.3f} used"]

    least, corner = worst_min((name, b["spare"][PM_FLOOR]) for name, b in budgets.items())
    lines += [f"binding corner   {corner}, {least * 1e9:.1f} ns left at {PM_FLOOR:g} deg"]
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
