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

The falling edge after a long hold with A high is the slowest edge at the slow corner. During that hold AN sits at 0 V, the mirror gate G1 rises to 1.21 V as its diode carries almost nothing, and XMN3, whose gate Q2 is high, charges the stack node M1 to about 1.1 V. When A falls, AN rises through XMPI on a 0.36 V supply, XMN5 must then pull M1 down before G1 can follow, and only then does XMP3 feed XMP1 enough current to raise Q1. In a periodic input G1, M1 and AN start lower, since the long diode has not pulled G1 back up within the period, so the same edge is faster there.

The held high node is kept up only by the mirror's idle current. At DC that is the leakage of the generator's Q-gated device (XMN3 or XMN4), scaled by the mirror ratio, against the leakage of the pull-down and the gate current of every device on the node. At the slow corner at 0 C the subthreshold leakage is so small that the thin-oxide gate current of the output inverter's NMOS matters. So the mirror has a high ratio, the output inverter's NMOS is drawn at the least finger width, and XMN3 and XMN4 have five fingers each for a larger idle current.

## Conditions and method

We sized the schematic with the kit's models (cornerMOSlv.lib, sections mos_tt and mos_ss) at the two corners of the architecture. The nominal VDDL is the specification's, 0.30 V at tt and 0.40 V at ss.

| corner | devices | VDD | VDDL applied at nominal | temperature |
|---|---|---|---|---|
| tt | typical | 1.20 V | 0.30 V | 25 C |
| ss | slow | 1.32 V | 0.36 V (0.9 of 0.40 V) | 0 C |

The runner and its decks are the ones of daxlate_lshc_1, described in its sizing note, with the nominal VDDL taken per corner. A is a 1 MHz square wave between 0 and VDDL with 100 ps edges, and X drives 5 fF. A step converts in two regimes, as *Shifter benches* describes. The first two edges from the DC point with A low and from the DC point with A high must each move X across VDD/2 exactly once and past 90% or 10% of VDD 1 ns before the next edge. A run of 14 periods from the DC point with A low must convert every edge, with its delay settled at the end. The crossing count fails a step whose X glitches, which the levels alone would pass. tests/sizing/test_second_crossings.py compares it at ss with a count of our own from the written waveform, on this schematic and on one with a one-finger input inverter. The sweep starts at VDD in 20 mV steps, and the lowest working step is refined in 2 mV steps with both regimes. Held levels and static current come from the DC point of each input state at the nominal VDDL. The settled delays come from the last period of a 14-period run at the nominal VDDL, and the first delays from the runs that start at DC.

The runner is `python3 cells/daxlate_lsh_1/sizing/run.py`, with the options `--corner`, `--device NAME=FINGERSxWIDTH[xLENGTH]` and `--netlist PATH` of the conventional shifter's runner.

## Sizes

m = 1 throughout, and every gate length lies on the layout's column grid of L = 0.13 + 0.51 k um.

| device | role | W (um) | L (um) | fingers | finger width (um) |
|---|---|---|---|---|---|
| XMPI | input inverter pull-up, on VDDL | 2.52 | 0.13 | 3 | 0.84 |
| XMNI | input inverter pull-down | 1.26 | 0.13 | 2 | 0.63 |
| XMN1 | pull-down of Q1, gate A | 1.89 | 0.13 | 3 | 0.63 |
| XMN2 | pull-down of Q2, gate AN | 1.26 | 0.13 | 2 | 0.63 |
| XMP1 | pull-up of Q1, gate Q2 | 0.84 | 0.13 | 1 | 0.84 |
| XMP2 | pull-up of Q2, gate Q1 | 0.84 | 0.13 | 1 | 0.84 |
| XMP3 | mirror feeding XMP1, gate G1 | 1.68 | 0.13 | 2 | 0.84 |
| XMP4 | mirror feeding XMP2, gate G2 | 1.68 | 0.13 | 2 | 0.84 |
| XMP5 | diode of the Q1 generator | 0.30 | 1.15 | 1 | 0.30 |
| XMP6 | diode of the Q2 generator | 0.30 | 1.15 | 1 | 0.30 |
| XMN3 | Q1 generator, gate Q2 | 3.15 | 0.13 | 5 | 0.63 |
| XMN4 | Q2 generator, gate Q1 | 3.15 | 0.13 | 5 | 0.63 |
| XMN5 | Q1 generator, gate AN | 3.15 | 0.13 | 5 | 0.63 |
| XMN6 | Q2 generator, gate A | 2.52 | 0.13 | 4 | 0.63 |
| XMPO | output pull-up | 0.30 | 0.13 | 1 | 0.30 |
| XMNO | output pull-down | 0.30 | 0.13 | 1 | 0.30 |

