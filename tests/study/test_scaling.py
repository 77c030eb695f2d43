"""The table of the scaling measurement, read from reports written here."""

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("scaling_table", ROOT / "engine" / "study" / "scaling_table.py")
scaling_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scaling_table)

REPORT = """cell chain_2
seed 1
rlimit 200000000
guided_orders 2
lower_bound_sites 4
relaxation sites 3 result unsat rlimit_used 1200 seconds 0.01 core density:0,strips:n0
relaxation sites 4 result sat rlimit_used 2400 seconds 0.02
metal1 sites 4 result unsat rlimit_used 376576 seconds 9e-05
guided sites 4 attempt 1 result unsat rlimit_used 4000 seconds 0.05
guided sites 4 attempt 2 relaxation unsat rlimit_used 300 seconds 0.01
sites 4 width_um 1.92 result unsat rlimit_used 376576 seconds 0.04
metal1 sites 5 result unsat rlimit_used 1000 seconds 0.01
guided sites 5 attempt 1 result sat rlimit_used 1850831 seconds 0.33
width_sites 5
proof_below unsat full
minimise blocked_tracks 2 result unsat rlimit_used 5000 seconds 0.02
blocked_tracks 3 least
model_check pass
lemma_check pass
"""

SPICE = """* two inverters
.subckt chain_2 A X VDD VSS
XMP1 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
XMP2 X n1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=2 m=1
XMN2 X n1 VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
.ends
"""


def case(folder, report=REPORT, status=0):
    (folder / "chain_2.spice").write_text(SPICE)
    (folder / "chain_2.run").write_text(f"engine build/engine/daxlate-place\nexit_status {status}\nwall_seconds 1.25\n")
    if report is not None:
        (folder / "chain_2.report").write_text(report)
    return folder / "chain_2.report"


def test_good_report(tmp_path):
    case(tmp_path)
    lines = scaling_table.table(tmp_path, ["chain_2"]).splitlines()
    assert lines[0].startswith("| case | devices | fingers | sites | check |")
    assert lines[2:] == [
        "| chain_2 | 4 | 5 | 3 | relaxation | unsat (core density:0, strips:n0) | 1,200 | 0.01 | 5 sites | 1.2 s |",
        "|  |  |  | 4 | relaxation | sat | 2,400 | 0.02 |  |  |",
        "|  |  |  | 4 | Metal1 only | unsat | 376,576 | 0.00 |  |  |",
        "|  |  |  | 4 | guided 1, routed order | unsat | 4,000 | 0.05 |  |  |",
        "|  |  |  | 4 | guided 2, relaxation for an order | unsat | 300 | 0.01 |  |  |",
        "|  |  |  | 4 | full | unsat | 376,576 | 0.04 |  |  |",
        "|  |  |  | 5 | Metal1 only | unsat | 1,000 | 0.01 |  |  |",
        "|  |  |  | 5 | guided 1, routed order | sat | 1,850,831 | 0.33 |  |  |",
        "|  |  |  |  | minimise, 2 blocked tracks | unsat | 5,000 | 0.02 |  |  |",
    ]


def test_garbled_single_line(tmp_path):
    report = case(tmp_path, REPORT.replace("blocked_tracks 3 least", "blocked_tracks three"))
    with pytest.raises(scaling_table.TableError, match=re.escape(f"{report}:17: garbled 'blocked_tracks three'")):
        scaling_table.table(tmp_path, ["chain_2"])


def test_failed_run_is_a_result(tmp_path):
    case(tmp_path, REPORT.split("width_sites")[0] + "error z3 gave unknown; the build stops\n", status=1)
    table = scaling_table.table(tmp_path, ["chain_2"])
    assert "| none (z3 gave unknown; the build stops) | 1.2 s |" in table


def test_garbled_check_line(tmp_path):
    report = case(tmp_path, REPORT.replace("rlimit_used 376576", "rlimit_used lots"))
    with pytest.raises(scaling_table.TableError, match=re.escape(f"{report}:8: garbled check line")):
        scaling_table.table(tmp_path, ["chain_2"])


def test_unknown_key(tmp_path):
    report = case(tmp_path, REPORT + "tracks_used 3\n")
    with pytest.raises(scaling_table.TableError, match=re.escape(f"{report}:20: unknown key 'tracks_used'")):
        scaling_table.table(tmp_path, ["chain_2"])


def test_missing_report(tmp_path):
    report = case(tmp_path, None)
    with pytest.raises(scaling_table.TableError, match=re.escape(f"{report}: no such file")):
        scaling_table.table(tmp_path, ["chain_2"])


def test_empty_report(tmp_path):
    report = case(tmp_path, "")
    with pytest.raises(scaling_table.TableError, match=re.escape(f"{report}: empty")):
        scaling_table.table(tmp_path, ["chain_2"])
