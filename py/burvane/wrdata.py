# ---------------------------------------------------------------------------
# wrdata.py    Reader for ngspice wrdata tables
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from burvane.errors import MeasurementError

# Python's float() also takes underscores and words, so fields are matched
# against a plain decimal form first.
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# wrdata checks only its first vector against the scale, and pads a later,
# shorter one with zeros and whatever memory follows (1.6e-322 in one run).
# A subnormal number is taken as that padding and refused.
SMALLEST = sys.float_info.min


class Table:
    def __init__(self, path, names, rows):
        self.path = path
        self.names = names
        self.rows = rows

    def _indices(self, name):
        found = [i for i, column in enumerate(self.names) if column == name]
        if not found:
            raise MeasurementError(f"{self.path}: no column '{name}' "
                                   f"(header: {' '.join(self.names)})")
        return found

    def real(self, name):
        found = self._indices(name)
        if len(found) != 1:
            raise MeasurementError(f"{self.path}: column '{name}' appears "
                                   f"{len(found)} times, expected a real vector")
        return [row[found[0]] for row in self.rows]

    def complex(self, name):
        found = self._indices(name)
        if len(found) != 2 or found[1] != found[0] + 1:
            raise MeasurementError(f"{self.path}: column '{name}' is not a "
                                   f"complex pair (re, im)")
        re_index, im_index = found
        return [complex(row[re_index], row[im_index]) for row in self.rows]


def _parse_row(path, number, fields, width):
    if len(fields) != width:
        raise MeasurementError(f"{path}:{number}: {len(fields)} fields, "
                               f"header has {width}")
    values = []
    for field in fields:
        if field.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise MeasurementError(f"{path}:{number}: non-finite value '{field}'")
        if not NUMBER.fullmatch(field):
            raise MeasurementError(f"{path}:{number}: '{field}' is not a number")
        value = float(field)
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: '{field}' overflows")
        if 0 < abs(value) < SMALLEST:
            raise MeasurementError(f"{path}:{number}: '{field}' is below the "
                                   f"smallest normal number, a vector shorter "
                                   f"than the scale")
        values.append(value)
    return values


def read_table(path, scale, minimum_rows=2):
    """Read a wrdata file in which the column named `scale` must rise."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file missing")
    lines = [(number, line) for number, line
             in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip()]

    # Generated test inputs carry a comment line above the header, which
    # ngspice never writes. Only leading comment lines are skipped.
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # header of vector names
    names = lines[0][1].split()
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasurementError(f"{path}: header line holds a number, "
                               f"wr_vecnames was not set")
    if names.count(scale) != 1:
        raise MeasurementError(f"{path}: no single column '{scale}' "
                               f"(header: {' '.join(names)})")
    x = names.index(scale)

    # data rows
    rows = [_parse_row(path, number, line.split(), len(names))
            for number, line in lines[1:]]
    if len(rows) < minimum_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, "
                               f"at least {minimum_rows} needed")

    # strictly increasing scale
    for index in range(1, len(rows)):
        if rows[index][x] <= rows[index - 1][x]:
            raise MeasurementError(f"{path}:{lines[index + 1][0]}: {scale} does "
                                   f"not increase ({rows[index][x]:g} after "
                                   f"{rows[index - 1][x]:g})")
    return Table(path, names, rows)


# ---------------------------------------------------------------------------
# Printed values
# ---------------------------------------------------------------------------

VALUE = re.compile(r"^value (\S+) = (\S+)\s*$")


def read_values(output):
    """{name: value} of the deck's 'value NAME = NUMBER' lines."""
    values = {}
    for line in output.splitlines():
        if not line.startswith("value "):
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise MeasurementError(f"unparsed value line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"'{line.strip()}' holds no number")
        if not math.isfinite(value):
            raise MeasurementError(f"'{line.strip()}' is not finite")
        values[match.group(1)] = value
    return values
