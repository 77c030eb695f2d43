#!/usr/bin/env python3
"""Floorplans of daxlate_lsh_1 drawn at random, each solved by the engine at one width.

It prints how many floorplans were sat, unsat or unknown at that width, how many
need a wider cell for their band columns alone, and the least such lower bound.
--device solves a copy of the schematic with a device resized, as the sizing
runner's option of that name does.

This is the routing probe of the daxlate_lsh_1 sizing note and the proof study. Each
floorplan keeps the input PMOS on the VDDL island and the two devices of each mirror
and generator stack in one band, and puts every other device in either band of its
kind. The draws come from a fixed seed, and the probe gates nothing.
"""

import argparse
import collections
import concurrent.futures
import os
import pathlib
import random
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELL = "daxlate_lsh_1"
sys.path.insert(0, str(ROOT / "cells" / "shifter_sizing"))
from shifter_sizing import Runner, device_size  # noqa: E402
STACKS = [("XMN3", "XMN5"), ("XMN4", "XMN6"), ("XMP1", "XMP3"), ("XMP2", "XMP4"), ("XMNK1", "XMNK2")]
ALONE = ["XMNI", "XMN1", "XMN2", "XMNO", "XMP5", "XMP6", "XMPO", "XMNL1", "XMNL2"]


def draw(generator, names):
    """Bands of the devices in names. A stack or device that the schematic lacks is
    left out, so that one list serves the cell before and after its keeper and leakers."""
    bands = {"XMPI": "vddl"}
    for stack in STACKS:
        if not set(stack) <= names:
            continue
        row = generator.randint(0, 1)
        for device in stack:
            bands[device] = f"{device[2].lower()}{row}"
    for device in ALONE:
        if device in names:
            bands[device] = f"{device[2].lower()}{generator.randint(0, 1)}"
    return bands


def solve(folder, schematic, footprints, number, bands, sites, rlimit):
    floor = folder / f"floor_{number}.floor"
    floor.write_text("".join(f"device {name} {band}\n" for name, band in bands.items()) + "pin A left\npin X right\n")
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    report = folder / f"floor_{number}.report"
    subprocess.run([str(ROOT / "build" / "engine" / "daxlate-place"),
                    "--spice", str(schematic), "--floor", str(floor),
                    "--rules", str(kit / "sg13g2_tech_default.json"),
                    "--footprints", str(footprints),
                    "--frame", str(ROOT / "klayout" / "frame.json"), "--seed", "1", "--rlimit", str(rlimit),
                    "--sites", str(sites), "--out", str(folder / f"floor_{number}.json"), "--report", str(report)],
                   capture_output=True, text=True)

    # The engine exits non-zero on unsat and unknown, so its report decides. A
    # floorplan whose bands need more columns than the width has is not solved.
    text = report.read_text() if report.exists() else ""
    bound = re.search(r"^lower_bound_sites (\d+)$", text, re.M)
    if not bound:
        raise RuntimeError(f"floorplan {number}: no lower bound in {report}")
    if re.search(rf"^error --sites {sites} is below the lower bound$", text, re.M):
        return "wider", int(bound[1])
    found = re.search(rf"^sites {sites} .* result (\w+) rlimit_used (\d+)", text, re.M)
    if not found:
        raise RuntimeError(f"floorplan {number}: no result line in {report}")
    return found[1], int(bound[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--floors", type=int, default=128)
    parser.add_argument("--sites", type=int, default=30)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--rlimit", type=int, default=20000000)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--device", action="append", type=device_size, default=[], metavar="NAME=FINGERSxWIDTH[xLENGTH]")
    parser.add_argument("--schematic", type=pathlib.Path, help="solve this schematic of the cell in place of the committed one")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "study" / "lsh_1_floors")
    options = parser.parse_args()
    if options.schematic and options.device:
        parser.error("--schematic and --device exclude each other")

    # schematic and its measured footprints
    folder = options.folder
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{CELL}.spice"
    schematic.write_text(options.schematic.read_text() if options.schematic else Runner(CELL, {}).resized(dict(options.device)))
    names = set(re.findall(r"^(X\w+) ", schematic.read_text(), re.M))

    generator = random.Random(options.seed)
    plans = [draw(generator, names) for _ in range(options.floors)]
    footprints = folder / "footprints.json"
    subprocess.run([str(ROOT / "klayout" / "klayout.sh"), "-rd", f"spice={schematic}", "-rd", f"out={footprints}",
                    "-r", str(ROOT / "klayout" / "footprints.py")], check=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        results = list(pool.map(lambda item: solve(folder, schematic, footprints, *item, options.sites, options.rlimit),
                                enumerate(plans)))

    counts = collections.Counter(result for result, _ in results)
    for result in ("sat", "unsat", "unknown", "wider"):
        print(f"{result} {counts[result]}")
    print(f"least lower bound {min(bound for _, bound in results)} sites")
    for number, (result, _) in enumerate(results):
        if result == "sat":
            print(f"sat floor {number}: " + " ".join(f"{name}={band}" for name, band in plans[number].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
