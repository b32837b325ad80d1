# ---------------------------------------------------------------------------
# config.py    Configuration rows and the commit of a run
# ---------------------------------------------------------------------------

import subprocess
import tomllib
from pathlib import Path


def spec_rows(path, root):
    """Every [[spec]] row of a configuration, its includes read from root."""
    data = tomllib.loads(Path(path).read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        specs += spec_rows(Path(root) / data["include"], root)
    return specs


def commit_name(root):
    """The checked-out commit, marked dirty when the tree has changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty"],
                            cwd=root, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"
