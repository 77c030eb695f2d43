"""Runs the klayout/ scripts the way the Makefile does: klayout/klayout.sh -r SCRIPT -rd key=value."""

import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]


@pytest.fixture(scope="session")
def run_klayout():
    env = dict(os.environ)
    pdk = env.get("PDK_ROOT", "/opt/pdk")
    env["PDK_ROOT"] = pdk
    env.setdefault("KLAYOUT_PATH", os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout"))

    def run(script, **defs):
        cmd = [str(ROOT / "klayout" / "klayout.sh")]
        for k, v in defs.items():
            cmd += ["-rd", "%s=%s" % (k, v)]
        cmd += ["-r", str(ROOT / "klayout" / script)]
        return subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)

    return run
