"""The Gm and Vt fit of MN1 at ss against five DC points of our own.

The second deck sets the gate of MN1 to five voltages from VDD/2 to VDD in separate
operating points, with its drain at VDD, and this file puts a least-squares line
through them by its own arithmetic. Five points of the upper half give nearly the
line of the fit's 67. A fit of the wrong half, the wrong device or the wrong sign
would not.
"""

import importlib.util
import re

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("gm_vt", ROOT / "benches" / "gm_vt.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

DECK = """\
* MN1 of daxlate_lshc_1 at ss, five gate voltages, drain at VDD
.lib cornerMOSlv.lib mos_ss
.option temp = 0
.include daxlate_lshc_1.spice
.param gate = 0.66
vd d 0 1.32
vg g 0 {gate}
xmn1 d g 0 0 sg13_lv_nmos w=3.15u l=0.13u ng=5 m=1
.control
foreach gate 0.66 0.825 0.99 1.155 1.32
  alterparam gate = $gate
  reset
  op
  let id = -i(vd)
  echo "point $gate $&id"
end
quit
.endc
.end
"""


def test_fit_against_secant(own_deck, tmp_path):
    figures = study.run("ss", tmp_path / "study")
    log = own_deck(tmp_path, "points.cir", DECK)
    points = [(float(v), float(i)) for v, i in re.findall(r"^point ([0-9.]+) ([-+0-9.eE]+)\s*$", log, re.M)]
    assert len(points) == 5, log
    n = len(points)
    mean_v = sum(v for v, _ in points) / n
    mean_i = sum(i for _, i in points) / n
    slope = sum((v - mean_v) * (i - mean_i) for v, i in points) / sum((v - mean_v) ** 2 for v, _ in points)
    intercept = mean_v - mean_i / slope

    assert slope > 0
    assert figures["gm_n1_us"] == pytest.approx(slope * 1e6, rel=0.05)
    assert figures["vt_n1_v"] == pytest.approx(intercept, abs=0.02)
