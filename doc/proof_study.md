# Proof study on a flip-flop's transistor list

Five of the library's eight cells are flip-flops, and this study measures the engine at that size before daxlate_lsdfrbp_1 exists. It stands in with chains of inverters and with the transistor list of the kit's sg13g2_dfrbp_1, 17 NMOS and 17 PMOS, read from the kit's stdcell netlist under PDK_ROOT. Devices wider than a band are split into fingers. The floorplan engine/study/sg13g2_dfrbp_1.floor puts the clock inverters and the master in row 0 and the slave and outputs in row 1. The study also lays out the flip-flop and four smaller kit cells and puts them through signoff's drc and lvs. It gates nothing, and none of its cells is a library cell.

## Runs

Every run used seed 1 and a fixed rlimit of 200 million for each check. The runs shared the machine's eight cores with up to three other single-thread runs.

| run | command | engine |
|---|---|---|
| before | `engine/study/run_scaling.sh` (40 sites above the lower bound) | commit d7c43df |
| routing | `OUT=build/study/scaling_mid ENGINE=... SITES_ABOVE=8 engine/study/run_scaling.sh` | commit a7ee3f2 |
| final | `OUT=build/study/scaling_final ENGINE=... GUIDED=4 SITES_ABOVE=8 engine/study/run_scaling.sh` | commit 0912b1a |
| four tracks | `ENGINE=... TRACKS=4 PMOS_MAX=600 GUIDED=8 SITES_ABOVE=6 RLIMIT=200000000 engine/study/run_proof_study.sh` | commit 0912b1a |
| study layouts | `engine/study/kit_layout.sh --rlimit 200000000 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_buf_1 sg13g2_dlhq_1`, then `engine/study/kit_layout.sh --tracks 4 --pmos-max 600 --sites 22 --guided 8 --rlimit 200000000 sg13g2_dfrbp_1`, then `signoff run signoff/study_kit.toml --only drc,lvs` | commit 0ab9d7e |

The chains come from engine/study/chains.py, with the first half of the inverters in row 0 and the rest in row 1, and `pin A left`, `pin X right`. engine/study/scaling_table.py turns each folder's reports into a table of every check (build/study/scaling*/table.md).

## Before and after

Each cell gives the width found, what refuted the widths below it, and the run's total time. Every case used seed 1 and 200 million rlimit a check.

| case | devices, fingers | before (d7c43df) | routing (a7ee3f2) | final (0912b1a) |
|---|---|---|---|---|
| chain_8 | 16, 16 | 10 sites, 7 to 9 unsat in the Metal1 model, 8.7 s | 8 sites, 7 unsat in the full problem (73 million); least blocked tracks unknown at 5; 52.7 s | 8 sites, 7 unsat in the full problem (87 million); least blocked tracks unknown at 4; 61.4 s |
| chain_12 | 24, 24 | 14 sites, 10 to 13 unsat in the Metal1 model, 68.6 s | no model; full problem unknown at 10 sites, the relaxation's first sat width; 32.9 s | a model at 14 sites in the Metal1 tier; 10 to 13 unknown in the full problem; 220 s |
| chain_16 | 32, 32 | unknown at 13 sites, the lower bound; 22.5 s | no model; full problem unknown at 13; 85.1 s | a model at 18 sites from a band order; 13 to 17 unknown; 680 s |
| chain_24 | 48, 48 | unknown at 20 sites, the lower bound; 22.0 s | relaxation unknown at 19; 49.8 s | relaxation refutes 19 (52 million), unknown at 20; 49.3 s |
| sg13g2_dfrbp_1, three tracks | 34, 48 | every width from 17 to 57 unsat in the Metal1 model (0.65 million each); 7.0 s | relaxation refutes 16 to 22 (up to 161 million), unknown at 23; 156 s | relaxation refutes 16 to 25, the whole range searched (up to 65 million); 58.5 s |

A width found with widths below it left unknown is a model, not a proven width, and the engine stops with an error there. The full tables are build/study/scaling*/table.md of each run.

