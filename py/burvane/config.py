# ---------------------------------------------------------------------------
# config.py    Configuration rows, bench environment and run commit
# ---------------------------------------------------------------------------

import os
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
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
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"],
                                cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"git describe cannot run in {root}: {error}")
    name = result.stdout.strip()
    if result.returncode != 0 or not name:
        reason = result.stderr.strip().splitlines()[-1:] or ["no output"]
        raise MeasurementError(f"git describe failed in {root}: {reason[0]}")
    return name


def clean_commit(root):
    """The checked-out commit, refused when the tree has changes."""
    name = commit_name(root)
    if name.endswith("-dirty"):
        raise MeasurementError(f"the tree at {root} has uncommitted changes "
                               f"({name}); commit them first, because a figure "
                               "must name a commit that holds its sources")
    return name


def environment(name):
    """A variable that the sign-off sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def command_bench():
    """(header, netlist, run folder, vdd) that the sign-off gives a command bench."""
    return (environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
            Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_VDD")))


def in_order(call, cases, jobs):
    """(case, call(*case)) for every case, jobs at once, in the order given."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(call, *case) for case in cases]
        for case, future in zip(cases, futures):
            yield case, future.result()
