# daxlate

daxlate is a small library of level-converting cells for IHP SG13G2. Its cells carry signals from a near- or sub-threshold VDDL island into the 1.2 V core, so a design can run part of its logic from a low supply and still use the kit's standard cells everywhere else. Every cell is double height and drops into the kit's 3.78 um rows beside sg13g2_stdcell cells, with the kit's pin names, so a netlist can swap a kit buffer or flip-flop for a daxlate cell without renaming. The cells built so far are daxlate_lshc_1, the conventional cross-coupled shifter that serves as the reference, and daxlate_lsh_1, the contention-free shifter that the library exists for. The other shifters and the level-shifting flip-flops follow, and the cells still to come stand on signoff/pending.

No layout is drawn by hand. Each cell is a hand-written SPICE schematic and a floorplan that puts each device in a band. A C++17 engine places and routes the transistors of the cell as one z3 problem, searching the width upward from a lower bound, and proves that one site less cannot be done, on a relaxation of the cell where that is enough and on the whole problem otherwise. A KLayout script then builds the GDS from the kit's SG13_dev PCells, and a second one writes the LEF. The LEF files are committed, and sign-off holds them equal to the rebuilt ones.

## Building and testing

| command | what it does |
|---|---|
| `make` | runs setup.sh once, then builds the engine and the whole library from source, with GDS in build/gds/ and LEF in build/lef/ |
| `make test` | runs the engine's unit tests, the project's own tests and `signoff run signoff/daxlate.toml` |
| `make seeds` | solves each central cell again at the seeds 2, 7, 42 and 1234, at the width that seed 1 proved, into build/seed/N/gds |

CI also runs `signoff run signoff/daxlate.toml --only drc -D gds=build/seed/N/gds` on the layouts of each extra seed, so that no layout is clean only by the luck of seed 1.

The studies in engine/study/ run by hand and gate nothing. `engine/study/kit_layout.sh NAME` lays out a kit cell's transistor list as study_NAME, and `signoff run signoff/study_kit.toml --only drc,lvs` checks those layouts. They are no library cells, and CI runs neither (*Proof study on a flip-flop's transistor list*).

`signoff` is a tool that the project needs. It is installed on the machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on signoff/pending, each with its reason. `make update-lef` copies rebuilt LEF over the committed files after a layout change.

Nothing needs to run before `make` on a fresh clone. Its first step is setup.sh, which installs the Debian packages that the flow uses (cmake, g++, make, patch, ccache and libboost-graph-dev, with apt-get when run as root), checks for the tools that come with the machine (ngspice, KLayout, Magic, Netgen, Yosys, OpenSTA and signoff) and for the IHP SG13G2 kit in `$PDK_ROOT`, and makes the virtual environment .venv with the pinned wheels of requirements.txt. The engine takes the z3 C++ API from the z3-solver wheel, pinned at 5.5.0.0. A missing tool or kit stops setup.sh with a message that says what to install. An empty or unwritable HOME is replaced by build/home, since ngspice, KLayout and pip look there. On a fresh clone of commit 5fb9479 with an empty HOME and no .venv, `make` and then `make test` ran through, and signoff ended SIGNOFF OPEN with the open items of signoff/pending, as in CI. Every package that the specification names is served, so none was replaced.

The engine compiles through ccache. Its cache is .ccache in the work tree, outside build/, and signoff's copies of the project for the planted faults share it, so a copy compiles only the files that its patch changed. `bash .ci/run` runs setup.sh through `make setup`, then `make` and `make test`, and prints the time and CPU time of each stage.

## The frame

All cells share one frame, matched to the kit's LEF and GDS. The page *Layout model* in doc/ gives the full geometry, and klayout/frame.json holds the library's own values.

