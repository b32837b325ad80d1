# ---------------------------------------------------------------------------
# stress.py    Per-finger stage netlist and diffusion-stress offsets
# ---------------------------------------------------------------------------

import math
import re

from burvane.errors import MeasurementError
from burvane.worst import worst_max

COLUMNS = ["instance", "finger", "drain", "gate", "source", "bulk", "model",
           "w", "l", "sa", "sb"]

# Contact region length (um) of the schematics' junction convention, used for
# a shorted dummy that the schematic does not list
DIFFUSION = 0.29

# Relative tolerance between the table's summed finger width and the
# schematic's W, for the 5 nm grid of the drawn fingers
WIDTH_TOLERANCE = 1e-3


# ---------------------------------------------------------------------------
# Finger table
# ---------------------------------------------------------------------------

def read_fingers(text):
    """[{column: value}] of the layout script's finger table."""
    fingers = []
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise MeasurementError(f"finger table line {number}: {len(words)} "
                                   f"columns, not {len(COLUMNS)}")
        finger = dict(zip(COLUMNS, words))
        try:
            finger["finger"] = int(finger["finger"])
            for key in ("w", "l", "sa", "sb"):
                finger[key] = float(finger[key])
        except ValueError:
            raise MeasurementError(f"finger table line {number}: not a number "
                                   f"in {line.strip()!r}")
        if not all(math.isfinite(finger[key]) and finger[key] > 0
                   for key in ("w", "l", "sa", "sb")):
            raise MeasurementError(f"finger table line {number}: w, l, sa and "
                                   f"sb must be positive")
        key = (finger["instance"].upper(), finger["finger"])
        if key in seen:
            raise MeasurementError(f"finger table line {number}: finger "
                                   f"{key[1]} of {key[0]} appears twice")
        seen.add(key)
        fingers.append(finger)
    if not fingers:
        raise MeasurementError("the finger table holds no finger")
    return fingers


def _shorted(finger):
    return len({finger[key] for key in ("drain", "gate", "source", "bulk")}) == 1


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", " " + raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _instance(line):
    """(name, nodes, cell, {parameter: text}) of an instance line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MeasurementError(f"instance without a cell: {line}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return words[0], plain[:-1], plain[-1], parameters


def rename_cells(text, names):
    """The netlist with subcircuit definitions and instances renamed."""
    lines = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends") and len(words) > 1:
            words[1] = names.get(words[1].lower(), words[1])
        elif keyword.startswith("x"):
            plain = [index for index, word in enumerate(words) if "=" not in word]
            last = plain[-1]
            words[last] = names.get(words[last].lower(), words[last])
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"'{text}' is no plain number in: {line}")


def _finger_line(finger, index, share, stressed):
    words = [f"{finger['instance']}_{index}", finger["drain"], finger["gate"],
             finger["source"], finger["bulk"], finger["model"],
             f"W={finger['w']:.6g}", f"L={finger['l']:.6g}", "nf=1"]
    for key in ("ad", "as", "pd", "ps"):
        words.append(f"{key}={share[key]:.6g}")
    if stressed:
        words += [f"sa={finger['sa']:.6g}", f"sb={finger['sb']:.6g}"]
    return " ".join(words)


def finger_netlist(schematic, fingers, name, stressed=()):
    """The stage's schematic as subcircuit NAME with every device of the
    finger table split into its fingers. Fingers of an instance in stressed
    carry their drawn sa and sb."""
    groups = {}
    for finger in fingers:
        groups.setdefault(finger["instance"].upper(), []).append(finger)

    lines, used = [], set()
    for line in logical_lines(schematic):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            lines.append(" ".join([words[0], name] + words[2:]))
            continue
        if keyword == ".ends":
            for instance, group in groups.items():
                if instance not in used:
                    if not all(_shorted(finger) for finger in group):
                        raise MeasurementError(f"{instance} of the finger table "
                                               f"is not in the schematic")
                    for index, finger in enumerate(group, 1):
                        share = {"ad": finger["w"] * DIFFUSION,
                                 "as": finger["w"] * DIFFUSION,
                                 "pd": 2 * finger["w"] + 2 * DIFFUSION,
                                 "ps": 2 * finger["w"] + 2 * DIFFUSION}
                        lines.append(_finger_line(finger, index, share,
                                                  instance in stressed))
            lines.append(f".ends {name}")
            continue
        if not keyword.startswith("x"):
            lines.append(line)
            continue

        instance, nodes, cell, parameters = _instance(line)
        group = groups.get(instance.upper())
        if group is None:
            if cell.lower().endswith("_lvt"):
                raise MeasurementError(f"{instance} is a pair device of the "
                                       f"schematic with no finger in the table")
            lines.append(line)
            continue
        used.add(instance.upper())
        for finger in group:
            drawn = [finger[key] for key in ("drain", "gate", "source", "bulk")]
            if [node.lower() for node in nodes] != [net.lower() for net in drawn]:
                raise MeasurementError(f"{instance}: drawn nets {drawn} against "
                                       f"{nodes} in the schematic")
            if finger["model"].lower() != cell.lower():
                raise MeasurementError(f"{instance}: drawn {finger['model']} "
                                       f"against {cell} in the schematic")
        for key in ("w", "l"):
            if key not in parameters:
                raise MeasurementError(f"{instance}: no {key.upper()} in the "
                                       f"schematic")
        width = _number(parameters["w"], line)
        length = _number(parameters["l"], line)
        count = int(_number(parameters.get("nf", "1"), line))
        drawn_width = sum(finger["w"] for finger in group)
        if count != len(group):
            raise MeasurementError(f"{instance}: {len(group)} fingers drawn, "
                                   f"nf={count} in the schematic")
        if abs(drawn_width - width) > WIDTH_TOLERANCE * width:
            raise MeasurementError(f"{instance}: drawn width {drawn_width:.4g} "
                                   f"against W={width:.4g} in the schematic")
        if any(abs(finger["l"] - length) > 1e-6 for finger in group):
            raise MeasurementError(f"{instance}: drawn length differs from "
                                   f"L={length:.4g} in the schematic")
        share = {key: _number(parameters.get(key, "0"), line) / count
                 for key in ("ad", "as", "pd", "ps")}
        for index, finger in enumerate(group, 1):
            lines.append(_finger_line(finger, index, share,
                                      instance.upper() in stressed))
    if not lines or not lines[-1].lower().startswith(".ends"):
        raise MeasurementError("the schematic has no closed subcircuit")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def offsets(values, variant, reference, points):
    """{point: offset of VARIANT less that of REFERENCE, in mV}."""
    result = {}
    for point in points:
        names = [f"vos_{variant}_{point}", f"vos_{reference}_{point}"]
        for name in names:
            if name not in values:
                raise MeasurementError(f"no value {name} in the run")
        result[point] = (values[names[0]] - values[names[1]]) * 1e3
    return result


def worst_offset(by_point):
    """(largest absolute offset, its point) over the common modes."""
    value, point = worst_max((point, abs(offset)) for point, offset in by_point.items())
    return value, point
