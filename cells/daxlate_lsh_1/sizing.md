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

The held high node is kept up only by the mirror's idle current. At DC that is the leakage of the generator's Q-gated device (XMN3 or XMN4), scaled by the mirror ratio, against the leakage of the pull-down and the gate current of every device on the node. At the slow corner at 0 C the subthreshold leakage is so small that the thin-oxide gate current of the output inverter's NMOS matters. So the mirror has a high ratio, the output inverter's NMOS is drawn at the least finger width, and XMN3 and XMN4 have three fingers each for a larger idle current.

## Conditions and method

We sized the schematic with the kit's models (cornerMOSlv.lib, sections mos_tt and mos_ss) at the two corners of the architecture. The nominal VDDL is the specification's, 0.30 V at tt and 0.40 V at ss.

| corner | devices | VDD | VDDL applied at nominal | temperature |
|---|---|---|---|---|
| tt | typical | 1.20 V | 0.30 V | 25 C |
| ss | slow | 1.32 V | 0.36 V (0.9 of 0.40 V) | 0 C |

The runner and its decks are the ones of daxlate_lshc_1, described in its sizing note, with the nominal VDDL taken per corner. A is a 1 MHz square wave between 0 and VDDL, X drives 5 fF, and a step converts when X is past 10% or 90% of VDD 1 ns before each input edge and crosses VDD/2 exactly once for each of the four input edges. The crossing count fails a step whose X glitches, which the levels alone would pass. The sweep starts at VDD in 20 mV steps and the lowest working step is refined in 2 mV steps. Held levels and static current come from the DC point of each input state at the nominal VDDL, and the delays from the second period at the nominal VDDL.

The runner is `python3 cells/daxlate_lsh_1/sizing/run.py`, with the options `--corner`, `--device NAME=FINGERSxWIDTH[xLENGTH]` and `--netlist PATH` of the conventional shifter's runner.

## Sizes

m = 1 throughout, and every gate length lies on the layout's column grid of L = 0.13 + 0.51 k um.

| device | role | W (um) | L (um) | fingers | finger width (um) |
|---|---|---|---|---|---|
| XMPI | input inverter pull-up, on VDDL | 2.52 | 0.13 | 3 | 0.84 |
| XMNI | input inverter pull-down | 2.52 | 0.13 | 4 | 0.63 |
| XMN1 | pull-down of Q1, gate A | 2.52 | 0.13 | 4 | 0.63 |
| XMN2 | pull-down of Q2, gate AN | 2.52 | 0.13 | 4 | 0.63 |
| XMP1 | pull-up of Q1, gate Q2 | 0.30 | 0.13 | 1 | 0.30 |
| XMP2 | pull-up of Q2, gate Q1 | 0.30 | 0.13 | 1 | 0.30 |
| XMP3 | mirror feeding XMP1, gate G1 | 1.80 | 0.13 | 3 | 0.60 |
| XMP4 | mirror feeding XMP2, gate G2 | 1.80 | 0.13 | 3 | 0.60 |
| XMP5 | diode of the Q1 generator | 0.30 | 1.15 | 1 | 0.30 |
| XMP6 | diode of the Q2 generator | 0.30 | 1.15 | 1 | 0.30 |
| XMN3 | Q1 generator, gate Q2 | 1.89 | 0.13 | 3 | 0.63 |
| XMN4 | Q2 generator, gate Q1 | 1.89 | 0.13 | 3 | 0.63 |
| XMN5 | Q1 generator, gate AN | 2.52 | 0.13 | 4 | 0.63 |
| XMN6 | Q2 generator, gate A | 2.52 | 0.13 | 4 | 0.63 |
| XMPO | output pull-up | 0.30 | 0.13 | 1 | 0.30 |
| XMNO | output pull-down | 0.30 | 0.13 | 1 | 0.30 |

That is 31 NMOS fingers and 10 PMOS fingers besides the island's three.

The mirror ratio comes from a long, narrow diode against a short, wide mirror, (1.80/0.13) / (0.30/1.15), about 53 in strong inversion. A longer diode raises the ratio further, but its gate slows the mirror. The input inverter is strong because AN drives eight pull-down and generator fingers. With a one-finger inverter, AN still sits high for some tens of nanoseconds after A rises at the nominal VDDL. By then Q2 has risen, so the Q1 generator turns on again and X glitches. The crossing count catches that glitch.

## Results

