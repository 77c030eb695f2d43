import importlib.util
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNNER = ROOT / "cells" / "daxlate_lshc_1" / "sizing" / "run.py"
SCHEMATIC = ROOT / "cells" / "daxlate_lshc_1" / "daxlate_lshc_1.spice"


def run_deck(folder, name, deck):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(kit) as source:
        (folder / ".spiceinit").write_text(source.read() + "\nset num_threads=1\n")
    shutil.copy(SCHEMATIC, folder)
    (folder / name).write_text(deck)

    # The kit's start-up file names $PDK in its OSDI paths, and PDK names another kit here.
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"\berror\b", log, re.I), log
    return log


@pytest.fixture(scope="session")
def own_deck():
    """Runs a deck of our own on the schematic in a folder, one thread, and returns its log."""
    return run_deck


@pytest.fixture(scope="session")
def runner():
    # Loaded under its own name, since plain "run" could clash with another module.
    spec = importlib.util.spec_from_file_location("daxlate_lshc_1_sizing", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
