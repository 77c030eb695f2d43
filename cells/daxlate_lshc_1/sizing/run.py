#!/usr/bin/env python3
"""Schematic-level sizing runs of daxlate_lshc_1, as its sizing note describes."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "shifter_sizing"))
from shifter_sizing import Runner  # noqa: E402

# The conventional shifter is specified at its own nominal VDDL at both corners.
RUNNER = Runner("daxlate_lshc_1", {"tt": 0.60, "ss": 0.60})

if __name__ == "__main__":
    sys.exit(RUNNER.main())
