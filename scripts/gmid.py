#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid.py    gm/ID tables of the SKY130 1.8 V devices
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))

from burvane.errors import MeasurementError      # noqa: E402
from burvane.wrdata import read_table            # noqa: E402

# ---------------------------------------------------------------------------
# Sweep settings
# ---------------------------------------------------------------------------

DEVICES = {
    "nfet_01v8":     ("n", [0.5, 1, 2]),
    "nfet_01v8_lvt": ("n", [0.5, 1, 1.5, 2]),
    "pfet_01v8":     ("p", [0.15, 0.18, 0.25, 0.5, 1, 2]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 0.8, 1, 2]),
}
CORNERS = {
    "tt":      ("tt", 27),
    "ss_cold": ("ss", -40),
    "ff_hot":  ("ff", 100),
    "fs_hot":  ("fs", 100),
}
WIDTH        = 10        # um
DRAIN        = [0.05, 0.1, 0.2, 0.3, 0.5, 0.9, 1.3, 1.8]
GATE_STOP    = 1.8
GATE_STEP    = 0.005
TARGETS      = [10, 15, 20]
SUMMARY_VDS  = 0.9

KIT = "sky130A/libs.tech/combined"
MODEL_FILES = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
QUANTITIES = ["id", "gm", "gmbs", "gds", "cgg", "vdsat", "cgs", "cgd", "capbd", "capbs"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def model_lines(process):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 mismatch_factor=1 "
             "corner_factor=1 process_mc_factor=1"]
    for pattern in MODEL_FILES:
        path = os.path.join(pdk, KIT, pattern.format(process=process))
        if not os.path.isfile(path):
            raise SystemExit(f"gmid.py: kit file missing: {path}")
        lines.append(f".include {path}")
    return lines


def instances(device):
    """(index, L, |VDS|) of every device in one deck."""
    _, lengths = DEVICES[device]
    pairs = [(length, vds) for length in lengths for vds in DRAIN]
    return [(index, length, vds) for index, (length, vds) in enumerate(pairs, start=1)]


