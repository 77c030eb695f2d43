#!/usr/bin/env python3
"""Gm and Vt of MN1 and MP1 of daxlate_lshc_1, fitted as Section III of "A Low-Power
Subthreshold to Above-Threshold Voltage Level Shifter" defines them.

Each device is swept at DC with its drain at the far rail, so |VDS| = VDD. Gm is the
slope of a least-squares line through the drain current over the upper half of the
gate swing, and Vt is where that line meets the voltage axis. From them we compute
the VDDL at which G_mN1 (VDDL - V_tN1) = G_mP1 VDDH. Since the curve bends over that
half, we also give the line through its two ends, at VDD/2 and VDD, to show how far
Vt moves with the fit points. The study is a comparison for doc/condition_study.md
and gates nothing.
"""

import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells" / "shifter_sizing"))
from shifter_sizing import CORNERS, NUMBER, Failed, ngspice  # noqa: E402

SCHEMATIC = ROOT / "cells" / "daxlate_lshc_1" / "daxlate_lshc_1.spice"
STEP = 0.01

# Gate drives closer than this are the same point of the sweep.
TOLERANCE = 1e-9


def device(text, name):
    """Model, w, l and ng of a device line of the schematic."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)", text, re.M)
    if not match:
        raise Failed(f"{name} is not in the schematic")
    return {"model": match[1], "w": match[2], "l": match[3], "ng": match[4]}


def deck(corner, nmos, pmos):
    values = CORNERS[corner]
    vdd = values["vdd"]
    return f"""\
* Gm and Vt sweeps of MN1 and MP1 of daxlate_lshc_1 at {corner}
.lib cornerMOSlv.lib {values['lib']}
.option temp = {values['temp']}

vdn dn 0 {vdd}
vgn gn 0 0
xmn1 dn gn 0 0 {nmos['model']} w={nmos['w']} l={nmos['l']} ng={nmos['ng']} m=1

vsp sp 0 {vdd}
vgp gp 0 {vdd}
xmp1 0 gp sp sp {pmos['model']} w={pmos['w']} l={pmos['l']} ng={pmos['ng']} m=1

.control
dc vgn 0 {vdd} {STEP}
let id = -i(vdn)
wrdata nmos.txt id
dc vgp {vdd} 0 -{STEP}
let id = -i(vsp)
let vsg = {vdd} - v(gp)
wrdata pmos.txt id vsg
quit
.endc

.end
"""


def read_curve(path, pmos=False):
    """[(gate drive, drain current)] from a wrdata file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise Failed(f"cannot read {path}: {error.strerror}")
    curve = []
    for line in lines:
        fields = line.split()
        if not all(re.fullmatch(NUMBER, field) for field in fields) or len(fields) != (4 if pmos else 2):
            raise Failed(f"{path}: cannot read the line {line!r}")
        values = [float(field) for field in fields]
        curve.append((values[3], values[1]) if pmos else (values[0], values[1]))
    if not curve:
        raise Failed(f"{path} holds no points")
    return curve


def fit(curve, vdd):
    """Gm and Vt of the least-squares line through the points with a gate drive of VDD/2 or more."""
    upper = [(v, i) for v, i in curve if v >= vdd / 2 - TOLERANCE]
    if len(upper) < 2:
        raise Failed(f"{len(upper)} points in the upper half of the gate swing, at least 2 needed")
    n = len(upper)
    mean_v = sum(v for v, _ in upper) / n
    mean_i = sum(i for _, i in upper) / n
    spread = sum((v - mean_v) ** 2 for v, _ in upper)
    if spread == 0:
        raise Failed("the points of the upper half share one gate drive")
    gm = sum((v - mean_v) * (i - mean_i) for v, i in upper) / spread
    if gm <= 0:
        raise Failed(f"the fitted slope {gm:.3g} S is not positive")
    vt = mean_v - mean_i / gm
    return gm, vt


def current_at(curve, drive):
    """The drain current of the one point of the curve at the given gate drive."""
    found = [i for v, i in curve if abs(v - drive) <= TOLERANCE]
    if not found:
        raise Failed(f"the curve has no point at a gate drive of {drive:.4g} V")
    if len(found) > 1:
        raise Failed(f"the curve has {len(found)} points at a gate drive of {drive:.4g} V")
    if not math.isfinite(found[0]):
        raise Failed(f"the current at a gate drive of {drive:.4g} V is {found[0]}")
    return found[0]


def two_point(curve, vdd):
    """Gm and Vt of the line through the points at a gate drive of VDD/2 and VDD."""
    half = current_at(curve, vdd / 2)
    full = current_at(curve, vdd)
    gm = (full - half) / (vdd / 2)
    if gm <= 0:
        raise Failed(f"the two-point slope {gm:.3g} S is not positive")
    vt = vdd - full / gm
    return gm, vt


def condition_vddl(gm_n, vt_n, gm_p, vdd):
    """The VDDL at which G_mN1 (VDDL - V_tN1) = G_mP1 VDDH."""
    return vt_n + gm_p * vdd / gm_n


def run(corner, folder):
    text = SCHEMATIC.read_text()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gm_vt.cir").write_text(deck(corner, device(text, "XMN1"), device(text, "XMP1")))
    ngspice(folder, "gm_vt.cir", f"{corner} gm_vt")

    vdd = CORNERS[corner]["vdd"]
    scale = CORNERS[corner]["vddl_scale"]
    nmos = read_curve(folder / "nmos.txt")
    pmos = read_curve(folder / "pmos.txt", pmos=True)

    # Least squares over the upper half
    gm_n, vt_n = fit(nmos, vdd)
    gm_p, vt_p = fit(pmos, vdd)
    applied = condition_vddl(gm_n, vt_n, gm_p, vdd)
    figures = {"gm_n1_us": gm_n * 1e6, "vt_n1_v": vt_n, "gm_p1_us": gm_p * 1e6, "vt_p1_v": vt_p,
               "condition_vddl_applied_v": applied, "condition_vddl_nominal_v": applied / scale}

    # Line through VDD/2 and VDD
    gm_n, vt_n = two_point(nmos, vdd)
    gm_p, vt_p = two_point(pmos, vdd)
    applied = condition_vddl(gm_n, vt_n, gm_p, vdd)
    figures.update({"gm_n1_two_point_us": gm_n * 1e6, "vt_n1_two_point_v": vt_n,
                    "gm_p1_two_point_us": gm_p * 1e6, "vt_p1_two_point_v": vt_p,
                    "condition_vddl_two_point_applied_v": applied,
                    "condition_vddl_two_point_nominal_v": applied / scale})
    return figures


def main():
    try:
        for corner in CORNERS:
            for name, value in run(corner, ROOT / "build" / "study" / "gm_vt" / corner).items():
                print(f"{corner}.{name} = {value:.4g}")
    except Failed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