The engine of d7c43df had one Metal1 track for each net in a channel and no relaxation. Its widths were proven within that model only, so chain_8 at 10 sites and chain_12 at 14 sites were minimal for Metal1 stubs, not for the present model, where chain_8 takes 8 sites.

## What each change did

The changes came one at a time, and each was measured before the next.

1. Metal2 stubs, doglegs and the relaxation (commit a7ee3f2, the routing run). The relaxation proves the width below on the shifters at once, with 0.1 million rlimit for daxlate_lshc_1 at 19 sites and 0.6 million for daxlate_lsh_1 at 24. On the flip-flop it refutes every width from 16 to 22 sites, with density:0 in every core from 18 up, where the engine of d7c43df found every width unsat for want of tracks. In runs of the encoder on that tree, the full problem of the flip-flop in three tracks was unknown at 26, 30 and 34 sites with 400 million rlimit and at 40 and 48 sites with 1,500 million.
2. The density lemma as a pseudo-Boolean at-most constraint instead of an integer sum. On the flip-flop's relaxation at 17, 19 and 21 sites it took 17.5, 109 and 161 million rlimit against 39.6, 83.5 and 158 million, so it helps at the narrowest widths only. We kept it. These runs were made on the working tree before commit a7ee3f2, with the encoder called on its own.
3. Band orders from the relaxation, routed with Metal2 stubs but no doglegs (commit 111f964). In four tracks at 34 sites, an order taken from the relaxation routed in 66 million rlimit without doglegs and was unknown at 200 million with them. This run too was made on the working tree, between commits a7ee3f2 and 111f964. The search now tries orders before the full problem and keeps doglegs for the full problem, where only an unsat result counts.
4. One relaxation for every width (commit ab615af). Each width is checked under an assumption on the last column, so the solver keeps what it learned. In a run of the engine of ab615af on the flip-flop (`--sites-above 9`), the relaxation at 19, 21 and 22 sites took 33, 67 and 76 million rlimit against 109, 161 and 161 million in the routing run, and it refuted every width up to 26 sites within 163 million, where the routing run gave unknown at 23.
5. The Metal1 tier as an encoder of its own, without the variables of Metal2 stubs and doglegs (commit 0912b1a). daxlate_lsh_1 finds its model at 25 sites with 25 million rlimit against 85 million, and chain_12 at 14 sites, where the shared encoder gave unknown at 13 and 14.

A Boolean encoding of the slots was not tried. A later commit removed from the full encoder a Metal1 tier that only the tests still used, since the search has its own Metal1 encoder. That changes the order in which z3 searches, so it draws other layouts of the shifters, but the problem is the same, and the tables above were not run again.

## The flip-flop in three tracks

With the library's three tracks a channel, the relaxation refutes every width that the final run reached, 16 to 25 sites, with density:0 in every core from 17 sites up, and the run of ab615af refuted 26 too. Channel 0 of this floorplan carries clkneg, clkpos and RESET_B across the master, and with three tracks those leave no room for Db, net6 and net4 beside them. No routing can change that, since the relaxation leaves routing out. The study therefore went on in four tracks.

## The flip-flop in four tracks

A frame of four tracks a channel leaves NMOS fingers of 480 nm and PMOS fingers of 600 nm, so the netlist is split again to those limits. Rails, wells and pins stay the library's.

The four-track run searched from the lower bound of 17 sites up to 23 and took 1,000 s.

| sites | relaxation | Metal1 tier | band orders from the relaxation | full problem |
|---|---|---|---|---|
| 16 | unsat, core strips:p1, 2.9 million | | | |
| 17 | sat, 41 million | unsat, 0.7 million | 8 tried, none routes | unknown at 200 million |
| 18 to 21 | | unsat, 0.7 million each | 8 tried at each width, none routes | unknown at 200 million each |
| 22 | | unsat, 0.7 million | the sixth routes, 94 million | |

The engine stops there with proof_below unknown at 17 sites, as it must, since no check refuted 17 to 21 sites. A run of `engine/study/kit_layout.sh --tracks 4 --pmos-max 600 --sites 22 --guided 8 --rlimit 200000000 sg13g2_dfrbp_1` draws the model at 22 sites as study_sg13g2_dfrbp_1.

