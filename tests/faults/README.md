# Planted faults

Each patch here is a deliberate bug in the library's sources. signoff's faults check applies it with `patch -p1` to a copy of the project, runs the entry's build command there, and requires that a check which passes on the clean project now fails. A crash is no catch, so a patch has to leave the flow able to run. The first lines of every patch say that it is a deliberate test bug.

A patch comes together with its [[fault]] entry in signoff/daxlate.toml and with the part that it tests.

Each entry remakes and checks only the cell that it tests. Its build command makes that cell's GDS alone, and its `fails` names the check and the cell, so an engine fault re-solves one cell with its proof and signoff judges that cell only.

| fault | patch touches | entries, each for one cell | must fail | status |
|---|---|---|---|---|
| drop_spacing: NW.b1 left out of the engine's gap between the VDDL island and the VDD PMOS | engine source | drop_spacing_lshc_1 and drop_spacing_lsh_1 at seed 1, and drop_spacing_CELL_seed_N at the seeds 2, 7, 42 and 1234, each with that seed's layout copied into build/gds | drc of the cell | in place, but the entries of daxlate_lsh_1 at seeds 7, 42 and 1234 stand on signoff/pending, since z3 gives unknown at the faulted width within the rlimit and the build stops |
| merge_vddl_nwell: the VDDL NWell merged into the VDD well | the frame drawing in klayout/ | merge_vddl_nwell_lshc_1 and merge_vddl_nwell_lsh_1 | lvs of the cell | in place |
| mirror_gate: the engine draws no contact on the gate of XMP4, the mirror that feeds XMP2 in daxlate_lsh_1 | engine source (the drawing of gate contacts) | mirror_gate and mirror_gate_sweep, daxlate_lsh_1 | lvs of daxlate_lsh_1, and the row lsh_1_vddl_min_ss | in place |
| swap_d_reset: D and RESET_B swapped in the subcircuit line of daxlate_lsdfrbp_1 | its schematic | | a signoff check, found by running it | waits for daxlate_lsdfrbp_1 |

An engine fault compiles the engine again in the copy. The compile goes through the work tree's ccache, which the Makefile names by an absolute path outside build/, so a copy compiles only the file that its patch changed. The build log of each fault in build/signoff/daxlate/faults/ ends its compile with ccache's hits and misses for that build. The gap that drop_spacing shortens sets the width of every central cell, so the faulted engine proves a narrower cell, and every layout of that width puts VDD PMOS devices in the edge of the VDD NWell, whatever the seed. Its entries show this for each cell at each fixed seed. The mirror-gate fault has two entries. mirror_gate must fail lvs. mirror_gate_sweep must fail the row lsh_1_vddl_min_ss, which signoff runs on its own extraction of the faulted layout. Since the re-sizing for that row the clean cell meets it, at 0.384 V on the seed-1 layout, and in the faults run of CI at commit ff43ebc the faulted extraction converted at ss only down to 0.420 V, so the entry is judged again and catches the fault. On the layout of the commit before the keeper's last change (c4ac615) the faulted extraction still converted down to 0.386 V, so this catch depends on the circuit. The sweep bench reads only X, since the faulted extraction names the inner nets otherwise. The gate's level in such a run is whatever ngspice gives a node with only capacitance on it, so the figure shows that the fault is seen, not how silicon with that fault would behave.