The mirror ratio comes from a long, narrow diode against a short, wide mirror, (1.68/0.13) / (0.30/1.15), about 50 in strong inversion. The idle current that holds a high node at DC is the leakage of the generator's Q-gated device (XMN3 or XMN4) times that ratio, so XMN3 and XMN4 have five fingers. The output NMOS has the least finger width, because its gate current loads Q1 at 0 C.

The idle current matters in a transition too. At a high VDDL the pull-down clears the opposite node within a few nanoseconds, which turns the generator off before its mirror has charged the rising node far. From then on that node rises only on the idle current, and it must pass the output inverter's threshold within the half period. The long diodes help here as well, since a diode of L = 1.15 um pulls its mirror gate back up more slowly once the generator stops.

Each pull-up shares its source column with its mirror at the pull-up's width of 0.84 um. XMN5 and XMN6 name VSS as their drain in the schematic, which puts M1 and M2 on their end columns.

The input inverter drives the gates of seven pull-down and generator fingers from VDDL, two of XMN2 and five of XMN5. Its NMOS must pull AN down soon after A rises. If AN stays high while Q2 rises, the Q1 generator turns on again and X glitches, which the crossing count catches. Its PMOS must pull AN up within the half period at 0.36 V, which starts the falling edge at ss, so XMPI has three fingers.

The two halves are no longer alike. The falling edge after a hold with A high sets the lowest VDDL at ss, so its generator gets the fifth finger of XMN5, and XMN2 gives up one finger to keep the load on AN and the lower NMOS band as they were. XMN6 keeps four fingers, because a fifth there slowed the rising edge instead (*What decided the sizing*).

## Results

These figures are from one run of `python3 cells/daxlate_lsh_1/sizing/run.py` on the committed schematic.

| figure | tt | ss |
|---|---|---|
| lowest nominal VDDL, 20 mV steps | 0.26 V | 0.40 V |
| lowest nominal VDDL, 2 mV refinement | 0.258 V | 0.390 V |
| first failing step | 0.24 V | 0.38 V |
| working steps below the first failure | 0 | 0 |
| converts at the nominal VDDL | yes | yes |
| worst held level, fraction of VDD | 0.0015 | 0.032 |
| static current, VDD and VDDL, worse state | 0.25 nA | 0.011 nA |
| A rising to X rising, settled | 56.4 ns | 288 ns |
| A falling to X falling, settled | 87.8 ns | 398 ns |
| A falling to X falling, first edge after A high at DC | 78.1 ns | 376 ns |

Every step from VDD down to the lowest working step converts at both corners, with no glitch. On the schematic the slow corner meets its 0.40 V with 10 mV to spare on the 2 mV grid, and the tt corner its 0.30 V with 42 mV. Neither meets its stretch figure (0.20 V at tt, 0.30 V at ss).

In the worse state Q1 sits 3.2% of VDD below its rail at ss with A low, well inside the specification's 10%. So the cell has no keeper. The static current is at most 0.25 nA against the 2 nA limit.

## On the extracted netlist

The layout (below) passes LVS, and signoff extracts its netlist with wiring capacitance. We ran the sweep and static benches on the layouts of all five fixed seeds of the engine with `signoff run signoff/daxlate.toml --only spec`, for the seeds other than 1 with `-D gds=build/seed/N/gds`. The layouts are those that `make` and `make seeds` build at commit ff9ff71, whose engine draws other layouts of the committed sizing than that of commit 0e07ce5. The lowest nominal VDDL of each is below, beside the same runs on the layouts of 0e07ce5 and on those of the sizing that came before (commit d5da920, which had three fingers in XMN2 and four in XMN5, run with the two-regime sweep before its delay runs were made precise, which does not change vddl_min).

| seed | tt, layouts of ff9ff71 | ss, layouts of ff9ff71 | tt, layouts of 0e07ce5 | ss, layouts of 0e07ce5 | tt, sizing before | ss, sizing before |
|---|---|---|---|---|---|---|
| 1 | 0.272 V | 0.406 V | 0.272 V | 0.408 V | 0.262 V | 0.416 V |
| 2 | 0.264 V | 0.404 V | 0.266 V | 0.406 V | 0.272 V | 0.414 V |
| 7 | 0.264 V | 0.404 V | 0.266 V | 0.406 V | 0.264 V | 0.414 V |
| 42 | 0.266 V | 0.406 V | 0.266 V | 0.404 V | 0.260 V | 0.418 V |
| 1234 | 0.274 V | 0.406 V | 0.264 V | 0.404 V | 0.262 V | 0.414 V |