All figures are from one run of `python3 cells/daxlate_lsh_1/sizing/run.py` on the committed schematic.

| figure | tt | ss |
|---|---|---|
| lowest nominal VDDL, 20 mV steps | 0.24 V | 0.40 V |
| lowest nominal VDDL, 2 mV refinement | 0.24 V | 0.392 V |
| first failing step | 0.22 V | 0.38 V |
| working steps below the first failure | 0 | 0 |
| converts at the nominal VDDL | yes | yes |
| worst held level, fraction of VDD | 0.0022 | 0.024 |
| static current, VDD and VDDL, worse state | 0.21 nA | 0.0071 nA |
| A rising to X rising at the nominal VDDL | 28.6 ns | 83.9 ns |
| A falling to X falling at the nominal VDDL | 69.9 ns | 385.5 ns |

Every step from VDD down to the lowest working step converts at both corners. The runner's crossing count found no glitch there. The slow corner meets its 0.40 V with 8 mV to spare, and X falls 385 ns after A there, which uses most of the 500 ns half period. The tt corner meets its 0.30 V with 60 mV to spare but misses the stretch figure of 0.20 V by 40 mV. The ss corner misses its stretch figure of 0.30 V by 100 mV.

In the worse state Q1 sits 2.4% of VDD below its rail at ss with A low, well inside the specification's 10%. So the cell has no keeper. The static current is at most 0.21 nA against the 2 nA limit.

## What decided the sizing

The mirrors and generators need more than one finger. We ran the schematic at ss with every stack device at one finger, XMP1 to XMP4 at 0.84 um and XMN3 to XMN6 at 0.63 um (`--corner ss --device XMP3=1x0.84 --device XMP4=1x0.84 --device XMP1=1x0.84 --device XMP2=1x0.84 --device XMN3=1x0.63 --device XMN4=1x0.63 --device XMN5=1x0.63 --device XMN6=1x0.63`). No step converts from 1.32 V down. With A low, Q1 sits 31% of VDD below its rail at DC and the cell draws 17.6 nA, because a one-finger mirror cannot hold Q1 against the pull-down's leakage and the loads' gate current.

With the one-finger input inverter of the conventional shifter (`--device XMPI=1x0.84 --device XMNI=1x0.63`), X glitches at low VDDL. At tt the steps fail from 0.38 V down, two steps below work again, and the lowest step of the unbroken range is 0.40 V. At ss it is 0.42 V. Neither corner converts at its nominal VDDL.

## Layout

The layout is not built. With more than one finger, S1, S2, M1 and M2 are no longer stack nets. Each then needs a stub and a track in a channel, besides A, AN, Q1, Q2, G1, G2 and X. The engine's channel model gives each net one track in a channel of three, with no dogleg and no Metal2 stub. Of 128 floorplans drawn at random, with each stack's two devices in one band, the engine routed none at 30 sites or at 36 sites (*Proof study on a flip-flop's transistor list*, section daxlate_lsh_1). A sizing with one-finger stacks would need fewer tracks, but it does not convert at ss, as above. The band columns alone need at least 27 sites in every one of those floorplans, past the 24 sites that the cell may take, because the two long diodes and the three-finger mirrors fill the PMOS bands. The layout waits for the routing that the flip-flop engine brings, and signoff/pending holds it.

## Against the reference

The reference's figures are post-layout in a 0.18 um process with VDDH = 1.8 V (Section IV, Table I). Ours are schematic-level in SG13G2 with VDD = 1.2 V.

| figure | reference | daxlate_lsh_1 |
|---|---|---|
| lowest VDDL, typical corner, 1 MHz | 0.36 V | 0.24 V nominal |
| worst corner | converts at 0.40 V (slow devices, VDDL -10%, VDDH +10%, 0 C) | converts at 0.40 V nominal (the same construction) |
| delay | 12 ns at VDDL = 0.45 V, typical | 28.6 and 69.9 ns at 0.30 V, tt |
| static power | 130 pW at 0.4 V and 1.8 V | 0.21 nA at 1.2 V, about 0.25 nW, tt |
| area | 120.9 um2 active area | no layout yet |

The low VDD is the main difference in the process. The pull-ups' gate drive and the window in which a generator and its pull-up are both on shrink with VDD, and the generators must finish their work within that window. The thin gate oxide of SG13G2 also leaks enough at 0 C to pull a held node, which a 0.18 um process with thicker oxide would not see, so our mirror ratio is higher than the held level alone at tt would need.
