# daxlate_lsh_1 sizing

## Design

daxlate_lsh_1 is the contention-free level shifter of Fig. 2(a) in "A Low-Power Subthreshold to Above-Threshold Voltage Level Shifter" (Hosseini, Saberi and Lotfi, Section II), the cell that the library exists for. An inverter on VDDL makes AN from A. XMN1, driven by A, pulls Q1 down, and XMN2, driven by AN, pulls Q2 down. The cross-coupled pull-ups XMP1 and XMP2 are fed through XMP3 and XMP4, which mirror the current of the diodes XMP5 and XMP6. An inverter on VDD drives X from Q1, so X follows A at VDD levels. The devices keep the reference's names with the X prefix of a subcircuit instance.

| port | direction | supply | function |
|---|---|---|---|
| A | input | VDDL | swings between 0 and VDDL |
| X | output | VDD | X = A |
| VDD | supply | | pull-ups, mirrors, generators and output inverter |
| VDDL | supply | | input inverter and its NWell island |
| VSS | ground | | |

The internal nodes are AN, Q1 and Q2, the mirror gates G1 and G2, the mirror outputs S1 and S2, and the generator stack nodes M1 and M2.

## How it converts

Each pull-up draws current only while its generator runs. The generator XMP6, XMN4 and XMN6 conducts while A is high and Q1 is still high, and XMP4 mirrors its current into XMP2, which charges Q2. The generator XMP5, XMN3 and XMN5 does the same for Q1 while A is low and Q2 is still high. When A rises, XMN1 pulls Q1 down against XMP1, whose mirror XMP3 carries almost nothing because its generator is off, so the pull-down never fights a full pull-up. Once Q1 is low, XMN4 turns its generator off and the cell draws only leakage.

The held high node is kept up only by the mirror's idle current. At DC that is the leakage of the generator's Q-gated device (XMN3 or XMN4), scaled by the mirror ratio, against the leakage of the pull-down and the gate current of every device on the node. At the slow corner at 0 C the subthreshold leakage is so small that the thin-oxide gate current of the output inverter's NMOS matters. So the mirror has a high ratio, the output inverter's NMOS is drawn at the least finger width, and XMN3 and XMN4 have five fingers each for a larger idle current.

## Conditions and method

We sized the schematic with the kit's models (cornerMOSlv.lib, sections mos_tt and mos_ss) at the two corners of the architecture. The nominal VDDL is the specification's, 0.30 V at tt and 0.40 V at ss.

| corner | devices | VDD | VDDL applied at nominal | temperature |
|---|---|---|---|---|
| tt | typical | 1.20 V | 0.30 V | 25 C |
| ss | slow | 1.32 V | 0.36 V (0.9 of 0.40 V) | 0 C |

The runner and its decks are the ones of daxlate_lshc_1, described in its sizing note, with the nominal VDDL taken per corner. A is a 1 MHz square wave between 0 and VDDL, X drives 5 fF, and a step converts when X is past 10% or 90% of VDD 1 ns before each input edge and crosses VDD/2 exactly once for each of the four input edges. The crossing count fails a step whose X glitches, which the levels alone would pass. tests/sizing/test_second_crossings.py compares it at ss with a count of our own from the written waveform, on this schematic and on one with a one-finger input inverter. The sweep starts at VDD in 20 mV steps and the lowest working step is refined in 2 mV steps. Held levels and static current come from the DC point of each input state at the nominal VDDL, and the delays from the second period at the nominal VDDL.

The runner is `python3 cells/daxlate_lsh_1/sizing/run.py`, with the options `--corner`, `--device NAME=FINGERSxWIDTH[xLENGTH]` and `--netlist PATH` of the conventional shifter's runner.

## Sizes

m = 1 throughout, and every gate length lies on the layout's column grid of L = 0.13 + 0.51 k um.

