"""CI's CPU time per stage, read from bash's `times` by .ci/cpu.sh and .ci/timed."""

import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]

# About 1.5 s of CPU, and the child's own count of it as a second measurement.
BUSY = ("import resource, time\n"
        "end = time.process_time() + 1.5\n"
        "while time.process_time() < end: pass\n"
        "usage = resource.getrusage(resource.RUSAGE_SELF)\n"
        "print(usage.ru_utime + usage.ru_stime)\n")


def read_cpu(times_output, tmp_path):
    """cpu_now from read_cpu() with `times` replaced by a function that prints the given text."""
    script = (f"source {ROOT}/.ci/cpu.sh\n"
              f"cpu_file={tmp_path}/cpu.txt\n"
              f"times() {{ printf '%s' '{times_output}'; }}\n"
              "read_cpu || exit 1\n"
              "echo \"$cpu_now\"\n")
    return subprocess.run(["bash", "-c", script], capture_output=True, text=True)


def test_part_time_against_the_childs_own_count(tmp_path):
    times = tmp_path / "times.txt"
    result = subprocess.run(["bash", str(ROOT / ".ci" / "timed"), "busy", "python3", "-c", BUSY],
                            capture_output=True, text=True, env=dict(os.environ, CI_TIMES=str(times)))
    assert result.returncode == 0, result.stderr
    own = float(result.stdout)
    name, wall, cpu = times.read_text().split()
    assert name == "busy"
    assert int(wall) >= 1
    assert float(cpu) == pytest.approx(own, abs=0.3)


def test_failing_part_keeps_its_status_and_its_line(tmp_path):
    times = tmp_path / "times.txt"
    result = subprocess.run(["bash", str(ROOT / ".ci" / "timed"), "broken", "bash", "-c", "exit 3"],
                            capture_output=True, text=True, env=dict(os.environ, CI_TIMES=str(times)))
    assert result.returncode == 3
    assert times.read_text().split()[0] == "broken"


def test_missing_times_file_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "CI_TIMES"}
    result = subprocess.run(["bash", str(ROOT / ".ci" / "timed"), "part", "true"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "CI_TIMES" in result.stderr


@pytest.mark.parametrize("output, seconds", [
    ("0m0.010s 0m0.000s\n0m1.250s 0m0.500s\n", 1.8),
    ("0m0.010s 0m0.000s\n61m0.500s 1m0.250s\n", 3720.8),
])
def test_minutes_and_seconds_are_added(tmp_path, output, seconds):
    result = read_cpu(output, tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(seconds)


@pytest.mark.parametrize("output", ["", "0m0.010s 0m0.000s\n", "garbled\n", "0m0.010s 0m0.000s\n0m1.250s garbled\n",
                                    "0m0.010s 0m0.000s\n1.250 0.500\n"])
def test_garbled_times_fail(tmp_path, output):
    result = read_cpu(output, tmp_path)
    assert result.returncode != 0
