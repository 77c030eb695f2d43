#!/usr/bin/env python3
"""The sweep, static and island_off benches of the level shifters, run by signoff on the netlist it extracts.

signoff runs this once for each corner, with its model lines, parameters and the
cell's netlist in files that it names in the environment. The decks and their
decisions are those of the sizing runner in cells/shifter_sizing/, and the figures
are printed as "name = value" lines for the specification's rows.
"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells" / "shifter_sizing"))
from shifter_sizing import Failed, Runner, figure_lines  # noqa: E402

# The corner parameter that feeds each cell's VDDL pin, as in the signoff configuration.
SUPPLY = {"daxlate_lsh_1": "VDDL", "daxlate_lshc_1": "VDDL_REF"}
STEP = 0.02
BENCHES = ("sweep", "static", "island_off")


def conditions(environ, cell):
    """The corner's name, its conditions for the runner, and the cell's nominal VDDL."""
    def value(key):
        if key not in environ:
            raise Failed(f"{key} is not set; signoff sets it for each corner")
        return environ[key]

    def number(key):
        text = value(key)
        try:
            return float(text)
        except ValueError:
            raise Failed(f"{key} = {text!r} is not a number")

    corner = value("SIGNOFF_CORNER")
    vdd, scale = number("SIGNOFF_VDD"), number("SIGNOFF_VDDL_SCALE")
    applied = number(f"SIGNOFF_{SUPPLY[cell]}")
    if vdd <= 0 or scale <= 0 or applied <= 0:
        raise Failed(f"VDD {vdd}, VDDL scale {scale} and VDDL {applied} must all be positive")
    try:
        header = pathlib.Path(value("SIGNOFF_HEADER")).read_text()
    except OSError as error:
        raise Failed(f"cannot read the corner's header: {error.strerror}")

    # The decks set vddl from the nominal VDDL, so the header's own vddl lines go.
    lines = [line for line in header.splitlines() if not re.match(r"\s*\.param\s+vddl(_ref)?\s*=", line, re.I)]
    for name in ("vdd", "vddl_scale"):
        if not any(re.match(rf"\s*\.param\s+{name}\s*=", line, re.I) for line in lines):
            raise Failed(f"the corner's header sets no {name}")
    nominal = round(applied / scale, 3)
    return corner, {"vdd": vdd, "vddl_scale": scale, "header": "\n".join(lines) + "\n"}, nominal


def sweep_lines(figures, vdd):
    """The sweep bench's lines. With no working step from VDD down, vddl_min stands one step
    above the start, so that the row fails on its figure. no_conversion is 1 only when
    no step of the sweep converts at all."""
    lowest = figures["vddl_min"]
    lines = [f"vddl_min = {vdd + STEP if lowest is None else lowest:.3f}"]
    converts_anywhere = figures["vddl_min_first_edges"] is not None or figures["steps_working_below_failure"] > 0
    lines.append(f"no_conversion = {0 if converts_anywhere else 1}")
    shown = ("vddl_min_first_edges", "vddl_min_coarse", "steps_working_below_failure", "converts_at_nominal",
             "rise_delay_ns", "fall_delay_ns", "first_rise_delay_ns", "first_fall_delay_ns", "steady")
    for name, value in figure_lines({name: figures[name] for name in shown if name in figures}):
        if value != "none":
            lines.append(f"{name} = {value}")
    return lines


def settled_lines(figures, rows, prefixes):
    """The lines of a settled bench, the rows' figures first and then every figure
    whose name starts with one of the prefixes."""
    lines = [f"{name} = {figures[name]:.4g}" for name in rows]
    lines += [f"{name} = {value:.4g}" for name, value in figures.items() if name.startswith(prefixes)]
    return lines


def static_lines(figures):
    return settled_lines(figures, ("held_worst", "supply_na"), ("a0_", "a1_"))


def island_off_lines(figures):
    return settled_lines(figures, ("out_level", "supply_na"), ("held_low_", "following_"))


def names_storage_nodes(netlist):
    """Whether the netlist has nets named Q1 and Q2, as the clean extraction does."""
    return all(re.search(rf"^[^*.].*\s{name}(\s|$)", netlist, re.M | re.I) for name in ("q1", "q2"))


def main(argv, environ):
    if len(argv) != 2 or argv[0] not in BENCHES or argv[1] not in SUPPLY:
        print(f"usage: shifter_bench.py {'|'.join(BENCHES)} {'|'.join(SUPPLY)}", file=sys.stderr)
        return 2
    bench, cell = argv
    try:
        corner, condition, nominal = conditions(environ, cell)
        folder = pathlib.Path(environ.get("SIGNOFF_DIR", ""))
        if not environ.get("SIGNOFF_DIR") or not folder.is_dir():
            raise Failed("SIGNOFF_DIR does not name a folder")
        runner = Runner(cell, {corner: nominal}, {corner: condition}, folder / "runs")
        netlist = runner.other_netlist(environ.get("SIGNOFF_NETLIST", "no SIGNOFF_NETLIST"))
        if bench == "sweep":
            # The sweep reads X alone, so that it also runs on a faulted layout's
            # extraction, whose inner nets have other names.
            runner.inner = False
            lines = sweep_lines(runner.sweep_figures(corner, netlist, "extracted"), condition["vdd"])
        elif not names_storage_nodes(netlist):
            raise Failed(f"the netlist has no nets Q1 and Q2, whose settling the {bench} bench judges")
        elif bench == "static":
            lines = static_lines(runner.static_figures(corner, netlist, "extracted"))
        else:
            lines = island_off_lines(runner.island_off_figures(corner, netlist, "extracted"))
    except Failed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"nominal_vddl = {nominal:.3f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