The cell misses the specification's 0.40 V at ss on every layout, by 4 to 6 mV on the layouts of ff9ff71, and so it also misses the 10 mV to spare that the five-seed check asks for. Both stand on signoff/pending. At tt every layout converts with 26 mV or more to spare against 0.30 V. Every step from VDD down converts its first edges to 0.42 V at ss on every layout, and the steady state holds to the bottom of the range.

On the seed-1 layout the static bench gives a worst held level of 0.034 of VDD at ss and 0.0015 at tt, and a static current of at most 0.25 nA, all the same to two figures as before the change. At tt and 0.40 V the settled delays are 5.8 ns rising and 12.1 ns falling.

The wiring costs the cell about 15 mV at ss against the schematic's 0.390 V. We measured where by taking the wiring capacitors of one net at a time out of the seed-1 extraction of the sizing before, in runs of our own from the DC point with A high at 0.42 V and ss. The first falling delay was 434 ns with all of them, 344 ns without those of Q1, 353 ns without M1's, 377 ns without AN's and 399 ns without G1's. Without Q2's the cell failed, since Q2 must fall slowly enough for XMN3 to keep the generator running.

## What decided the sizing

The mirrors and generators need more than one finger. With the stack devices at one finger each (`--corner ss --device XMN2=3x0.63 --device XMP3=1x0.84 --device XMP4=1x0.84 --device XMN3=1x0.63 --device XMN4=1x0.63 --device XMN5=1x0.63 --device XMN6=1x0.63`), no step converts at ss from 1.32 V down, because a one-finger mirror cannot hold Q1 against the pull-down's leakage and the loads' gate current.

The layout decided the rest, because the extracted netlist fails where the schematic works. Three sizings came before the sizing with three fingers in XMN2 and four in XMN5, and each line below is a runner run at ss with the options shown. These runs used the earlier sweep, which judged two periods from the DC point with A low only, so their figures are lower than the present bench gives.

| sizing | runner options | schematic, lowest VDDL at ss | held at ss | layout |
|---|---|---|---|---|
| three-finger mirrors, four-finger XMN3 and XMN4 | `--device XMN2=3x0.63 --device XMN5=4x0.63 --device XMP3=3x0.84 --device XMP4=3x0.84 --device XMN3=4x0.63 --device XMN4=4x0.63` | 0.386 V | 0.022 | 26 sites (commit 779f94a); extracted, 0.400 V |
| two-finger mirrors, diodes of L = 0.64 um | `--device XMN2=3x0.63 --device XMN5=4x0.63 --device XMN3=4x0.63 --device XMN4=4x0.63 --device XMP5=1x0.30x0.64 --device XMP6=1x0.30x0.64` | 0.374 V | 0.085 | 24 sites; of three layouts, one extracted to 0.402 V and two failed at 1.32 V |
| two-finger mirrors, four-finger XMN3 and XMN4 | `--device XMN2=3x0.63 --device XMN5=4x0.63 --device XMN3=4x0.63 --device XMN4=4x0.63` | 0.378 V | 0.044 | 25 sites; of five layouts, three extracted to 0.390 to 0.398 V and two failed at 1.32 V |
| three-finger XMN2, four-finger XMN5 | `--device XMN2=3x0.63 --device XMN5=4x0.63` | 0.380 V | 0.032 | 25 sites; both layouts extracted to 0.392 V |

The layouts in the last column were built by the engine from floorplans that `engine/study/lsh_1_floors.py` found sat at that width, and each was run through `signoff extract` and the runner at ss (`--corner ss --netlist`). We looked at the waveforms of one failing layout, the present floorplan with four-finger XMN3 and XMN4, at 1.32 V. It fails in the way described above. The generator stops before Q1 has passed the output inverter's threshold, and the idle current does not bring it there within the half period. The schematic, with no wiring, passes every one of these sizings from VDD down. So we chose the sizing with the larger idle current, which passed on every layout we extracted, over the smaller cell.

With a two-finger XMPI (`--device XMPI=2x0.84` beside the options of the first row) the schematic still converts at 0.40 V at ss, but with 6 mV to spare on the 2 mV grid, and a layout of it at 25 sites extracted to 0.412 V. So XMPI keeps three fingers.

### With the sweep in two regimes