| item | value | matched to |
|---|---|---|
| site and height | CoreSite, 0.48 x 3.78 um, two rows, 7.56 um high, widths in whole sites | kit LEF |
| rails | Metal1, 0.44 um wide across the full width, centred on y = 0 (VSS), 3.78 (VDD) and 7.56 (VSS) | kit LEF, RECT 0 -0.22 to 0.22 |
| ties | P+ Activ under both VSS rails and N+ Activ under the VDD rail (none over the VDDL column), contacts at x = 0.24 + 0.48 k um | kit GDS |
| VDD NWell | y = 1.74 to 5.82 um, 0.24 um past the left and right edges | kit GDS (sg13g2_dfrbp_1) |
| pSD edges | y = 1.76 to 3.60 and 3.96 to 5.80 um over the PMOS bands, -0.18 to 0.18 and 7.38 to 7.74 um over the substrate ties, 0.07 um past the left and right edges | kit GDS |
| device bands | PMOS gates end at y = 3.30 and 4.26 um and NMOS gates at 0.48 and 7.08 um, 0.30 um from the pSD edges, as the kit's extremes do | kit GDS, rules pSD.i and pSD.j |
| signal pin tracks | Metal1, three channel tracks per row at a 0.39 um pitch (y = 1.395, 1.785, 2.175 and 5.385, 5.775, 6.165 um), each pin covering two Via1 landing spots on the Metal2 grid at x = 0.48 k um | this library |
| VDDL pin | Metal2, 0.30 um wide, centred at x = 2.88 um, y = 0.30 to 7.26 um, USE POWER | this library |
| LEF symmetry | none, so a cell is only placed R0 on a row pair whose lower row is not flipped | this library |
| tap policy | tapless, as the kit's cells are | kit |

Each cell ties its own wells. The substrate is tied under both VSS rails, the VDD NWell under the VDD rail and the VDDL island to VDDL, so a row needs no tap cell and the sign-off configuration names none. daxlate_tapvddl_1 adds a VDDL well tie and decoupling for rows of wide crossings, and does not stand in for the ties inside each cell.

The VDDL pin stops 0.30 um short of the top and bottom edges. Full-height pins of two cells in neighbouring row pairs one site apart would otherwise meet 0.18 um apart, under the 0.21 um Metal2 spacing.

The channels leave NMOS fingers up to 0.63 um and PMOS fingers up to 0.84 um. Wider devices use more fingers.

## Cells

| cell | function | width | notes |
|---|---|---|---|
| daxlate_lshc_1 | X = A | 20 sites, 9.60 um, 72.6 um2 | conventional shifter, specified at a nominal VDDL of 0.60 V, with 0.30/1.66 um pull-ups against five-finger pull-downs, and an NMOS gated by Q2 that holds Q1 at AN once the VDDL island is off (sizing in cells/daxlate_lshc_1/sizing.md) |
| daxlate_lsh_1 | X = A | 28 sites, 13.44 um, 101.6 um2 | contention-free shifter, A driven by a CMOS gate on VDDL, with the Q1 generator reordered and gated by X, idle leakers on both mirror gates and a keeper that holds Q1 at AN once the VDDL island is off at tt (at ss X falls to VSS with A following VDDL down), converting down to 0.240 V at tt and 0.384 V at ss on its seed-1 extraction (spec run of CI at commit ff43ebc), and 0.384 to 0.386 V at ss on the layouts of all five fixed seeds of commit 05311fd (sizing in cells/daxlate_lsh_1/sizing.md) |

Each width is the engine's, with one site less proven infeasible, from `make` (build/place/CELL.report). For comparison the kit's sg13g2_dfrbp_1 takes 52.6 um2. The VDDL figures are from the sweep benches on the extracted netlists of the seed-1 layouts (*Shifter benches*). The sweep judges each step from both DC points of the input and in the settled periodic state.

## Benches

signoff runs the benches of benches/ at both corners on the netlists that it extracts. `benches/shifter_bench.py` holds the sweep, static and island_off benches of both shifters. The static bench reaches each input state by a transient and judges it once settled, and the island_off bench ramps VDDL to 0 V with A held low and with A following it down, and judges X and the current from VDD. `python3 benches/gm_vt.py` is the Gm and Vt study, which gates nothing.

