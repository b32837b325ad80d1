# ---------------------------------------------------------------------------
# posting.py    Post-script runs and record columns for the tests
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def post(bench, folder):
    """Figures, exit code and errors of py/post.py BENCH on a folder."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "py", "post.py"), bench],
                            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def columns(rows):
    return [list(column) for column in zip(*rows)]