The sweep in two regimes found that the sizing with three fingers in XMN2 and four in XMN5 misses 0.40 V at ss on every layout, at 0.414 to 0.418 V. Its limit is the first falling edge after a hold with A high (*How it converts*). On the schematic at 0.40 V that edge took 427 ns, about 125 ns of it for AN to reach 0.3 V, 175 ns for XMN5 to pull M1 from 1.17 V to 0.40 V and G1 from 1.21 V to 0.94 V, and 130 ns for Q1 to rise. With G1, M1 and AN forced to the levels that they have before a settled falling edge, 0.985, 0.91 and 0.10 V, the same edge took 332 ns.

Each line below is a runner run with the options shown, which give XMN2 and XMN5 explicitly against the committed schematic. The extracted figures are from the runner on the `signoff extract` netlists of the five seeds' layouts.

| sizing | runner options | schematic, ss and tt | extracted at ss, seeds 1, 2, 7, 42, 1234 | what limits it |
|---|---|---|---|---|
| three fingers in XMN2, four in XMN5 | `--device XMN2=3x0.63 --device XMN5=4x0.63` | 0.396 V, 0.258 V | 0.416, 0.414, 0.414, 0.418, 0.414 V | the first fall from DC with A high |
| six fingers in XMN5 | `--device XMN2=3x0.63 --device XMN5=6x0.63` | 0.392 V, 0.264 V | 0.408 V on all five, tt 0.274 to 0.276 V | the same, and tt is worse |
| two fingers in XMN2, six in XMN5 | `--device XMN5=6x0.63` | 0.392 V, 0.260 V | 0.404, 0.408, 0.404, 0.404, 0.406 V, tt 0.274 to 0.278 V | no better at ss than the committed sizing, worse at tt |
| six fingers in XMN5 and in XMN6 | `--corner ss --device XMN2=3x0.63 --device XMN5=6x0.63 --device XMN6=6x0.63` | 0.396 V at ss | not laid out | the first rise at 0.40 V takes 418 ns, because Q2 rises while AN is still high and restarts the Q1 generator against XMN1 |
| committed, two fingers in XMN2, five in XMN5 | none | 0.390 V, 0.258 V | 0.408, 0.406, 0.406, 0.404, 0.404 V | the first fall from DC with A high |

We also screened about 60 other NMOS sizings and a few PMOS ones on a stand-in for the layout, the schematic with the wiring capacitors of the seed-1 extraction added to it, which gave 0.414 V for the sizing before against 0.416 V extracted. The NMOS sizings took XMN1 from 2 to 4 fingers, XMN2 from 2 to 3, XMN3 from 3 to 6, XMN4 from 4 to 5, XMN5 from 4 to 7, XMN6 from 4 to 6 and XMNI from 2 to 3, and none converted the first fall at 0.40 V. On the committed sizing, diodes of L = 1.66 or 2.17 um, a three-finger XMP3 or a two-finger XMP1 gave 0.408 V, and a four-finger XMPI, which does not fit 25 sites, gave 0.404 V. The floorplans do not help either. Of 600 that `engine/study/lsh_1_floors.py --sites 25 --floors 600 --rlimit 100000000` drew for the committed sizing, 6 were sat, one of them the committed floorplan, and none of the other five converted lower on its seed-1 extraction.

So the sizing is at its limit. Each lever gains 2 to 4 mV before the next edge takes over, usually the settled fall or the rise after the first fall. We chose the sizing that gains most at ss, 8 to 14 mV on each layout, and it keeps every other row met.

### A circuit change that we measured

The stack order of the generators is the largest single cost. With XMN5 above XMN3, so that the AN-gated device sits at G1 and the other at VSS, M1 is not charged during the hold, and the first fall at 0.40 V on the schematic drops from 427 ns to 276 ns. But the held node then collapses. With the off device at the bottom, its drain sees only about 0.33 V, and the idle current that holds a high node falls with it, so Q1 sits at 0.70 of VDD at ss and the cell draws 11.8 nA.

We tried three changes together on the schematic, in a copy of the cell. XMN3 and XMN4 move to the bottom of their stacks, XMN3 takes its gate from X in place of Q2 so that its generator runs until X has fallen, whatever the VDDL, and an NMOS with its gate on VSS, five fingers of 0.63 um, leaks from each of G1 and G2 to VSS for the idle current. With XMN3 at one finger of 0.63 um and XMN4 at one of 0.30 um, the schematic converts down to 0.382 V at ss with a worst held level of 0.039 and a static current of 0.019 nA. On the stand-in for the layout it gave 0.396 V. The engine does not draw a gate tied to a supply, so this circuit has no layout yet, and even its stand-in figure misses the 10 mV to spare. It stays a candidate for the next sizing of the cell, together with a floorplan that shortens Q1, M1 and AN.