| device | role | W (um) | L (um) | fingers | finger width (um) |
|---|---|---|---|---|---|
| XMPI | input inverter pull-up, on VDDL | 2.52 | 0.13 | 3 | 0.84 |
| XMNI | input inverter pull-down | 1.26 | 0.13 | 2 | 0.63 |
| XMN1 | pull-down of Q1, gate A | 1.89 | 0.13 | 3 | 0.63 |
| XMN2 | pull-down of Q2, gate AN | 1.89 | 0.13 | 3 | 0.63 |
| XMP1 | pull-up of Q1, gate Q2 | 0.84 | 0.13 | 1 | 0.84 |
| XMP2 | pull-up of Q2, gate Q1 | 0.84 | 0.13 | 1 | 0.84 |
| XMP3 | mirror feeding XMP1, gate G1 | 1.68 | 0.13 | 2 | 0.84 |
| XMP4 | mirror feeding XMP2, gate G2 | 1.68 | 0.13 | 2 | 0.84 |
| XMP5 | diode of the Q1 generator | 0.30 | 1.15 | 1 | 0.30 |
| XMP6 | diode of the Q2 generator | 0.30 | 1.15 | 1 | 0.30 |
| XMN3 | Q1 generator, gate Q2 | 3.15 | 0.13 | 5 | 0.63 |
| XMN4 | Q2 generator, gate Q1 | 3.15 | 0.13 | 5 | 0.63 |
| XMN5 | Q1 generator, gate AN | 2.52 | 0.13 | 4 | 0.63 |
| XMN6 | Q2 generator, gate A | 2.52 | 0.13 | 4 | 0.63 |
| XMPO | output pull-up | 0.30 | 0.13 | 1 | 0.30 |
| XMNO | output pull-down | 0.30 | 0.13 | 1 | 0.30 |

The mirror ratio comes from a long, narrow diode against a short, wide mirror, (1.68/0.13) / (0.30/1.15), about 50 in strong inversion. The idle current that holds a high node at DC is the leakage of the generator's Q-gated device (XMN3 or XMN4) times that ratio, so XMN3 and XMN4 have five fingers. The output NMOS has the least finger width, because its gate current loads Q1 at 0 C.

The idle current matters in a transition too. At a high VDDL the pull-down clears the opposite node within a few nanoseconds, which turns the generator off before its mirror has charged the rising node far. From then on that node rises only on the idle current, and it must pass the output inverter's threshold within the half period. The long diodes help here as well, since a diode of L = 1.15 um pulls its mirror gate back up more slowly once the generator stops.

Each pull-up shares its source column with its mirror at the pull-up's width of 0.84 um. XMN5 and XMN6 name VSS as their drain in the schematic, which puts M1 and M2 on their end columns.

The input inverter drives the gates of seven pull-down and generator fingers from VDDL. Its NMOS must pull AN down soon after A rises. If AN stays high while Q2 rises, the Q1 generator turns on again and X glitches, which the crossing count catches. Its PMOS must pull AN up within the half period at 0.36 V, which sets the falling edge at ss, so XMPI has three fingers.

## Results

These figures are from one run of `python3 cells/daxlate_lsh_1/sizing/run.py` on the committed schematic.

| figure | tt | ss |
|---|---|---|
| lowest nominal VDDL, 20 mV steps | 0.26 V | 0.38 V |
| lowest nominal VDDL, 2 mV refinement | 0.258 V | 0.380 V |
| first failing step | 0.24 V | 0.36 V |
| working steps below the first failure | 0 | 0 |
| converts at the nominal VDDL | yes | yes |
| worst held level, fraction of VDD | 0.0015 | 0.032 |
| static current, VDD and VDDL, worse state | 0.25 nA | 0.011 nA |
| A rising to X rising at the nominal VDDL | 56.7 ns | 238 ns |
| A falling to X falling at the nominal VDDL | 74.0 ns | 356 ns |

Every step from VDD down to the lowest working step converts at both corners, with no glitch. The slow corner meets its 0.40 V with 20 mV to spare on the 2 mV grid, and the tt corner its 0.30 V with 42 mV. Neither meets its stretch figure (0.20 V at tt, 0.30 V at ss).

