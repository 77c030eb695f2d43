# Planted faults

Each patch here is a deliberate bug in the library's sources. signoff's faults check applies it with `patch -p1` to a copy of the project, runs the entry's build command there, and requires that a check which passes on the clean project now fails. A crash is no catch, so a patch has to leave the flow able to run. The first lines of every patch say that it is a deliberate test bug.

A patch comes together with its [[fault]] entry in signoff/daxlate.toml and with the part that it tests.

| fault | patch touches | build in the copy | must fail | status |
|---|---|---|---|---|
| drop_spacing: NW.b1 left out of the engine's gap between the VDDL island and the VDD PMOS | engine source | `make gds`, and at the seeds 2, 7, 42 and 1234 `make gds SEED=N` with that layout copied into build/gds | drc | in place |
| merge_vddl_nwell: the VDDL NWell merged into the VDD well | the frame drawing in klayout/ | `make gds` | lvs | in place |
| mirror_gate: the engine draws no contact on the gate of XMP4, the mirror that feeds XMP2 in daxlate_lsh_1 | engine source (the drawing of gate contacts) | `make gds` | lvs, and the sweep shows no conversion | lvs in place; the sweep half is an own run, below |
| swap_d_reset: D and RESET_B swapped in the subcircuit line of daxlate_lsdfrbp_1 | its schematic | | a signoff check, found by running it | waits for daxlate_lsdfrbp_1 |

The build command rebuilds from source, so the engine is compiled again in the copy for drop_spacing. The gap it shortens sets the width of every central cell, so the faulted engine proves a narrower cell, and every layout of that width puts VDD PMOS devices in the edge of the VDD NWell, whatever the seed. Its five entries show this at each fixed seed. The mirror-gate fault leaves a layout that fails LVS, which the spec check cannot simulate and `signoff extract` refuses. `tests/faults/mirror_gate_run.sh` builds the faulted layout in a copy of the project, extracts it with Magic (tests/faults/extract.tcl) and runs the sizing runner of daxlate_lsh_1 on that netlist. On that netlist the floating gate breaks conversion at the slow corner. At ss it fails at 1.32 V, so the sweep has no working range, and with A high Q2 sits 13% of VDD below its rail at DC, past the specification's 10%. At tt the cell still converts from 1.20 V down to 0.30 V, 20 mV above the 0.28 V of the fault-free extraction, and Q2 sits 5.2% below its rail. The gate's level in these runs is whatever ngspice gives a node with only capacitance on it, so the figures show that the fault is seen, not how silicon with that fault would behave. The sweep half stays on signoff/pending until the sweep bench sweep_lsh_1 judges it.
