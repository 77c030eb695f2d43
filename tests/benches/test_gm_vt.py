"""The Gm and Vt fit and the condition's VDDL on curves written by hand."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("gm_vt", ROOT / "benches" / "gm_vt.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

VDD = 1.2


def line(gm, vt, drives):
    return [(v, gm * (v - vt)) for v in drives]


def test_fit_recovers_a_line():
    drives = [0.6 + 0.01 * k for k in range(61)]
    gm, vt = study.fit(line(2e-3, 0.45, drives), VDD)
    assert gm == pytest.approx(2e-3)
    assert vt == pytest.approx(0.45)


def test_fit_ignores_the_lower_half():
    # Below VDD/2 the points lie on a line of another slope, which must not count.
    curve = line(5e-4, 0.1, [0.1 * k for k in range(6)]) + line(2e-3, 0.45, [0.6, 0.8, 1.0, 1.2])
    gm, vt = study.fit(curve, VDD)
    assert gm == pytest.approx(2e-3)
    assert vt == pytest.approx(0.45)


def test_point_at_half_swing_counts_and_just_below_does_not():
    at = [(0.6, 0.0)] + line(1e-3, 0.5, [0.9, 1.2])
    below = [(0.6 - 1e-6, 0.0)] + line(1e-3, 0.5, [0.9, 1.2])
    assert study.fit(below, VDD) == pytest.approx((1e-3, 0.5))
    assert study.fit(at, VDD)[0] != pytest.approx(1e-3)


@pytest.mark.parametrize("curve", [[], [(1.0, 1e-3)], [(0.2, 1e-6), (0.3, 2e-6)]])
def test_too_few_points_fail(curve):
    with pytest.raises(study.Failed, match="points in the upper half"):
        study.fit(curve, VDD)


def test_falling_current_fails():
    with pytest.raises(study.Failed, match="not positive"):
        study.fit(line(-1e-3, 2.0, [0.6, 0.9, 1.2]), VDD)


def test_two_point_on_a_line_agrees_with_least_squares():
    curve = line(2e-3, 0.45, [0.6 + 0.01 * k for k in range(61)])
    assert study.two_point(curve, VDD) == pytest.approx((2e-3, 0.45))
    assert study.two_point(curve, VDD) == pytest.approx(study.fit(curve, VDD))


def test_two_point_on_a_bent_curve_by_hand():
    # I = 1 mS/V x (V - 0.4 V)^2 at 0.6, 0.7 ... 1.2 V.
    # Two points: 40 uA and 640 uA, so Gm = 600 uA / 0.6 V = 1 mS and Vt = 1.2 - 0.64 = 0.56 V.
    # Least squares: the slope of a parabola over evenly spaced points is its slope at their
    # middle, 2 x 1e-3 x 0.5 = 1 mS. The mean current is 1e-3 x (0.25 + 0.04) = 290 uA,
    # so Vt = 0.9 - 0.29 = 0.61 V.
    curve = [(v, 1e-3 * (v - 0.4) ** 2) for v in [0.6 + 0.1 * k for k in range(7)]]
    assert study.two_point(curve, VDD) == pytest.approx((1e-3, 0.56))
    assert study.fit(curve, VDD) == pytest.approx((1e-3, 0.61))


def test_two_point_ignores_the_points_between():
    curve = [(0.6, 1e-4), (0.7, 5.0), (0.9, -3.0), (1.2, 7e-4)]
    assert study.two_point(curve, VDD) == pytest.approx((1e-3, 0.5))


def test_two_point_drive_within_tolerance_counts():
    curve = [(0.6 + 1e-10, 1e-4), (1.2 - 1e-10, 7e-4)]
    assert study.two_point(curve, VDD) == pytest.approx((1e-3, 0.5))


@pytest.mark.parametrize("curve", [
    line(1e-3, 0.5, [0.59, 0.61, 0.9, 1.2]),
    line(1e-3, 0.5, [0.6 + 1e-6, 0.9, 1.2]),
    line(1e-3, 0.5, [0.9, 1.2]),
])
def test_two_point_without_half_swing_fails(curve):
    with pytest.raises(study.Failed, match="no point at a gate drive of 0.6 V"):
        study.two_point(curve, VDD)


@pytest.mark.parametrize("curve", [
    line(1e-3, 0.5, [0.6, 0.9, 1.19]),
    line(1e-3, 0.5, [0.6, 0.9, 1.2 - 1e-6]),
    [],
])
def test_two_point_without_full_swing_fails(curve):
    with pytest.raises(study.Failed, match="no point at a gate drive of"):
        study.two_point(curve, VDD)


def test_two_point_with_a_repeated_drive_fails():
    curve = line(1e-3, 0.5, [0.6, 0.9, 1.2]) + [(1.2, 9e-4)]
    with pytest.raises(study.Failed, match="2 points at a gate drive of 1.2 V"):
        study.two_point(curve, VDD)


@pytest.mark.parametrize("current", [float("nan"), float("inf")])
def test_two_point_with_a_garbled_current_fails(current):
    curve = [(0.6, current), (0.9, 4e-4), (1.2, 7e-4)]
    with pytest.raises(study.Failed, match="current at a gate drive of 0.6 V"):
        study.two_point(curve, VDD)


def test_two_point_on_a_garbled_file_fails(tmp_path):
    path = tmp_path / "nmos.txt"
    path.write_text(" 0.6  1.0e-4\n 0.9  4.0e-4\n 1.2  7,0e-4\n")
    with pytest.raises(study.Failed, match="cannot read the line"):
        study.two_point(study.read_curve(path), VDD)


@pytest.mark.parametrize("top", [1e-4, 0.0])
def test_two_point_flat_or_falling_current_fails(top):
    with pytest.raises(study.Failed, match="not positive"):
        study.two_point([(0.6, 1e-4), (1.2, top)], VDD)


def test_condition_by_hand():
    # 0.3 V + 1e-5 S x 1.2 V / 2e-4 S = 0.3 + 0.06 = 0.36 V
    assert study.condition_vddl(2e-4, 0.3, 1e-5, VDD) == pytest.approx(0.36)
    # N and P swapped give 0.3 + 2e-4 x 1.2 / 1e-5 = 24.3 V, far from it
    assert study.condition_vddl(1e-5, 0.3, 2e-4, VDD) == pytest.approx(24.3)


def test_read_nmos_and_pmos_columns(tmp_path):
    nmos = tmp_path / "nmos.txt"
    nmos.write_text(" 0.6  1.0e-4\n 1.2  7.0e-4\n")
    pmos = tmp_path / "pmos.txt"
    pmos.write_text(" 0.6  2.0e-6  0.6  0.6\n 0.0  8.0e-6  0.0  1.2\n")
    assert study.read_curve(nmos) == [(0.6, 1.0e-4), (1.2, 7.0e-4)]
    # PMOS rows are gate voltage, current, gate voltage, source-gate drive
    assert study.read_curve(pmos, pmos=True) == [(0.6, 2.0e-6), (1.2, 8.0e-6)]


@pytest.mark.parametrize("text", ["", " 0.6  x\n", " 0.6\n", " 0.6 1e-4 3\n"])
def test_garbled_or_empty_curve_fails(tmp_path, text):
    path = tmp_path / "nmos.txt"
    path.write_text(text)
    with pytest.raises(study.Failed):
        study.read_curve(path)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(study.Failed, match="cannot read"):
        study.read_curve(tmp_path / "none.txt")


def test_device_line_read_from_the_schematic():
    text = (ROOT / "cells" / "daxlate_lshc_1" / "daxlate_lshc_1.spice").read_text()
    assert study.device(text, "XMN1")["model"] == "sg13_lv_nmos"
    assert study.device(text, "XMP1")["model"] == "sg13_lv_pmos"
    with pytest.raises(study.Failed, match="XMN9"):
        study.device(text, "XMN9")