def deck_text(device, corner):
    polarity, _ = DEVICES[device]
    process, temperature = CORNERS[corner]
    sign = 1 if polarity == "n" else -1
    model = f"sky130_fd_pr__{device}"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)

    lines = [f"gm/ID sweep of {device} at {corner}"] + model_lines(process)
    # PMOS sources are reversed so that the sweep scale still rises
    gate, drain = ("g 0", "d{} 0") if sign > 0 else ("0 g", "0 d{}")
    lines += [f".temp {temperature}", f"vg {gate} 0"]
    for index, length, vds in instances(device):
        lines += [f"vd{index} {drain.format(index)} {vds}",
                  f"xm{index} d{index} g 0 0 {model} W={WIDTH} L={length} nf=1 "
                  f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}"]

    # device probes and sweep
    probes, names = [], []
    for index, _, _ in instances(device):
        for quantity in QUANTITIES:
            probes.append(f"@m.xm{index}.m{model}[{quantity}]")
            names.append(f"{quantity}_{index}")
    lines += [".control", "set num_threads=1", "save " + " ".join(probes),
              f"dc vg 0 {GATE_STOP} {GATE_STEP}"]
    lines += [f"let {name} = {probe}" for name, probe in zip(names, probes)]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_deck(out, device, corner):
    folder = os.path.join(out, "decks", f"{device}_{corner}")
    os.makedirs(folder, exist_ok=True)
    data = os.path.join(folder, "sweep.txt")
    if os.path.exists(data):
        os.remove(data)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck_text(device, corner))
    with open(os.path.join(folder, "deck.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"gmid.py: ngspice failed on {folder}/deck.sp "
                         f"(exit {result.returncode}), see deck.log")
    return folder


def table_rows(folder, device):
    try:
        table = read_table(os.path.join(folder, "sweep.txt"), table_scale(folder))
        scale = table.real(table.names[0])
        rows = []
        for index, length, vds in instances(device):
            columns = {quantity: table.real(f"{quantity}_{index}") for quantity in QUANTITIES}
            for point, vgs in enumerate(scale):
                current = abs(columns["id"][point])
                gm = columns["gm"][point]
                cgg = columns["cgg"][point]
                rows.append({
                    "vgs": abs(vgs), "vds": vds, "L": length, "id": current, "gm": gm,
                    "gds": columns["gds"][point], "cgg": cgg, "gmbs": abs(columns["gmbs"][point]),
                    "vdsat": abs(columns["vdsat"][point]),
                    "cgs": abs(columns["cgs"][point]), "cgd": abs(columns["cgd"][point]),
                    "capbd": columns["capbd"][point], "capbs": columns["capbs"][point],
                    "gm_id": gm / current if current > 0 else float("nan"),
                    "id_w": current / WIDTH,
                    "ft": gm / (2 * math.pi * cgg) if cgg > 0 else float("nan"),
                })
    except MeasurementError as error:
        raise SystemExit(f"gmid.py: {error}")
    return rows


def table_scale(folder):
    with open(os.path.join(folder, "sweep.txt")) as handle:
        return handle.readline().split()[0]


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def at_gm_id(rows, target):
    """|VGS| and ID/W where gm/ID falls through target, past its peak."""
    peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id"])
    for k in range(peak + 1, len(rows)):
        upper, lower = rows[k - 1]["gm_id"], rows[k]["gm_id"]
        if upper >= target > lower:
            fraction = (upper - target) / (upper - lower)
            vgs = rows[k - 1]["vgs"] + fraction * (rows[k]["vgs"] - rows[k - 1]["vgs"])
            log_density = (math.log(rows[k - 1]["id_w"]) + fraction
                           * (math.log(rows[k]["id_w"]) - math.log(rows[k - 1]["id_w"])))
            return vgs, math.exp(log_density)
    return None


def summary_lines(results):
    header = f"{'device':<15}{'corner':<9}{'L':>5}"
    for target in TARGETS:
        header += f"  {'VGS@' + str(target):>7} {'uA/um':>7}"
    header += f"  {'peak':>6}"
    lines = [f"|VGS| and ID/W at gm/ID = {', '.join(map(str, TARGETS))} and the "
             f"peak gm/ID, |VDS| = {SUMMARY_VDS} V, W = {WIDTH} um", header]
    for (device, corner), rows in results.items():
        for length in DEVICES[device][1]:
            curve = [row for row in rows if row["L"] == length and row["vds"] == SUMMARY_VDS]
            line = f"{device:<15}{corner:<9}{length:>5}"
            for target in TARGETS:
                found = at_gm_id(curve, target)
                if found:
                    line += f"  {found[0]:7.3f} {found[1] * 1e6:7.3f}"
                else:
                    line += f"  {'-':>7} {'-':>7}"
            line += f"  {max(row['gm_id'] for row in curve):6.2f}"
            lines.append(line)
    return lines


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the SKY130 1.8 V devices")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    out = os.path.abspath(arguments.out)
    os.makedirs(out, exist_ok=True)

    # decks, at most jobs at once
    work = [(device, corner) for device in DEVICES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        folders = list(pool.map(lambda item: run_deck(out, *item), work))

    # tables
    results = {}
    fields = ["vgs", "vds", "L", "id", "gm", "gmbs", "gds", "cgg", "vdsat", "cgs", "cgd", "capbd",
              "capbs", "gm_id", "id_w", "ft"]
    for (device, corner), folder in zip(work, folders):
        rows = table_rows(folder, device)
        results[(device, corner)] = rows
        with open(os.path.join(out, f"{device}_{corner}.csv"), "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=fields)
            writer.writeheader()
            for row in rows:
                writer.writerow({key: f"{row[key]:.6g}" for key in fields})

    print("\n".join(summary_lines(results)))


if __name__ == "__main__":
    main()
