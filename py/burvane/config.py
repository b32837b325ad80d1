# ---------------------------------------------------------------------------
# config.py    Rows of a sign-off configuration and its includes
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path


def spec_rows(path, root):
    """Every [[spec]] row of a configuration, its includes read from root."""
    data = tomllib.loads(Path(path).read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        specs += spec_rows(Path(root) / data["include"], root)
    return specs
