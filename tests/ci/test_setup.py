"""setup.sh and the Makefile stop on a missing tool or kit with what to install."""

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOLS = ["ngspice", "klayout", "magic", "netgen", "yosys", "sta", "signoff"]


def tool_path(tmp_path, leave_out):
    """A PATH with the system folders and links to every machine tool but one."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        found = shutil.which(tool)
        assert found, f"{tool} is not on PATH"
        if tool != leave_out:
            (folder / tool).symlink_to(found)
    return f"{folder}:/usr/bin:/bin"


def setup(environment):
    return subprocess.run(["bash", str(ROOT / "setup.sh")], capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("tool", ["ngspice", "signoff"])
def test_missing_tool_names_what_to_install(tmp_path, tool):
    if shutil.which(tool, path="/usr/bin:/bin"):
        pytest.fail(f"{tool} is in /usr/bin or /bin, so this case cannot hide it")
    result = setup(dict(os.environ, PATH=tool_path(tmp_path, tool)))
    assert result.returncode == 1
    assert f"setup: error: {tool} is not on PATH; install {tool}" in result.stderr


def test_unset_kit_root_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    environment["PATH"] = tool_path(tmp_path, None)
    result = setup(environment)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


def test_folder_without_the_kit_fails(tmp_path):
    (tmp_path / "nokit").mkdir()
    result = setup(dict(os.environ, PATH=tool_path(tmp_path, None), PDK_ROOT=str(tmp_path)))
    assert result.returncode == 1
    assert f"there is no ihp-sg13g2 kit in PDK_ROOT={tmp_path}" in result.stderr


def test_make_without_the_kit_fails(tmp_path):
    result = subprocess.run(["make", "-n", "-C", str(ROOT), f"PDK_ROOT={tmp_path}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert f"PDK_ROOT='{tmp_path}' holds no ihp-sg13g2 kit" in result.stderr
