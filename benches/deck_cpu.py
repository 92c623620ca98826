#!/usr/bin/env python3
"""Prints a deck bench's transient CPU time as cpu_s, from the rusage line in its run.log."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.trim_post import transient_cpu
from centam.measure import MeasureError


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR must be set")
    try:
        log = (Path(folder) / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read run.log: {error}") from error
    print(f"cpu_s = {transient_cpu(log):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"deck_cpu: {error}", file=sys.stderr)
        sys.exit(1)
