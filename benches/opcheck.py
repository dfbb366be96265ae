# ------------------------------------------------------------------
# opcheck.py  A plain deck's operating point held to Newton's method
# ------------------------------------------------------------------
"""Post script of a plain deck: `python3 benches/opcheck.py`, after the deck, in $SIGNOFF_DIR.

ngspice falls back to a transient when Newton's method, gmin and source stepping fail, and the
state that it reaches can leave a self-biased loop off (doc/failures.md, I4 and I7). signoff only
notes that fallback; this script fails the run on it, with the command benches' own check
(jbmeas.require_true_operating_point), and on a missing log.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import jbmeas  # noqa: E402


def main():
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.exists():
        print(f"Error: {log} is missing")
        return 1
    try:
        jbmeas.require_true_operating_point(log.read_text(errors="replace"), log)
    except jbmeas.MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
