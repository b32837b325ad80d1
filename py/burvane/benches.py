# ---------------------------------------------------------------------------
# benches.py    Figures of each bench from its data files
# ---------------------------------------------------------------------------

import os

from burvane.errors import MeasurementError
from burvane.gm import gm_figures
from burvane.loop import loop_figures
from burvane.settling import (find_steps, level_at, level_named, read_levels,
                              settling_time)
from burvane.wake import check_second_cycle, wake_up
from burvane.worst import worst_max, worst_min
from burvane.wrdata import read_table


def _waveform(folder, name):
    table = read_table(os.path.join(folder, name), "time")
    return table.real("time"), table.real("src"), table.real("out")


# ---------------------------------------------------------------------------
# settle
# ---------------------------------------------------------------------------

def _levels(folder, name):
    return read_levels(os.path.join(folder, name))


def _single_step(folder, name, rising, levels):
    time, src, out = _waveform(folder, name)
    steps = find_steps(time, src)
    if len(steps) != 1:
        raise MeasurementError(f"{name}: {len(steps)} steps found, "
                               f"expected exactly one")
    step = steps[0]
    if step.rising != rising:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"{name}: step {step.start_level:.4g} V to "
                               f"{step.end_level:.4g} V is not {edge}")
    final = level_at(levels, step.end_level, name)
    return settling_time(time, out, step, final) * 1e9


def settle(folder):
    levels = _levels(folder, "settle_dc.txt")
    return [
        ("rise_ns", _single_step(folder, "settle_rise.txt", True, levels)),
        ("fall_ns", _single_step(folder, "settle_fall.txt", False, levels)),
    ]


# ---------------------------------------------------------------------------
# function
# ---------------------------------------------------------------------------

def function(folder):
    levels = _levels(folder, "function_dc.txt")
    time, src, out = _waveform(folder, "function.txt")
    steps = find_steps(time, src)
    if not steps:
        raise MeasurementError("function.txt: no step found in src")
    figures = []
    for number, step in enumerate(steps, start=1):
        final = level_at(levels, step.end_level, f"function.txt, step {number}")
        figures.append((f"step{number}_ns",
                        settling_time(time, out, step, final) * 1e9))
    worst, _ = worst_max(figures)
    return [("settle_ns", worst)] + figures


# ---------------------------------------------------------------------------
# rail
# ---------------------------------------------------------------------------

def rail(folder):
    levels = _levels(folder, "rail_dc.txt")
    figures = [("rise_ns", _single_step(folder, "rail_low.txt", True, levels)),
               ("fall_ns", _single_step(folder, "rail_high.txt", False, levels))]
    worst, _ = worst_max(figures)
    return [("settle_ns", worst)] + figures


# ---------------------------------------------------------------------------
# loop
# ---------------------------------------------------------------------------

def loop(folder):
    figures = []
    for region in ("low", "mid", "high"):
        name = f"loop_{region}.txt"
        table = read_table(os.path.join(folder, name), "frequency")
        gain_db, ugf, margin = loop_figures(table.real("frequency"),
                                            table.complex("t"), label=name)
        figures += [
            (f"gain_{region}_db", gain_db),
            (f"ugf_{region}_mhz", ugf * 1e-6),
            (f"pm_{region}_deg",  margin),
        ]
    return figures


# ---------------------------------------------------------------------------
# gm
# ---------------------------------------------------------------------------

def gm(folder):
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise MeasurementError("gm: SIGNOFF_VDD is not set, the sweep range "
                               "cannot be checked")
    try:
        vdd = float(supply)
    except ValueError:
        raise MeasurementError(f"gm: SIGNOFF_VDD = '{supply}' is not a number")
    table = read_table(os.path.join(folder, "gm.txt"), "vcm")
    return list(gm_figures(table.real("vcm"), table.real("gm"), vdd,
                           table.real("dv")).items())


# ---------------------------------------------------------------------------
# wake
# ---------------------------------------------------------------------------

WAKE_RECORDS = [
    ("low",    "wake.txt",       1),
    ("high",   "wake_high.txt",  1),
    ("second", "wake_cycle.txt", 2),
    ("ramp",   "wake_ramp.txt",  1),
]


def _wake_record(folder, name):
    table = read_table(os.path.join(folder, name), "time")
    return (table.real("time"), table.real("pd"), table.real("out"),
            table.real("isupply"))


def wake(folder):
    levels = _levels(folder, "wake_dc.txt")
    records = {name: _wake_record(folder, name) for _, name, _ in WAKE_RECORDS}
    finals = {case: level_named(levels, case, "wake_dc.txt")
              for case, _, _ in WAKE_RECORDS}
    results = {}
    for case, name, number in WAKE_RECORDS:
        results[case] = wake_up(*records[name], finals[case], number=number,
                                label=name)

    # The second power-down must follow the first wake-up of its own record.
    cycle = records["wake_cycle.txt"]
    first = wake_up(*cycle, finals["second"], number=1,
                    label="wake_cycle.txt")
    gap = check_second_cycle(cycle[0], cycle[1], first["settle"])

    worst, _ = worst_max([(case, results[case]["settle"])
                          for case in ("low", "high")])
    peak, _ = worst_max([(case, result["peak"])
                         for case, result in results.items()])
    figures = [("settle_us", worst * 1e6),
               ("out_min_v", results["low"]["least"]),
               ("out_max_v", results["low"]["greatest"]),
               ("isupply_peak_ma", peak * 1e3)]
    for case, result in results.items():
        figures += [(f"settle_{case}_us",       result["settle"] * 1e6),
                    (f"out_min_{case}_v",       result["least"]),
                    (f"out_max_{case}_v",       result["greatest"]),
                    (f"excursion_{case}_mv",    result["excursion"] * 1e3),
                    (f"isupply_peak_{case}_ma", result["peak"] * 1e3)]
    figures.append(("second_gap_us", gap * 1e6))
    return figures


# ---------------------------------------------------------------------------
# booster
# ---------------------------------------------------------------------------

BOOSTERS = ("p", "n")


def booster(folder):
    figures = []
    for cascode in BOOSTERS:
        for region in ("low", "mid", "high"):
            name = f"booster_{cascode}_{region}.txt"
            table = read_table(os.path.join(folder, name), "frequency")
            gain_db, ugf, margin = loop_figures(table.real("frequency"),
                                                table.complex("t"), label=name)
            figures += [
                (f"gain_{cascode}_{region}_db", gain_db),
                (f"ugf_{cascode}_{region}_mhz", ugf * 1e-6),
                (f"pm_{cascode}_{region}_deg",  margin),
            ]
    worst, _ = worst_min([(name, value) for name, value in figures
                          if name.startswith("pm_")])
    least_ugf, _ = worst_min([(name, value) for name, value in figures
                              if name.startswith("ugf_")])
    return [("pm_deg", worst), ("ugf_mhz", least_ugf)] + figures


BENCHES = {
    "settle":   settle,
    "function": function,
    "rail":     rail,
    "loop":     loop,
    "gm":       gm,
    "wake":     wake,
    "booster":  booster,
}
