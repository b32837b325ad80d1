# ---------------------------------------------------------------------------
# config.py    Configuration rows, bench environment and run commit
# ---------------------------------------------------------------------------

import os
import subprocess
import tomllib
from pathlib import Path

from burvane.errors import MeasurementError


def spec_rows(path, root):
    """Every [[spec]] row of a configuration, its includes read from root."""
    data = tomllib.loads(Path(path).read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        specs += spec_rows(Path(root) / data["include"], root)
    return specs


def bench_names(path, root):
    """Names of every [[bench]] of a configuration and its includes."""
    data = tomllib.loads(Path(path).read_text())
    names = [bench["name"] for bench in data.get("bench", [])]
    if "include" in data:
        names += bench_names(Path(root) / data["include"], root)
    return names


def commit_name(root):
    """The checked-out commit, marked dirty when the tree has changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty"],
                            cwd=root, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def environment(name):
    """A variable that the sign-off sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value