The layout at 22 sites is 79.8 um2 against the 52.6 um2 of sg13g2_dfrbp_1, which is one row of 29 sites. Our cell is double height, so 22 sites hold two rows of 22. It passes signoff's drc and lvs (34 devices and 7 ports match).

The width is not proven minimal. The relaxation cannot refute 21 sites, and a check of the full problem at 21 sites with 2,000 million rlimit was still unknown after 319 s (a run of the engine of ab615af with `--sites 21 --guided 0`). The pending row plan:engine:flip_flop_proof holds this.

## Smaller kit cells

The same pipeline laid out four smaller kit cells in the library's three tracks. All five study layouts passed signoff's drc and lvs in one run of `signoff run signoff/study_kit.toml --only drc,lvs`.

| study cell | width (sites) | proof below | least blocked router tracks | area (um2) | the kit's area (um2) |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 6 | full problem | 0 | 21.8 | 5.4 |
| sg13g2_nand2_1 | 7 | relaxation | 0 | 25.4 | 7.3 |
| sg13g2_buf_1 | 6 | relaxation | 1 | 21.8 | 7.3 |
| sg13g2_dlhq_1 | 16 | full problem | 2 | 58.1 | 30.8 |
| sg13g2_dfrbp_1, four tracks | 22 | not proven | not minimised | 79.8 | 52.6 |

The latch sg13g2_dlhq_1 had no width up to 53 sites on the engine of d7c43df. It now routes at 16 sites with its width proven, with Metal2 stubs that block two router tracks. Cells this small lose most to the double height and the channel bands, which is why they come out three to four times the kit's area.

## What it shows

Metal2 stubs break the cycles of track orders that made every flip-flop unroutable. They route the latch in three tracks and the flip-flop in four. The flip-flop's channels, not the engine, are what three tracks cannot hold: the relaxation, which knows nothing of stubs, refutes them. daxlate_lsdfrbp_1 therefore needs four tracks in its channels, or a floorplan and topology whose clock and reset nets stay local, and its master topology study should count that.

The proof is the open part. The relaxation settles the shifters, the small kit cells and the flip-flop's narrow widths within a few million to 160 million rlimit. Where the relaxation is sat and the full problem is not, as in the flip-flop from 17 to 21 sites in four tracks, z3 gives no answer within 2,000 million. So the engine now says so plainly (proof_below unknown) and stops, and the least number of blocked router tracks, which is a proof too, is open on chain_8 for the same reason.

## daxlate_lsh_1

The contention-free shifter met the channel limit first. Its multi-finger mirrors and generators make S1, S2, M1 and M2 nets whose terminals all lie in one band, and with a channel track for each of them no floorplan routed. At commit 7552391, `engine/study/lsh_1_floors.py` drew 128 floorplans at random (seed 7, the input PMOS on the island, each stack's two devices in one band, rlimit 20,000,000) and solved each at one width.

| schematic at 7552391 | width | sat | unsat | unknown | band columns need more sites | least lower bound |
|---|---|---|---|---|---|---|
| as committed there | 30 sites | 0 | 63 | 0 | 65 | 27 sites |
| as committed there | 36 sites | 0 | 123 | 0 | 5 | 27 sites |
| XMPI at one finger | 30 sites | 0 | 99 | 12 | 17 | 25 sites |
| XMPI at one finger | 36 sites | 0 | 117 | 11 | 0 | 25 sites |

The engine now joins such nets with a Metal2 strap over their band (*Layout model*). With the floorplan and sizing of commit a485510, `make` refuted 24 sites on the relaxation alone, with strips:p0 in the core, and found a model at 25 sites in the Metal1 tier. The cell was then changed for its slow-corner row and its island_off rows (*daxlate_lsh_1 sizing*). With the floorplan and sizing of commit 05311fd, `make` refutes 27 sites on the relaxation alone, with strips:p1 in the core, and finds a model at 28 sites only in the full problem, with 505 million rlimit at seed 1 (build/place/daxlate_lsh_1.report in CI of commit ff43ebc). The pending row plan:cell:daxlate_lsh_1_width keeps the 28 sites against the 24 that the cell may take.
