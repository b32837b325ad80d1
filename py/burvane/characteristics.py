# ---------------------------------------------------------------------------
# characteristics.py    Datasheet characteristics table from sign-off runs
# ---------------------------------------------------------------------------

import csv
import fnmatch
import math
import re
from pathlib import Path

from burvane.errors import MeasurementError

CORNERS = ["tt", "ss_cold", "ff_hot"]
MODEL_BENCHES = {"model"}
HEADER = ["Parameter", "Description", "Conditions", "Limit", "Least", "Typical (tt)",
          "Greatest", "Unit", "Netlist", "Status"]
UNITS = {"temp": "C", "vdd": "V"}


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def read_values(folder):
    """Rows of a run as (row, where, value, verdict), from values.csv and table.md."""
    spec = Path(folder) / "spec"
    values, table = spec / "values.csv", spec / "table.md"
    for path in (values, table):
        if not path.is_file():
            raise MeasurementError(f"{path}: file missing")

    with values.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{values}: header is not row,where,value,...")
        rows = list(reader)
    if not rows:
        raise MeasurementError(f"{values}: no rows")

    # table.md holds the status of each row in the order of values.csv, under
    # its about text and not its name, so rows are paired by order and their
    # where and unit cells must agree.
    lines = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    if len(lines) != len(rows):
        raise MeasurementError(f"{table}: {len(lines)} rows against "
                               f"{len(rows)} in {values.name}")

    records = []
    for number, (row, line) in enumerate(zip(rows, lines), start=2):
        if None in row.values() or not row["row"] or row["where"] is None:
            raise MeasurementError(f"{values}:{number}: row cut short")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise MeasurementError(f"{values}:{number}: '{row['value']}' is not a number")
        if not math.isfinite(value):
            raise MeasurementError(f"{values}:{number}: '{row['value']}' is not finite")
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if (len(cells) != 8 or cells[4] != row["where"]
                or cells[3] != (row.get("unit") or "")):
            raise MeasurementError(f"{table}: row {number - 1} does not match "
                                   f"{values.name} row {row['row']}")
        verdict = cells[7].split()[:1]
        if verdict not in (["met"], ["missed"]):
            raise MeasurementError(f"{table}: row {number - 1} has no met or missed status")
        records.append((row["row"], row["where"], value, verdict[0]))
    return records


def netlist_source(folder, bench):
    """What a run simulated: the model, the schematics or the extracted stage."""
    if bench in MODEL_BENCHES:
        return "model"
    netlists = Path(folder) / "netlists"
    if not netlists.is_dir():
        raise MeasurementError(f"{netlists}: folder missing")
    names = {path.name for path in netlists.glob("*.spice")}
    if "input_stage.spice" in names:
        return "extracted input stage"
    if names and all(name.endswith(".schematic.spice") for name in names):
        return "schematic"
    raise MeasurementError(f"{netlists}: neither schematics alone nor the "
                           "extracted input stage")


def pending_keys(path):
    keys = []
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if text and not text.startswith("#"):
            keys.append(text.split()[0])
    return keys


def is_pending(keys, name, config="burvane"):
    item = f"{config}:spec:{name}"
    return any(fnmatch.fnmatchcase(item, key) for key in keys)


# ---------------------------------------------------------------------------
# One line a row
# ---------------------------------------------------------------------------

def bound(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}"
    if "min" in spec:
        return f"at least {spec['min']}"
    return f"at most {spec['max']}"


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def condition(where, corner):
    rest = where[len(corner):].strip(" ,")
    words = []
    for part in rest.split():
        name, equal, value = part.partition("=")
        if equal and name in UNITS:
            words.append(f"{value} {UNITS[name]}")
        elif equal:
            words.append(f"{name} {value}")
        else:
            words.append(part)
    text = " ".join(words)
    if not text:
        return corner
    return f"{corner} at {text}" if "=" in rest and "," not in rest else f"{corner}, {text}"


def figures(spec, records, corners=CORNERS):
    """The row's (value, where, verdict, source) at each corner it is bound to."""
    found = {}
    for corner in spec.get("corners", corners):
        if corner not in corners:
            continue
        matches = [(value, where, verdict, source)
                   for row, where, value, verdict, source in records.get(corner, [])
                   if row == spec["name"] and re.split(r"[ ,]", where)[0] == corner]
        if len(matches) != 1:
            raise MeasurementError(f"row {spec['name']}: {len(matches)} figures at "
                                   f"{corner}, expected one")
        found[corner] = matches[0]
    if not found:
        raise MeasurementError(f"row {spec['name']}: bound to none of "
                               f"{', '.join(corners)}")
    return found


def characteristic(spec, found, pending):
    """Cells of one table line from the figures that `figures` picked."""
    values = [value for value, _, _, _ in found.values()]
    missed = any(verdict == "missed" for _, _, verdict, _ in found.values())
    if spec.get("stretch"):
        status = "unmet (stretch)" if missed else "met (stretch)"
    else:
        status = "unmet" if missed or is_pending(pending, spec["name"]) else "met"
    sources = sorted({source for _, _, _, source in found.values()})
    return [
        spec["name"],
        spec.get("about", ""),
        ", ".join(condition(where, corner) for corner, (_, where, _, _) in found.items()),
        bound(spec),
        number(min(values)),
        number(found["tt"][0]) if "tt" in found else "",
        number(max(values)),
        spec.get("unit", ""),
        ", ".join(sources),
        status,
    ]


def escape(cell):
    text = re.sub(r"([\\|*`])", r"\\\1", str(cell))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(lines, title="Electrical characteristics"):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [HEADER] + lines:
        text.append(f"   * - {escape(cells[0])}")
        text += [f"     - {escape(cell)}".rstrip() for cell in cells[1:]]
    return "\n".join(text)