In the worse state Q1 sits 3.2% of VDD below its rail at ss with A low, well inside the specification's 10%. So the cell has no keeper. The static current is at most 0.25 nA against the 2 nA limit.

## On the extracted netlist

The layout (below) passes LVS, and `signoff extract signoff/daxlate.toml daxlate_lsh_1` writes its netlist with wiring capacitance. The same runner on that netlist (`--netlist build/extracted/daxlate_lsh_1.spice`) gives these figures.

| figure | tt | ss |
|---|---|---|
| lowest nominal VDDL, 20 mV steps | 0.28 V | 0.40 V |
| lowest nominal VDDL, 2 mV refinement | 0.262 V | 0.392 V |
| working steps below the first failure | 0 | 0 |
| worst held level, fraction of VDD | 0.0015 | 0.034 |
| static current, worse state | 0.24 nA | 0.010 nA |
| A rising to X rising at the nominal VDDL | 90.4 ns | 356 ns |
| A falling to X falling at the nominal VDDL | 102.6 ns | 439 ns |

The extracted cell converts at every step from VDD down at both corners, and at ss it meets 0.40 V with 8 mV to spare on the 2 mV grid. The wiring and the drawn diffusions slow both edges, most at ss, where X falls 439 ns after A in the 500 ns half period. The sweep and static benches give the same figures at ss, where the specification's nominal VDDL is ours (*Shifter benches*).

## What decided the sizing

The mirrors and generators need more than one finger. With the stack devices at one finger each (`--corner ss --device XMP3=1x0.84 --device XMP4=1x0.84 --device XMN3=1x0.63 --device XMN4=1x0.63 --device XMN5=1x0.63 --device XMN6=1x0.63`), no step converts at ss from 1.32 V down, because a one-finger mirror cannot hold Q1 against the pull-down's leakage and the loads' gate current.

The layout decided the rest, because the extracted netlist fails where the schematic works. Three sizings came before this one, and each line below is a runner run at ss on the committed schematic with the options shown.

| sizing | runner options | schematic, lowest VDDL at ss | held at ss | layout |
|---|---|---|---|---|
| three-finger mirrors, four-finger XMN3 and XMN4 | `--device XMP3=3x0.84 --device XMP4=3x0.84 --device XMN3=4x0.63 --device XMN4=4x0.63` | 0.386 V | 0.022 | 26 sites (commit 779f94a); extracted, 0.400 V |
| two-finger mirrors, diodes of L = 0.64 um | `--device XMN3=4x0.63 --device XMN4=4x0.63 --device XMP5=1x0.30x0.64 --device XMP6=1x0.30x0.64` | 0.374 V | 0.085 | 24 sites; of three layouts, one extracted to 0.402 V and two failed at 1.32 V |
| two-finger mirrors, four-finger XMN3 and XMN4 | `--device XMN3=4x0.63 --device XMN4=4x0.63` | 0.378 V | 0.044 | 25 sites; of five layouts, three extracted to 0.390 to 0.398 V and two failed at 1.32 V |
| as committed | none | 0.380 V | 0.032 | 25 sites; both layouts extracted to 0.392 V |

The layouts in the last column were built by the engine from floorplans that `engine/study/lsh_1_floors.py` found sat at that width, and each was run through `signoff extract` and the runner at ss (`--corner ss --netlist`). We looked at the waveforms of one failing layout, the committed floorplan with four-finger XMN3 and XMN4, at 1.32 V. It fails in the way described above. The generator stops before Q1 has passed the output inverter's threshold, and the idle current does not bring it there within the half period. The schematic, with no wiring, passes every one of these sizings from VDD down. So we chose the sizing with the larger idle current, which passed on every layout we extracted, over the smaller cell.