## Layout

The engine proves the layout minimal at 25 sites, 12.00 by 7.56 um or 90.7 um2, with 24 sites unsat (build/place/daxlate_lsh_1.report from `make`). That is 1.7 times the 52.6 um2 of sg13g2_dfrbp_1, and one site over the 24 that the cell may take (signoff/pending). The three-finger XMPI ends the island at column 16, so both PMOS bands start at column 28. At 24 sites the last usable column is 42, which leaves 15 columns in each PMOS band. The two pull-ups with their mirrors take 15 columns, since S1 and S2 cannot share a column. The two diodes of 6 columns share their VDD column, and the output pull-up then needs a break of its own, which makes 17 columns. Over both bands that makes 32 columns against 30, however the devices are split between them. So 24 sites needs shorter diodes, one-finger mirrors or a two-finger XMPI, and the runs above, made on the sizing with three fingers in XMN2 and four in XMN5, rule each of them out. A two-finger XMPI would also not be enough on its own. It gives the PMOS bands 34 columns, but of 300 floorplans that the study drew at 24 sites on that sizing, none routes (`engine/study/lsh_1_floors.py --sites 24 --floors 300 --rlimit 100000000 --device XMN2=3x0.63 --device XMN5=4x0.63 --device XMPI=2x0.84` gives 56 unsat and 244 that need more columns). Shorter diodes with five-finger XMN3 and XMN4 might hold at a high VDDL, but none of the 200 floorplans that the study drew for that sizing was sat at 24 sites (`engine/study/lsh_1_floors.py --sites 24 --floors 200 --rlimit 100000000 --device XMN2=3x0.63 --device XMN5=4x0.63 --device XMP5=1x0.30x0.64 --device XMP6=1x0.30x0.64`). With one-finger mirrors (`--corner ss --device XMN2=3x0.63 --device XMN5=4x0.63 --device XMP3=1x0.84 --device XMP4=1x0.84 --device XMN3=4x0.63 --device XMN4=4x0.63`) the schematic converts at no step from 1.32 V down, and Q1 sits 13% of VDD below its rail at DC.

XMN2 gave its third finger to XMN5, so the upper NMOS band keeps its 15 fingers, and the engine still proves 25 sites with 24 unsat.

The multi-finger mirrors and generators make S1, S2, M1 and M2 strap nets, each joined by a Metal2 strap over its band (*Layout model*, section Connections). Before the engine had straps, with a channel track for each such net, it routed none of the floorplans drawn for an earlier sizing (*Proof study on a flip-flop's transistor list*, section daxlate_lsh_1). The second VDDL column of XMPI takes the island's VDDL strap from the pin.

## Against the reference

The reference's figures are post-layout in a 0.18 um process with VDDH = 1.8 V (Section IV, Table I). Ours are from the runs above in SG13G2 with VDD = 1.2 V, on the schematic and on the seed-1 extraction of the layout of commit 0e07ce5. The seed-1 layout of ff9ff71 gives 0.272 V at tt and 0.406 V at ss (*On the extracted netlist*). The extracted delays at 0.30 V are from `python3 cells/daxlate_lsh_1/sizing/run.py --corner tt --netlist build/extracted/daxlate_lsh_1.spice`.

| figure | reference | daxlate_lsh_1, schematic | daxlate_lsh_1, extracted |
|---|---|---|---|
| lowest VDDL, typical corner, 1 MHz | 0.36 V | 0.258 V nominal | 0.272 V nominal |
| worst corner (slow devices, VDDL -10%, VDDH or VDD +10%, 0 C) | converts at 0.40 V | converts at 0.390 V nominal, every step from VDD down | converts at 0.408 V nominal, every step from VDD down, so not at 0.40 V |
| delay, typical corner, settled | 12 ns at VDDL = 0.45 V | 56.4 and 87.8 ns at 0.30 V | 88.5 and 132 ns at 0.30 V |
| static power, typical corner | 130 pW at VDDL = 0.4 V | 0.25 nA, about 0.30 nW | 0.24 nA, about 0.29 nW |
| area | 120.9 um2 active area | | 90.7 um2 cell area, 25 sites |

The low VDD is the main difference in the process. The pull-ups' gate drive and the window in which a generator and its pull-up are both on shrink with VDD, and the generators must finish their work within that window. That window is what the wiring of an earlier layout closed at a high VDDL at ss. The thin gate oxide of SG13G2 also leaks enough at 0 C to pull a held node, which a 0.18 um process with thicker oxide would not see, so our mirror ratio is higher than the held level alone at tt would need.
