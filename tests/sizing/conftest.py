import importlib.util
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SHIFTERS = ["daxlate_lshc_1", "daxlate_lsh_1"]
SCHEMATIC = ROOT / "cells" / "daxlate_lshc_1" / "daxlate_lshc_1.spice"


def run_deck(folder, name, deck, cell_text=None):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(kit) as source:
        (folder / ".spiceinit").write_text(source.read() + "\nset num_threads=1\n")
    # daxlate_lshc_1 as committed, or the given text as cell.spice
    if cell_text is None:
        shutil.copy(SCHEMATIC, folder)
    else:
        (folder / "cell.spice").write_text(cell_text)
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
    """Runs a deck of our own on a schematic in a folder, one thread, and returns its log."""
    return run_deck


def load_runner(cell):
    # Loaded under its own name, since plain "run" could clash with another module.
    spec = importlib.util.spec_from_file_location(f"{cell}_sizing", ROOT / "cells" / cell / "sizing" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.RUNNER


@pytest.fixture(params=SHIFTERS)
def runner(request):
    """The sizing runner of each shifter, which share their decision logic."""
    return load_runner(request.param)


@pytest.fixture
def conventional_runner():
    """The runner of daxlate_lshc_1, whose figures the second simulations repeat."""
    return load_runner("daxlate_lshc_1")