With a two-finger XMPI (`--device XMPI=2x0.84` beside the options of the first row) the schematic still converts at 0.40 V at ss, but with 6 mV to spare on the 2 mV grid, and a layout of it at 25 sites extracted to 0.412 V. So XMPI keeps three fingers.

## Layout

The engine proves the layout minimal at 25 sites, 12.00 by 7.56 um or 90.7 um2, with 24 sites unsat (build/place/daxlate_lsh_1.report from `make`). That is 1.7 times the 52.6 um2 of sg13g2_dfrbp_1, and one site over the 24 that the cell may take (signoff/pending). The three-finger XMPI ends the island at column 16, so both PMOS bands start at column 28. At 24 sites the last usable column is 42, which leaves 15 columns in each PMOS band. The two pull-ups with their mirrors take 15 columns, since S1 and S2 cannot share a column. The two diodes of 6 columns share their VDD column, and the output pull-up then needs a break of its own, which makes 17 columns. Over both bands that makes 32 columns against 30, however the devices are split between them. So 24 sites needs shorter diodes, one-finger mirrors or a two-finger XMPI, and the runs above rule each of them out. A two-finger XMPI would also not be enough on its own. It gives the PMOS bands 34 columns, but of 300 floorplans that the study drew at 24 sites on that sizing, none routes (`engine/study/lsh_1_floors.py --sites 24 --floors 300 --rlimit 100000000 --device XMPI=2x0.84` gives 56 unsat and 244 that need more columns). Shorter diodes with five-finger XMN3 and XMN4 might hold at a high VDDL, but none of the 200 floorplans that the study drew for that sizing was sat at 24 sites (`engine/study/lsh_1_floors.py --sites 24 --floors 200 --rlimit 100000000 --device XMP5=1x0.30x0.64 --device XMP6=1x0.30x0.64`). With one-finger mirrors (`--corner ss --device XMP3=1x0.84 --device XMP4=1x0.84 --device XMN3=4x0.63 --device XMN4=4x0.63`) the schematic converts at no step from 1.32 V down, and Q1 sits 13% of VDD below its rail at DC.

The multi-finger mirrors and generators make S1, S2, M1 and M2 strap nets, each joined by a Metal2 strap over its band (*Layout model*, section Connections). Before the engine had straps, with a channel track for each such net, it routed none of the floorplans drawn for an earlier sizing (*Proof study on a flip-flop's transistor list*, section daxlate_lsh_1). The second VDDL column of XMPI takes the island's VDDL strap from the pin.

## Against the reference

The reference's figures are post-layout in a 0.18 um process with VDDH = 1.8 V (Section IV, Table I). Ours are from the runs above in SG13G2 with VDD = 1.2 V, on the schematic and on the extracted netlist.

| figure | reference | daxlate_lsh_1, schematic | daxlate_lsh_1, extracted |
|---|---|---|---|
| lowest VDDL, typical corner, 1 MHz | 0.36 V | 0.26 V nominal | 0.28 V nominal |
| worst corner (slow devices, VDDL -10%, VDDH or VDD +10%, 0 C) | converts at 0.40 V | converts at 0.38 V nominal, every step from VDD down | converts at 0.40 V nominal, every step from VDD down |
| delay, typical corner | 12 ns at VDDL = 0.45 V | 56.7 and 74.0 ns at 0.30 V | 90.4 and 102.6 ns at 0.30 V |
| static power, typical corner | 130 pW at VDDL = 0.4 V | 0.25 nA, about 0.30 nW | 0.24 nA, about 0.29 nW |
| area | 120.9 um2 active area | | 90.7 um2 cell area, 25 sites |

The low VDD is the main difference in the process. The pull-ups' gate drive and the window in which a generator and its pull-up are both on shrink with VDD, and the generators must finish their work within that window. That window is what the wiring of an earlier layout closed at a high VDDL at ss. The thin gate oxide of SG13G2 also leaks enough at 0 C to pull a held node, which a 0.18 um process with thicker oxide would not see, so our mirror ratio is higher than the held level alone at tt would need.
