import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNNER = ROOT / "cells" / "daxlate_lshc_1" / "sizing" / "run.py"


@pytest.fixture(scope="session")
def runner():
    # Loaded under its own name, since plain "run" could clash with another module.
    spec = importlib.util.spec_from_file_location("daxlate_lshc_1_sizing", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
