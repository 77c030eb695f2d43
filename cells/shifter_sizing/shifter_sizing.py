"""Schematic-level sizing runs of a level shifter at the tt and ss corners.

Each shifter's sizing/run.py makes a Runner with its name and nominal VDDL. The
runner sweeps VDDL down from VDD, judging the first edges from both DC points at
every step and the settled steady state near the bottom, drives the cell into both
input states and lets it settle, and prints the figures of the sizing note as
"name = value" lines. It exits non-zero when a deck errors, a line is missing or the
cell does not convert at its nominal VDDL. --island-off runs the island_off bench
alone. --device runs a copy of the schematic with other sizes, and --netlist runs
another netlist of the cell, such as the one that signoff extract writes. The
shifters' sweep, static and island_off benches in benches/ run the same decks and
decisions with signoff's corner and netlist.
"""

import argparse
import concurrent.futures
import hashlib
import os
import pathlib
import re
import shutil
import subprocess

import edges
import settling

DECKS = pathlib.Path(__file__).resolve().parent
ROOT = DECKS.parents[1]

# Operating conditions of the architecture
CORNERS = {
    "tt": {"lib": "mos_tt", "vdd": 1.20, "temp": 25, "vddl_scale": 1.0},
    "ss": {"lib": "mos_ss", "vdd": 1.32, "temp": 0, "vddl_scale": 0.9},
}
VDDL_FLOOR = 0.10
LOW, HIGH = edges.LOW, edges.HIGH
PORTS = ["A", "X", "VDD", "VDDL", "VSS"]

# Sweep steps of nominal VDDL, in V
COARSE, FINE, FINE_STEPS = 0.02, 0.002, 9

# Each step runs two edges from each DC point with a 0.5 ns time step. Where the
# steady state is judged, a run of 14 periods from the DC point with A low follows,
# with a 2 ns step, which moved the settled delay of daxlate_lsh_1 at ss by 0.5 ns
# in 473 ns against a 0.5 ns step and took 6 s in place of 15 s. The delays at the
# nominal VDDL come from runs with tighter tolerances, because ngspice's defaults
# left the 6.4 ns rising delay of daxlate_lshc_1 at ss 11% short with a 2 ns step.
FIRST_EDGES, FIRST_STEP = 2, 0.5e-9
STEADY_EDGES, STEADY_STEP = 28, 2e-9

# Static and island_off runs start from the DC point with A low. A rises at 1 us and,
# where A ends low, falls at 3 us. The island's VDDL ramps to 0 V over 10 us from
# 1 ms. The largest time step is 1 ms, and the clock source's corners hold it to
# about an eighth of the time since the origin.
RISE, FALL, EDGE = 1e-6, 3e-6, 100e-12
RAMP_START, RAMP = 1e-3, 10e-6
SETTLING_STEP = 1e-3
ISLAND_CASES = {"0": "held_low", "1": "following"}

# The layout engine draws only gate lengths whose contacts land on its diffusion columns.
LENGTH_FIRST, LENGTH_PITCH, LENGTH_STEPS = 0.13, 0.51, 8

# Each ngspice run has one thread, and other work shares the cores.
PROCESSES = 4
NUMBER = edges.NUMBER


Failed = edges.Failed


def last_working(works, above=None):
    """The lowest step before the first failure, of {nominal: converts} from the highest down."""
    lowest = above
    for nominal, good in works.items():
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


