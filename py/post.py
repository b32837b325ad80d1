# ---------------------------------------------------------------------------
# post.py    Figures of a bench from its run folder
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from burvane.benches import BENCHES              # noqa: E402
from burvane.errors import MeasurementError      # noqa: E402


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 py/post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post.py {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # all figures before any output
    try:
        figures = BENCHES[bench](folder)
    except MeasurementError as error:
        print(f"post.py {bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
