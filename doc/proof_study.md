# Proof study on a flip-flop's transistor list

The design review found that a pairwise encoding could not prove a width minimal for a flip-flop (finding 1). The engine now uses ordered slots, and this study measures what its proof costs at the size of daxlate_lsdfrbp_1, before that cell exists. It stands in with the transistor list of the kit's sg13g2_dfrbp_1, 17 NMOS and 17 PMOS, read from the kit's stdcell netlist under PDK_ROOT. Devices wider than a band are split into fingers, since the kit draws its 1.12 um PMOS and 0.74 um NMOS as single fingers. The floorplan engine/study/sg13g2_dfrbp_1.floor puts the clock inverters and the master in row 0 and the slave and outputs in row 1, nine or eight devices a band. The study gates nothing.

## Run

    engine/study/run_proof_study.sh
    TRACKS=4 PMOS_MAX=600 engine/study/run_proof_study.sh

The first run uses the committed frame (three tracks a channel, NMOS fingers up to 630 nm, PMOS up to 840 nm). The second uses a frame with four tracks, which leaves NMOS fingers of 480 nm and PMOS of 600 nm. Both use seed 1 and an rlimit of 400,000,000 for each check, and search 40 sites above the lower bound.

## Results

| frame | lower bound | widths tried | result at every width | rlimit used per check | time per check | wall time |
|---|---|---|---|---|---|---|
| 3 tracks | 17 sites | 17 to 57 sites | unsat | 648,412 | 0.21 to 0.44 s | 14.7 s |
| 4 tracks | 17 sites | 17 to 57 sites | unsat | 648,412 | 0.19 to 0.44 s | 12.9 s |

These figures come from the engine with long gates, stack columns and the poly rules of the layout model. For comparison, `make` proves daxlate_lshc_1 (8 devices, two of 5 fingers and two of L = 1.66 um) minimal at 20 sites. Its check at 20 sites is sat with about one million rlimit and at 19 sites unsat with about 0.1 million (build/place/daxlate_lshc_1.report).

## What it shows

The proof itself is cheap. Every check finished well inside its limit, in under half a second, so the encoding answers finding 1 for a band of nine devices.

The flip-flop is not routable in this channel model, though. Every width is unsat with the same rlimit, with three tracks and with four, so the proof does not depend on width or on the number of tracks. It comes from the order of tracks. In the model a net keeps one track in a channel, and a diffusion stub blocks every track it passes, so a gate contact next to a drain must sit on the near side of the drain's track. A flip-flop's nets are drains in one device and gates in the next (clkneg drives the gate of XP3 and is the drain of XP2, and the same holds across the transmission gates), which asks for a cycle of track orders that no width breaks. Routers break such cycles with doglegs, where a net changes track, or with stubs on another layer.

So daxlate_lsdfrbp_1 needs one of those before it can be built. A Metal2 stub from a diffusion column to its track, which blocks no Metal1 track, fits the frame best, since Metal2 is already used for nets that cross the VDD rail. That change and a new measurement of this study come with the flip-flop, and the pending list holds it as plan:engine:flip_flop_routing.

## daxlate_lsh_1

The contention-free shifter met the same limit first. Its multi-finger mirrors and generators make S1, S2, M1 and M2 nets whose terminals all lie in one band, and with a channel track for each of them, beside A, AN, Q1, Q2, G1, G2 and X, no floorplan routed. At commit 7552391, on the sizing of that commit, `engine/study/lsh_1_floors.py` drew 128 floorplans at random (seed 7, the input PMOS on the island, each stack's two devices in one band, rlimit 20,000,000) and solved each at one width.

| schematic at 7552391 | width | sat | unsat | unknown | band columns need more sites | least lower bound |
|---|---|---|---|---|---|---|
| as committed there | 30 sites | 0 | 63 | 0 | 65 | 27 sites |
| as committed there | 36 sites | 0 | 123 | 0 | 5 | 27 sites |
| XMPI at one finger | 30 sites | 0 | 99 | 12 | 17 | 25 sites |
| XMPI at one finger | 36 sites | 0 | 117 | 11 | 0 | 25 sites |

The first two rows also met a second limit, since the engine then put every VDDL terminal of the island on the pin column and a three-finger XMPI has two.

The engine now joins such nets with a Metal2 strap over their band, and the island's further VDDL columns with a strap from the pin (*Layout model*). On the committed schematic the same study, with rlimit 200,000,000, gives this.

| width | sat | unsat | unknown | band columns need more sites | least lower bound |
|---|---|---|---|---|---|
| 24 sites | 0 | 0 | 0 | 128 | 25 sites |
| 25 sites | 1 | 19 | 0 | 108 | 25 sites |

With the committed floorplan and sizing, `make` proves 24 sites unsat with 9.7 million rlimit and finds 25 sites sat with 34.7 million (build/place/daxlate_lsh_1.report). The other fixed seeds solve at 25 sites with 24 to 31 million. The table above was drawn on the sizing before, with three fingers in XMN2 and four in XMN5, which fill the same columns. Nets that cross between the channels still take one Metal1 track in each, so the flip-flop still waits for plan:engine:flip_flop_routing.
