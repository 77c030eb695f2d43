"""Schematic-level sizing runs of a level shifter at the tt and ss corners.

Each shifter's sizing/run.py makes a Runner with its name and nominal VDDL. The
runner sweeps VDDL down from VDD, finds the DC points of both input states, measures
the A-to-X delays at the nominal VDDL and prints the figures of the sizing note as
"name = value" lines. It exits non-zero when a deck errors, a line is missing or the
cell does not convert at its nominal VDDL. --device runs a copy of the schematic with
other sizes, and --netlist runs another netlist of the cell, such as the one that
signoff extract writes. The shifters' sweep and static benches in benches/ run the
same decks and decisions with signoff's corner and netlist.
"""

import argparse
import concurrent.futures
import hashlib
import os
import pathlib
import re
import shutil
import subprocess

DECKS = pathlib.Path(__file__).resolve().parent
ROOT = DECKS.parents[1]

# Operating conditions of the architecture
CORNERS = {
    "tt": {"lib": "mos_tt", "vdd": 1.20, "temp": 25, "vddl_scale": 1.0},
    "ss": {"lib": "mos_ss", "vdd": 1.32, "temp": 0, "vddl_scale": 0.9},
}
VDDL_FLOOR = 0.10
LOW, HIGH = 0.1, 0.9
EDGES = 4
PORTS = ["A", "X", "VDD", "VDDL", "VSS"]

# The layout engine draws only gate lengths whose contacts land on its diffusion columns.
LENGTH_FIRST, LENGTH_PITCH, LENGTH_STEPS = 0.13, 0.51, 8

# Each ngspice run has one thread, and other work shares the cores.
PROCESSES = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failed(Exception):
    pass


def last_working(works, above=None):
    """The lowest step before the first failure."""
    lowest = above
    for nominal, (good, _) in works.items():
        if not good:
            break
        lowest = nominal
    return lowest


def on_grid(length):
    steps = (length - LENGTH_FIRST) / LENGTH_PITCH
    return abs(steps - round(steps)) < 1e-6 and 0 <= round(steps) <= LENGTH_STEPS


def device_size(text):
    number = r"(\d+(?:\.\d*)?|\.\d+)"
    match = re.fullmatch(rf"(\w+)=(\d+)x{number}(?:x{number})?", text)
    if not match:
        raise argparse.ArgumentTypeError(
            f"expected NAME=FINGERSxWIDTH or NAME=FINGERSxWIDTHxLENGTH, such as XMN1=32x0.63 or XMP1=1x0.30x1.66, not {text}")
    fingers, width = int(match[2]), float(match[3])
    if fingers < 1 or abs(width * 100 - round(width * 100)) > 1e-6:
        raise argparse.ArgumentTypeError(f"{text}: at least one finger, each a multiple of 10 nm wide")
    length = None if match[4] is None else float(match[4])
    if length is not None and not on_grid(length):
        lengths = ", ".join(f"{LENGTH_FIRST + LENGTH_PITCH * k:.2f}" for k in range(LENGTH_STEPS + 1))
        raise argparse.ArgumentTypeError(
            f"{text}: a gate length of {length:g} um is off the layout's column grid, "
            f"which allows L = 0.13 + 0.51 k um only ({lengths} um)")
    return match[1], (fingers, width, length)


def ngspice(folder, deck, label):
    """Runs deck in folder with the kit's start-up file and one thread, and returns the log."""
    if "PDK_ROOT" not in os.environ:
        raise Failed("PDK_ROOT is not set")
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise Failed(f"no {kit}")
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")

    # The kit's start-up file names $PDK in its OSDI paths, and PDK may name another kit here.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise Failed("ngspice is not on PATH")
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # Gmin stepping reports a failed stage as a warning and goes on, so warnings do not count.
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|failed|aborted|too small", line, re.I) and not line.startswith(("Warning:", "Note:"))]
    if result.returncode != 0 or errors:
        raise Failed(f"{label}: ngspice exit {result.returncode}, "
                     f"{errors[0].strip() if errors else 'no error line'}, see {folder / 'ngspice.log'}")
    return log


