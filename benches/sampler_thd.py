"""Sampler THD from the held top-plate samples."""

import os
import sys
from pathlib import Path

# find lissar beside benches/ when run as a script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lissar.spectrum import read_record, thd_dbc  # noqa: E402

RECORD = 64
SIGNAL_BIN = 5


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("sampler_thd: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(run) / "samples.txt"
    print(f"reading {path}")
    try:
        samples = read_record(path, RECORD)
        thd = thd_dbc(samples, SIGNAL_BIN)
    except (OSError, ValueError) as error:
        print(f"sampler_thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {thd:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