def figure_lines(figures):
    """[(name, printed value)] of a corner's figures. Each step whose steady state was
    judged gets numbered lines with its nominal VDDL, its verdict and the growth of
    each sense's delay over the last two periods."""
    lines = []
    for name, value in figures.items():
        if name == "steady":
            for index, (step, (good, run)) in enumerate(value.items(), 1):
                lines += [(f"steady_{index}_vddl", f"{step:.3f}"), (f"steady_{index}_converts", str(int(good)))]
                for sense, rising in (("rise", True), ("fall", False)):
                    growth = run.growth_ns(rising)
                    if growth is not None:
                        lines.append((f"steady_{index}_{sense}_growth_ns", f"{growth + 0.0:.3f}".replace("-0.000", "0.000")))
        elif value is None:
            lines.append((name, "none"))
        elif isinstance(value, float):
            lines.append((name, f"{value:.4g}"))
        else:
            lines.append((name, str(value)))
    return lines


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

    def simulate(self, corner, deck, folder_name, schematic, variant, steps=None, files=None):
        """Runs a deck in a folder of its own. steps maps the sweep deck's control
        parameters (first, step_size, steps, edges, starts, largest, precise) to their
        values, and files maps the name of any other file that the deck includes to its text."""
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
            (folder / "steps.inc").write_text("".join(f".csparam {name} = {value:.6g}\n" for name, value in steps.items()))
        for name, text in (files or {}).items():
            (folder / name).write_text(text)
        return ngspice(folder, f"{deck}.cir", f"{corner} {folder_name}"), folder

    def runs(self, corner, folder_name, schematic, variant, first, size, count, edge_count, starts, largest, precise=False):
        """{nominal VDDL: [Run from A low, Run from A high]} of the sweep deck, highest first.
        With starts = 1 only the run from A low is made, and precise tightens ngspice's
        tolerances for delays."""
        steps = {"first": first, "step_size": size, "steps": count, "edges": edge_count, "starts": starts,
                 "largest": largest, "precise": int(precise)}
        log, folder = self.simulate(corner, "sweep", folder_name, schematic, variant, steps)
        vdd = self.conditions[corner]["vdd"]
        rows = re.findall(rf"^run (\d+) ({NUMBER}) ([01])\s*$", log, re.M)
        expected = [(str(step), str(start)) for step in range(count) for start in range(starts)]
        if [(row[0], row[2]) for row in rows] != expected:
            raise Failed(f"{corner} {folder_name}: {len(rows)} of {len(expected)} runs printed in order, see {folder / 'ngspice.log'}")

        found = {}
        for step, nominal, start in rows:
            nominal = round(float(nominal), 3)
            if abs(nominal - round(first - size * int(step), 3)) > 1e-6:
                raise Failed(f"{corner} {folder_name}: step {step} ran at {nominal} V, see {folder / 'ngspice.log'}")
            times, values = edges.read_waves(folder / f"step_{step}_{start}.txt", 3 if self.inner else 1)
            run = edges.judge(times, values[0], vdd, start == "1", edge_count)
            if self.inner:
                run.least_inner = min(min(values[1]), min(values[2]))
            found.setdefault(nominal, []).append(run)

        # The verdict of each run, for reading beside the waveforms
        (folder / "judged.txt").write_text("".join(
            f"{nominal:.3f} from A {'high' if run.start_high else 'low'}: "
            f"{run.first_failure() or 'converts'}, delays {' '.join('none' if edge.delay_ns is None else f'{edge.delay_ns:.2f}' for edge in run.edges)} ns\n"
            for nominal, pair in found.items() for run in pair))
        return found

    def first_edges(self, corner, folder_name, schematic, variant, first, size, count):
        """{nominal VDDL: [Run from A low, Run from A high]}, two edges from each DC point."""
        return self.runs(corner, folder_name, schematic, variant, first, size, count, FIRST_EDGES, 2, FIRST_STEP)

    def delay_runs(self, corner, schematic, variant, nominal):
        """[Run from A low, Run from A high] of 14 periods each, with tighter tolerances."""
        return self.runs(corner, "delays", schematic, variant, nominal, FINE, 1, STEADY_EDGES, 2, STEADY_STEP, precise=True)[round(nominal, 3)]

    def steady(self, corner, schematic, variant, nominal):
        """The Run of 14 periods from the DC point with A low at one nominal VDDL."""
        name = f"steady_{nominal:.3f}"
        return self.runs(corner, name, schematic, variant, nominal, FINE, 1, STEADY_EDGES, 1, STEADY_STEP)[round(nominal, 3)][0]

    def settled_runs(self, corner, deck, schematic, variant, origin, cases, columns, before=None):
        """{case: settling.Settled} of a deck that runs each case to 1.024 s after the
        origin, writes the columns to DECK_CASE.txt and echoes "WORD CASE" lines in
        order. X, Q1 and Q2 must settle. The columns are also read at the time before."""
        timing = "".join(f".param {name} = {value:.9g}\n" for name, value in (
            ("rise", RISE), ("fall", FALL), ("edge", EDGE), ("ramp_start", RAMP_START), ("ramp_end", RAMP_START + RAMP)))
        timing += f".csparam largest = {SETTLING_STEP:.9g}\n.csparam stop = {origin + settling.SAMPLES[-1] + SETTLING_STEP:.9g}\n"
        timing += settling.clock_source(origin)
        log, folder = self.simulate(corner, deck, deck, schematic, variant, files={"timing.inc": timing})

        word = {"static": "state", "island_off": "case"}[deck]
        printed = re.findall(rf"^{word} (\S+)\s*$", log, re.M)
        if printed != list(cases):
            raise Failed(f"{corner} {deck}: the cases {' '.join(cases)} were not printed in order, see {folder / 'ngspice.log'}")

        vdd = self.conditions[corner]["vdd"]
        found = {}
        for case in cases:
            times, values = edges.read_waves(folder / f"{deck}_{case}.txt", len(columns))
            try:
                found[case] = settling.judge(times, dict(zip(columns, values)), vdd, origin, ("x", "q1", "q2"), before)
            except Failed as error:
                raise Failed(f"{corner} {deck} {word} {case}: {error}, see {folder}")

        # The settling of each case, for reading beside the waveforms
        (folder / "judged.txt").write_text("".join(
            f"{word} {case}: settled at {run.settled_s * 1e3:.0f} ms; largest move over each doubling "
            + ", ".join(f"{name} {moved * 1e3:.3g} mV to {now * 1e3:.0f} ms" for now, moved, name in run.moves) + "\n"
            for case, run in found.items()))
        return found

    def static(self, corner, schematic, variant):
        """Each input state's current from VDD and VDDL, and the distance of Q1 and Q2
        from their rails as a fraction of VDD, once settled after the edge that set it."""
        runs = self.settled_runs(corner, "static", schematic, variant, FALL + EDGE, ["0", "1"],
                                 ["x", "q1", "q2", "from_vdd", "from_vddl"])
        vdd = self.conditions[corner]["vdd"]
        figures = {}
        for state, run in runs.items():
            values = run.settled
            out = values["x"] / vdd
            if not (out >= HIGH if state == "1" else out <= LOW):
                raise Failed(f"{corner} static: X is at {out:.3f} of VDD with A = {state} once settled")

            # Q1 is high while A is low, and Q2 the other way round.
            q1, q2 = (vdd - values["q1"], values["q2"]) if state == "0" else (values["q1"], vdd - values["q2"])
            figures[f"a{state}_supply_na"] = (values["from_vdd"] + values["from_vddl"]) * 1e9
            figures[f"a{state}_q1_held"] = abs(q1) / vdd
            figures[f"a{state}_q2_held"] = abs(q2) / vdd
            figures[f"a{state}_settled_ms"] = run.settled_s * 1e3
        return figures

    def static_figures(self, corner, schematic, variant):
        """Both states' figures, the worse state's current and the worst held node."""
        figures = self.static(corner, schematic, variant)
        figures["supply_na"] = max(figures["a0_supply_na"], figures["a1_supply_na"])
        figures["held_worst"] = max(value for name, value in figures.items() if name.endswith("_held"))
        return figures

    def island_off(self, corner, schematic, variant):
        """X's distance from the nearer rail as a fraction of VDD and the current from VDD,
        1 ms after VDDL has ramped off and once settled, with A held low and with A
        following VDDL down from high."""
        runs = self.settled_runs(corner, "island_off", schematic, variant, RAMP_START + RAMP, list(ISLAND_CASES),
                                 ["x", "q1", "q2", "from_vdd"], before=RAMP_START)
        vdd = self.conditions[corner]["vdd"]
        figures = {}
        for case, run in runs.items():
            name = ISLAND_CASES[case]

            # The island must go off from the state that A set.
            out = run.before["x"] / vdd
            if not (out >= HIGH if case == "1" else out <= LOW):
                raise Failed(f"{corner} island_off: X is at {out:.3f} of VDD with A {'high' if case == '1' else 'low'} "
                             f"as VDDL begins to ramp")
            for when, values in (("1ms", run.first), ("settled", run.settled)):
                # The specification measures X from the nearer rail, which a latch that
                # flips to the other rail would pass. A held low is a defined 0, so X
                # past VDD/2 there fails the run.
                if case == "0" and values["x"] > vdd / 2:
                    raise Failed(f"{corner} island_off: X has flipped to {values['x'] / vdd:.3f} of VDD "
                                 f"with A held low, {'1 ms after the ramp' if when == '1ms' else 'once settled'}")
                figures[f"{name}_{when}_out_level"] = min(abs(values["x"]), abs(vdd - values["x"])) / vdd
                figures[f"{name}_{when}_supply_na"] = values["from_vdd"] * 1e9
            figures[f"{name}_settled_ms"] = run.settled_s * 1e3
        return figures

    def island_off_figures(self, corner, schematic, variant):
        """Both cases' figures, and the worse of the cases and times for each figure."""
        figures = self.island_off(corner, schematic, variant)
        figures["out_level"] = max(value for name, value in figures.items() if name.endswith("_out_level"))
        figures["supply_na"] = max(value for name, value in figures.items() if name.endswith("_supply_na"))
        return figures

    def corner_figures(self, corner, schematic, variant):
        return self.sweep_figures(corner, schematic, variant) | self.static_figures(corner, schematic, variant)

    def sweep_figures(self, corner, schematic, variant):
        """The lowest working VDDL and the delays at the nominal VDDL.

        A step converts when every edge from both DC points converts and, where it is
        judged, every edge of the steady-state run converts and its delay has settled.
        Short runs judge every 20 mV step from VDD down. The steady state is judged from
        the bottom of that range upward until a step converts in it, and at each 2 mV
        step below, until the first step that fails."""
        vdd = self.conditions[corner]["vdd"]
        nominal = self.nominal[corner]

        # Some sizings fail at a higher VDDL and work again lower down, so the sweep starts at VDD.
        coarse = self.first_edges(corner, "sweep", schematic, variant, vdd, COARSE, round((vdd - VDDL_FLOOR) / COARSE) + 1)
        if nominal not in coarse:
            raise Failed(f"{corner}: the sweep has no step at the nominal {nominal} V")
        works = {step: all(run.converts for run in runs) for step, runs in coarse.items()}
        bottom = last_working(works)
        failing = [step for step, good in works.items() if not good]
        figures = {"vddl_min_first_edges": bottom, "vddl_first_failure": failing[0] if failing else None,
                   "steps_working_below_failure": sum(1 for step, good in works.items() if good and failing and step < failing[0])}

        # Steady state from the bottom upward
        steady = {}
        lowest = None
        for step in [step for step in works if bottom is not None and step >= bottom - 1e-9][::-1]:
            steady[step] = self.steady(corner, schematic, variant, step)
            if steady[step].steady:
                lowest = step
                break
        figures["vddl_min_coarse"] = lowest
        figures["vddl_min"] = lowest if lowest is None else self.refine(corner, schematic, variant, lowest, steady)

        # Delays at the nominal VDDL, from both DC points
        low, high = self.delay_runs(corner, schematic, variant, nominal)
        converts = works[nominal] and low.steady and high.steady
        least = [run.least_inner for run in (low, high) if run.least_inner is not None]
        figures |= {"converts_at_nominal": int(converts), "q_least_at_nominal_v": min(least) if least else None}
        if converts:
            figures |= {"rise_delay_ns": low.delays(True)[-1], "fall_delay_ns": low.delays(False)[-1],
                        "first_rise_delay_ns": low.edges[0].delay_ns, "first_fall_delay_ns": high.edges[0].delay_ns}
        figures["steady"] = {step: (run.steady, run) for step, run in sorted(steady.items(), reverse=True)}
        return figures

    def refine(self, corner, schematic, variant, working, steady):
        """The lowest 2 mV step below a working step, stepping down in both regimes until
        the first step that fails. Each steady-state run goes into steady."""
        lowest = working
        for index in range(1, FINE_STEPS + 1):
            step = round(working - FINE * index, 3)
            runs = self.first_edges(corner, f"fine_{step:.3f}", schematic, variant, step, FINE, 1)[step]
            if not all(run.converts for run in runs):
                break
            steady[step] = self.steady(corner, schematic, variant, step)
            if not steady[step].steady:
                break
            lowest = step
        return lowest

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
        parser.add_argument("--island-off", action="store_true",
                            help="run the island_off bench alone, which gates nothing here")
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
        figures_of = self.island_off_figures if options.island_off else self.corner_figures
        with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            jobs = {corner: pool.submit(figures_of, corner, schematic, variant) for corner in corners}

        for corner, job in jobs.items():
            try:
                figures = job.result()
            except Failed as error:
                print(f"{corner}.error = {error}")
                failed = True
                continue
            for name, value in figure_lines(figures):
                print(f"{corner}.{name} = {value}")
            if not options.island_off and (figures["vddl_min"] is None or not figures["converts_at_nominal"]):
                failed = True
        return 1 if failed else 0