class Runner:
    """The runs of one shifter, named cell, whose nominal VDDL may differ by corner."""

    Failed = Failed
    last_working = staticmethod(last_working)
    device_size = staticmethod(device_size)

    def __init__(self, cell, nominal, conditions=None, build=None):
        """conditions maps a corner to its VDD, VDDL scale and the deck lines that set its
        models, parameters and temperature. The benches pass signoff's in place of ours."""
        self.cell = cell
        self.nominal = nominal
        self.folder = ROOT / "cells" / cell
        self.build = build or ROOT / "build" / "sizing" / cell
        # whether the decks may probe Q1 and Q2 by name
        self.inner = True
        self.conditions = conditions or {
            corner: {"vdd": values["vdd"], "vddl_scale": values["vddl_scale"],
                     "header": f".lib cornerMOSlv.lib {values['lib']}\n"
                               f".param vdd = {values['vdd']} vddl_scale = {values['vddl_scale']}\n"
                               f".option temp = {values['temp']}\n"}
            for corner, values in CORNERS.items()}

    def resized(self, changes):
        """The schematic with each named device set to fingers x finger width (um), and to
        a new gate length (um) where one is given."""
        text = (self.folder / f"{self.cell}.spice").read_text()
        for name, (fingers, width, length) in changes.items():
            pattern = rf"^({re.escape(name)} .*? )w=\S+ (l=\S+) ng=\d+"
            gate = r"\2" if length is None else f"l={length:.2f}u"
            text, found = re.subn(pattern, rf"\g<1>w={fingers * width:.2f}u {gate} ng={fingers}", text, flags=re.M)
            if found != 1:
                raise Failed(f"no device {name} with w, l and ng in the schematic")
        return text

    def simulate(self, corner, deck, folder_name, schematic, variant, steps=None):
        folder = self.build / variant / corner / folder_name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

        # Deck, schematic and the corner's values
        (folder / "cell.spice").write_text(schematic)
        text = (DECKS / f"{deck}.cir").read_text()
        (folder / f"{deck}.cir").write_text(re.sub(r"\bCELL\b", self.cell, text))
        (folder / "corner.inc").write_text(
            self.conditions[corner]["header"] + f".param vddl_nominal = {self.nominal[corner]:.3f}\n"
            f".csparam inner = {int(self.inner)}\n")
        if steps:
            first, size, count = steps
            (folder / "steps.inc").write_text(f".csparam first = {first:.3f}\n.csparam step_size = {size:.3f}\n.csparam steps = {count}\n")
        return ngspice(folder, f"{deck}.cir", f"{corner} {folder_name}"), folder

    def sweep(self, corner, folder_name, schematic, variant, first, size, count):
        """{nominal VDDL: (whether the step converts, least level of Q1 and Q2)}, highest first."""
        log, folder = self.simulate(corner, "sweep", folder_name, schematic, variant, (first, size, count))
        vdd = self.conditions[corner]["vdd"]
        rows = re.findall(rf"^step" + rf" ({NUMBER})" * 9 + r"\s*$", log, re.M)
        if len(rows) != count:
            raise Failed(f"{corner} {folder_name}: {len(rows)} of {count} steps printed, see {folder / 'ngspice.log'}")

        # X low, high, low, high, low at the ends of the five windows, crossing VDD/2
        # once for each of the four input edges
        steps = {}
        for nominal, *levels, q1_min, q2_min, crossings in rows:
            levels = [float(level) / vdd for level in levels]
            good = all(level >= HIGH if window % 2 else level <= LOW for window, level in enumerate(levels))
            crossed = float(crossings)
            if abs(crossed - round(crossed)) > 1e-3:
                raise Failed(f"{corner} {folder_name}: {crossings} crossings is not a count, see {folder / 'ngspice.log'}")
            good = good and round(crossed) == EDGES
            least = min(float(q1_min), float(q2_min)) if self.inner else None
            steps[round(float(nominal), 3)] = (good, least)
        if len(steps) != count:
            raise Failed(f"{corner} {folder_name}: a nominal VDDL was printed twice, see {folder / 'ngspice.log'}")
        (folder / "steps.txt").write_text("".join(f"{nominal:.3f} {int(good)} {'none' if least is None else f'{least:.4f}'}\n"
                                                  for nominal, (good, least) in steps.items()))
        return steps

    def static(self, corner, schematic, variant):
        log, folder = self.simulate(corner, "static", "static", schematic, variant)
        vdd = self.conditions[corner]["vdd"]
        rows = re.findall(rf"^state ([01])" + rf" ({NUMBER})" * 7 + r"\s*$", log, re.M)
        if [row[0] for row in rows] != ["0", "1"]:
            raise Failed(f"{corner} static: the two states were not printed, see {folder / 'ngspice.log'}")

        figures = {}
        for state, out, q1_low, q1_high, q2_low, q2_high, from_vdd, from_vddl in rows:
            out = float(out) / vdd
            if not (out >= HIGH if state == "1" else out <= LOW):
                raise Failed(f"{corner} static: X is at {out:.3f} of VDD with A = {state}")

            # Q1 is high while A is low, and Q2 the other way round.
            q1, q2 = (q1_high, q2_low) if state == "0" else (q1_low, q2_high)
            figures[f"a{state}_supply_na"] = (float(from_vdd) + float(from_vddl)) * 1e9
            figures[f"a{state}_q1_held"] = abs(float(q1)) / vdd
            figures[f"a{state}_q2_held"] = abs(float(q2)) / vdd
        return figures

    def supplies(self, corner, schematic, variant):
        """X and the current from both supplies, A low, with one supply at 0 V."""
        log, folder = self.simulate(corner, "supplies", "supplies", schematic, variant)
        rows = re.findall(rf"^supply (vddl_off|vdd_off)" + rf" ({NUMBER})" * 3 + r"\s*$", log, re.M)
        if [row[0] for row in rows] != ["vddl_off", "vdd_off"]:
            raise Failed(f"{corner} supplies: the two cases were not printed, see {folder / 'ngspice.log'}")
        figures = {}
        for case, out, from_vdd, from_vddl in rows:
            figures[f"{case}_x_v"] = float(out)
            figures[f"{case}_supply_na"] = (float(from_vdd) + float(from_vddl)) * 1e9
        return figures

    def static_figures(self, corner, schematic, variant):
        """Both states' figures, the worse state's current and the worst held node."""
        figures = self.static(corner, schematic, variant)
        figures["supply_na"] = max(figures["a0_supply_na"], figures["a1_supply_na"])
        figures["held_worst"] = max(value for name, value in figures.items() if name.endswith("_held"))
        return figures

    def corner_figures(self, corner, schematic, variant):
        return self.sweep_figures(corner, schematic, variant) | self.static_figures(corner, schematic, variant)

    def sweep_figures(self, corner, schematic, variant):
        # Some sizings fail at a higher VDDL and work again lower down, so the sweep starts at VDD.
        vdd = self.conditions[corner]["vdd"]
        coarse = self.sweep(corner, "sweep", schematic, variant, vdd, 0.02, round((vdd - VDDL_FLOOR) / 0.02) + 1)
        lowest = last_working(coarse)
        failing = [nominal for nominal, (good, _) in coarse.items() if not good]
        recovered = [nominal for nominal, (good, _) in coarse.items() if good and failing and nominal < failing[0]]
        figures = {"vddl_min": lowest, "vddl_first_failure": failing[0] if failing else None,
                   "steps_working_below_failure": len(recovered)}

        # 2 mV steps below the last working 20 mV step
        if lowest is not None:
            fine = self.sweep(corner, "sweep_fine", schematic, variant, lowest - 0.002, 0.002, 9)
            figures["vddl_min_fine"] = last_working(fine, lowest)

        nominal = self.nominal[corner]
        if nominal not in coarse:
            raise Failed(f"{corner}: the sweep has no step at the nominal {nominal} V")
        converts, least = coarse[nominal]
        figures |= {"converts_at_nominal": int(converts), "q_least_at_nominal_v": least}
        return figures

    def delays(self, corner, schematic, variant):
        log, folder = self.simulate(corner, "delay", "delay", schematic, variant)
        rows = re.findall(rf"^delay ({NUMBER}) ({NUMBER})\s*$", log, re.M)
        if len(rows) != 1:
            raise Failed(f"{corner} delay: {len(rows)} delay lines printed, see {folder / 'ngspice.log'}")
        rise, fall = (float(value) for value in rows[0])
        if rise <= 0 or fall <= 0:
            raise Failed(f"{corner} delay: X crossed before A, see {folder / 'ngspice.log'}")
        return {"rise_delay_ns": rise * 1e9, "fall_delay_ns": fall * 1e9}

    def other_netlist(self, path):
        """The text of another netlist of the cell, which must define its subcircuit with its ports."""
        try:
            text = pathlib.Path(path).read_text()
        except OSError as error:
            raise Failed(f"cannot read {path}: {error.strerror}")
        ports = re.search(rf"^\.subckt\s+{self.cell}\s+(.*)$", text, re.M | re.I)
        if not ports or ports[1].split() != PORTS:
            raise Failed(f"{path} has no .subckt {self.cell} {' '.join(PORTS)}")
        return text

    @staticmethod
    def netlist_variant(path, text):
        """The run folder of another netlist. Two netlists of one file name, such as two
        extractions of the cell, run side by side, so the folder also names the text."""
        return f"netlist-{pathlib.Path(path).stem}-{hashlib.sha1(text.encode()).hexdigest()[:8]}"

    def main(self):
        parser = argparse.ArgumentParser(description=f"Sizing runs of {self.cell} on its schematic.")
        parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="one corner (default: both)")
        parser.add_argument("--device", action="append", type=device_size, default=[], metavar="NAME=FINGERSxWIDTH[xLENGTH]",
                            help="run a copy of the schematic with this device resized, finger width and length in um")
        parser.add_argument("--netlist", metavar="PATH", help="run this netlist of the cell in place of the schematic")
        options = parser.parse_args()
        if options.netlist and options.device:
            parser.error("--netlist and --device exclude each other")
        changes = dict(options.device)
        variant = "_".join(f"{name}-{fingers}x{width:g}" + ("" if length is None else f"x{length:g}")
                           for name, (fingers, width, length) in changes.items()) or "schematic"
        try:
            if options.netlist:
                schematic = self.other_netlist(options.netlist)
                variant = self.netlist_variant(options.netlist, schematic)
            else:
                schematic = self.resized(changes)
        except Failed as error:
            print(f"error = {error}")
            return 1

        # Every job runs one ngspice process at a time.
        failed = False
        corners = options.corner or CORNERS
        with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            jobs = {corner: [pool.submit(work, corner, schematic, variant) for work in (self.corner_figures, self.delays)]
                    for corner in corners}

        # The sweep figures are printed even when the delay deck fails, as it does for a
        # sizing that does not convert at the nominal VDDL.
        for corner, (sweeps, timing) in jobs.items():
            for job in (sweeps, timing):
                try:
                    figures = job.result()
                except Failed as error:
                    print(f"{corner}.error = {error}")
                    failed = True
                    continue
                for name, value in figures.items():
                    if value is None:
                        print(f"{corner}.{name} = none")
                    elif isinstance(value, float):
                        print(f"{corner}.{name} = {value:.4g}")
                    else:
                        print(f"{corner}.{name} = {value}")
                if job is sweeps and (figures["vddl_min"] is None or not figures["converts_at_nominal"]):
                    failed = True
        return 1 if failed else 0
