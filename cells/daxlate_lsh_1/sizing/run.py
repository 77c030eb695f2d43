#!/usr/bin/env python3
"""Schematic-level sizing runs of daxlate_lsh_1, as its sizing note describes."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "shifter_sizing"))
from shifter_sizing import Runner  # noqa: E402

# The specification sets the nominal VDDL of each corner.
RUNNER = Runner("daxlate_lsh_1", {"tt": 0.30, "ss": 0.40})

if __name__ == "__main__":
    sys.exit(RUNNER.main())
