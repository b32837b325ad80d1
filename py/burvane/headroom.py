# ---------------------------------------------------------------------------
# headroom.py    Saturation margins of the buffer's transistors
# ---------------------------------------------------------------------------

import math
import re

from burvane.errors import MeasurementError

KIT = "sky130_fd_pr__"
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")

# Devices below CONDUCTING of their largest current are off, not starved.
# The input pairs and tails hand the signal from one type to the other, and
# below HANDOVER of their largest current their gm is the gm row's concern.
CONDUCTING = 0.01
HANDOVER   = 0.90
FLOOR      = 1e-9


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """{cell: (ports, [(instance, nodes, cell)])} in netlist order."""
    cells = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if not nodes:
                raise MeasurementError(f"instance without a cell: {line}")
            cells[current][1].append((keyword, nodes[:-1], nodes[-1]))
    return cells


def transistors(cells, top, path, nets, depth=0):
    """(ngspice path, cell, [drain, gate, source, bulk]) of every kit
    transistor below top, with nets named from the outermost level."""
    if depth > 20:
        raise MeasurementError(f"netlist nests deeper than 20 levels at {path}")
    if top not in cells:
        raise MeasurementError(f"subcircuit '{top}' is not in the netlist")
    ports, instances = cells[top]
    if len(nets) != len(ports):
        raise MeasurementError(f"{path}: {len(nets)} nodes for the "
                               f"{len(ports)} ports of '{top}'")
    local = dict(zip(ports, nets))

    def net(node):
        return local.get(node, f"{path}.{node}")

    found = []
    for name, nodes, cell in instances:
        here = f"{path}.{name}"
        if FET.match(cell):
            if len(nodes) != 4:
                raise MeasurementError(f"{here}: {len(nodes)} nodes on a "
                                       f"transistor")
            found.append((f"{here}.m{cell}", cell, [net(n) for n in nodes]))
        elif cell in cells:
            found += transistors(cells, cell, here, [net(n) for n in nodes],
                                 depth + 1)
        elif cell.startswith(KIT):
            continue
        else:
            raise MeasurementError(f"{here}: cell '{cell}' is neither a kit "
                                   f"device nor a subcircuit")
    return found


def polarity(cell):
    """'n' or 'p' of a kit transistor cell."""
    if not FET.match(cell):
        raise MeasurementError(f"'{cell}' is not a kit transistor")
    return cell[len(KIT)]


def output_devices(found, out, supply, ground):
    """{'p': paths, 'n': paths} of the transistors that drive out from a rail."""
    rails = {"p": supply, "n": ground}
    pair = {"p": [], "n": []}
    for path, cell, nodes in found:
        kind = polarity(cell)
        if nodes[0] == out and nodes[2] == rails[kind]:
            pair[kind].append(path)
    for kind, paths in pair.items():
        if not paths:
            raise MeasurementError(f"no {kind}-type device drives {out} from "
                                   f"{rails[kind]}")
    return pair


def gate_net(found, paths):
    """The one gate net that every device of paths shares."""
    gates = {nodes[1] for path, _, nodes in found if path in paths}
    if len(gates) != 1:
        raise MeasurementError(f"{len(gates)} gate nets on {', '.join(sorted(paths))}, "
                               f"expected one")
    return gates.pop()


# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------

LINE = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+)$")
NODE = re.compile(r"^node (\S+) (\S+) (\S+)$")
TAIL = re.compile(r"^tail (\S+) (\S+) (\S+)$")


def _tagged(log_lines, tag, pattern):
    """(point, name, numbers) of every line that starts with tag."""
    for line in log_lines:
        if not line.startswith(tag + " "):
            continue
        match = pattern.match(line.strip())
        try:
            if not match:
                raise ValueError
            numbers = tuple(float(field) for field in match.groups()[2:])
        except ValueError:
            raise MeasurementError(f"unparsed {tag} line: {line!r}")

        # A NaN would win or lose the least margin by where it stands.
        if not all(math.isfinite(number) for number in numbers):
            raise MeasurementError(f"{tag} line with a value that is not "
                                   f"finite: {line.strip()!r}")
        yield match.group(1), match.group(2), numbers


def read_points(log_lines):
    """{point: {device: (id, vds, vdsat)}} from the deck's 'point' lines."""
    points = {}
    for point, device, values in _tagged(log_lines, "point", LINE):
        points.setdefault(point, {})[device] = values
    return points


def read_nodes(log_lines):
    """{point: {net: volts}} from the deck's 'node' lines."""
    nodes = {}
    for point, net, (volts,) in _tagged(log_lines, "node", NODE):
        nodes.setdefault(point, {})[net] = volts
    return nodes


def read_tails(log_lines):
    """{point: A} of the tail replica from the deck's 'tail' lines."""
    tails = {}
    for point, _, (current,) in _tagged(log_lines, "tail", TAIL):
        if current <= 0:
            raise MeasurementError(f"tail replica carries {current!r} A at "
                                   f"{point}")
        tails[point] = current
    return tails


def node_difference(voltages, upper, lower):
    """upper - lower in volts at one point."""
    for net in (upper, lower):
        if net not in voltages:
            raise MeasurementError(f"no voltage of {net}")
    return voltages[upper] - voltages[lower]


def drain_current(point, paths):
    """Sum of |id| over paths at one point."""
    missing = [path for path in paths if path not in point]
    if missing:
        raise MeasurementError(f"no operating point for {', '.join(missing)}")
    return sum(abs(point[path][0]) for path in paths)


def least_of(point, paths):
    """Least drain-source over saturation voltage in V among paths."""
    missing = [path for path in paths if path not in point]
    if missing or not paths:
        raise MeasurementError(f"no operating point for "
                               f"{', '.join(missing) or 'an empty group'}")
    return min(abs(point[path][1]) - abs(point[path][2]) for path in paths)


def split(upper, lower):
    """(upper - lower) over their sum, the share each moves from half."""
    if upper + lower <= 0:
        raise MeasurementError("floating source carries no current")
    return (upper - lower) / (upper + lower)


def loop_split(ratio):
    """Split that the translinear loop itself gives in weak inversion with
    one pair type at a rail, I_F at ratio times I_T: one mirror device
    carries I_F and the other I_F + I_T, so the split is 1 / (2 ratio + 1)."""
    if ratio <= 0:
        raise MeasurementError(f"I_F over I_T of {ratio!r}")
    return 1.0 / (2.0 * ratio + 1.0)


def largest_currents(points):
    """{device: largest |id| over every point}."""
    largest = {}
    for point in points.values():
        for device, (current, _, _) in point.items():
            largest[device] = max(largest.get(device, 0.0), abs(current))
    return largest


def least_margin(point, devices, largest, handover=()):
    """(margin in V, device) of the judged devices at one point.

    A device is judged when it carries more than CONDUCTING of its largest
    current, and a device in handover only when it carries at least
    HANDOVER of it."""
    worst = None
    for device in devices:
        if device not in point:
            raise MeasurementError(f"no operating point for {device}")
        current, vds, vdsat = point[device]
        peak = largest.get(device, 0.0)
        if peak < FLOOR or abs(current) <= CONDUCTING * peak:
            continue
        if device in handover and abs(current) < HANDOVER * peak:
            continue
        margin = abs(vds) - abs(vdsat)
        if worst is None or margin < worst[0]:
            worst = (margin, device)
    if worst is None:
        raise MeasurementError("no judged device at this point")
    return worst