## Documents

| page | content |
|---|---|
| doc/layout_model.md | the geometry that the engine places and routes |
| doc/design_review.rst | the findings of the design review and what covers each |
| doc/proof_study.md | the engine's routing and minimality proof on chains of inverters and on the kit's flip-flop and latch transistor lists |
| doc/shifter_benches.md | the sweep, static and island_off benches of the shifters and their figures |
| doc/condition_study.md | the reference's conversion condition against the simulated failure point of daxlate_lshc_1 |

## CI stage times

We measured `bash .ci/run` on clean clones of commit 7d8eb43 ('Makefile: daxlate_lsh_1 checks get 1,000 million rlimit ...') with an empty HOME, on the 8-core machine of 20 December 2026. One clone ran under `taskset -c 0,1` and a second beside it under `taskset -c 2-7`. .ci/run prints each stage's wall time and its CPU time, the user and system time of all that the stage started, in core-minutes. Two cores give 120 core-minutes an hour. The budget is the plan's (*daxlate architecture*, CI), and the stages not built yet stand at their budget.

| stage | budget on 2 cores, min | 2 cores, min | 2 cores, core-min | 6 cores, min | 6 cores, core-min |
|---|---|---|---|---|---|
| set-up (`make setup`) | 2, with the engine build | 0.2 | 0.2 | 0.2 | 0.2 |
| engine build | | 1.0 | 1.4 | 0.8 | 1.4 |
| solve and draw cells | 4 | 0.4 | 0.4 | 0.4 | 0.4 |
| extract and characterise | 8 | not built | | | |
| Qcrit reference | 2 | not built | | | |
| block | 6 | not built | | | |
| own tests, ctest | 3, with pytest | 0.3 | 0.6 | 0.2 | 0.6 |
| own tests, pytest | | 2.0 | 2.3 | 1.9 | 2.4 |
| `signoff run` with its planted faults | 32 | 13.4 | 24.3 | 9.0 | 27.3 |
| seed layouts and their drc | 3 | 1.2 | 1.5 | 1.1 | 1.7 |
| total | 60 | 18.5 | 30.7 | 13.6 | 34.0 |

signoff runs its checks side by side, so its own wall times overlap. On 2 cores it gave 5.7 minutes for the spec benches, 7.7 for the 14 planted faults and 4.4 for logic, and on 6 cores 4.1, 4.9 and 0.3. The faults now cost the most. Under the spacing fault daxlate_lsh_1 narrows to 22 sites and needs Metal2 stubs, so each of its fault copies solves for up to a minute of one core. A fault copy compiles only the engine file that its patch changed (ccache hits of 8 or 9 of 9 compiles in every engine copy of the two-core run), and remakes one cell.

The re-sized daxlate_lsh_1 of 28 sites costs far more. A clean clone of commit ff43ebc under `taskset -c 2-7`, beside a second one under `taskset -c 0,1` and other work on the machine, took 1.2 minutes for the engine build, 4.2 for solving and drawing the cells and 39.5 minutes and 117 core-minutes up to the end of `signoff run`, with 20.7 minutes of signoff's wall time in the planted faults and 8.8 in the spec benches. Each fault copy that touches daxlate_lsh_1 solves it again at 1,000 million rlimit, and the spacing fault's entries at seeds 7, 42 and 1234 end in z3's unknown at 26 sites after the full limit. That run stopped at signoff with those three entries, which now stand on signoff/pending, and its seed stage did not run. The two-core clone had not finished when this was written, so the 2-core time of this commit is not measured, and at 117 core-minutes before the seed stage it cannot meet 60 minutes on 2 cores (plan:ci:two_core_times).

The clean clones of commit 5fb9479, before the flip-flop engine, took 16.5 minutes and 25.7 core-minutes on 2 cores and 11.6 minutes on 8.

Earlier, clean clones of commit 2c76a33 took 19.6 minutes on 2 cores and 14.4 on 6, with 8 faults that each compiled the whole engine and re-solved both cells.
