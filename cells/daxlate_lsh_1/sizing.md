# daxlate_lsh_1 sizing

## Design

daxlate_lsh_1 is the contention-free level shifter of Fig. 2(a) in "A Low-Power Subthreshold to Above-Threshold Voltage Level Shifter" (Hosseini, Saberi and Lotfi, Section II), the cell that the library exists for. An inverter on VDDL makes AN from A. XMN1, driven by A, pulls Q1 down, and XMN2, driven by AN, pulls Q2 down. The cross-coupled pull-ups XMP1 and XMP2 are fed through XMP3 and XMP4, which mirror the current of the diodes XMP5 and XMP6. An inverter on VDD drives X from Q1, so X follows A at VDD levels. The devices keep the reference's names with the X prefix of a subcircuit instance.

| port | direction | supply | function |
|---|---|---|---|
| A | input | VDDL | swings between 0 and VDDL, driven by a CMOS gate on VDDL such as a kit cell |
| X | output | VDD | X = A |
| VDD | supply | | pull-ups, mirrors, generators and output inverter |
| VDDL | supply | | input inverter and its NWell island |
| VSS | ground | | |

The internal nodes are AN, Q1 and Q2, the mirror gates G1 and G2, the mirror outputs S1 and S2, the generator stack nodes M1 and M2, and the keeper's node K.

Four changes to the reference's circuit let the cell convert at 0.40 V at the slow corner with margin on every layout and leave X at a rail once its VDDL island is switched off. Each is within the reference's scheme of two current generators that feed the pull-ups only while a transition needs them.

| change | devices | why |
|---|---|---|
| the Q1 generator's stack is reordered, and its lower device is gated by X in place of Q2 | XMN5 at G1 with its gate on AN, XMN3 at VSS with its gate on X | M1 stays at 0 V while A is high, and the generator runs until X has fallen |
| an idle leaker on each mirror gate | XMNL1 from G1 and XMNL2 from G2 to VSS, gates on VSS | the idle current that holds a high node, which the reordered stack no longer gives |
| the Q2 generator keeps the reference's order with a one-finger XMN4 | XMN4 at G2 with its gate on Q1, XMN6 at VSS with its gate on A | A's edges couple into M2 rather than G2, and XMN4 loads Q1 little |
| a keeper of Q1 | XMNK1 from Q1 to K, gated by X, and XMNK2 from K to AN, gated by Q1 | holds Q1 low once the island is off, and conducts at no other time |

## How it converts

Each pull-up draws current only while its generator runs. The generator XMP6, XMN4 and XMN6 conducts while A is high and Q1 is still high, and XMP4 mirrors its current into XMP2, which charges Q2. The generator XMP5, XMN5 and XMN3 conducts while AN is high and X is still high, that is while A is low and Q1 has not yet passed the output inverter's threshold, and XMP3 mirrors its current into XMP1, which charges Q1 once Q2 has fallen. When A rises, XMN1 pulls Q1 down against XMP1, whose mirror carries only the idle current because X is low and its generator is off.

The falling edge after a long hold with A high sets the lowest VDDL at the slow corner. It runs in three steps. At 0.384 V on the seed-1 layout AN takes about 230 ns to rise to 0.31 V through XMPI on a 0.35 V supply, XMN2 then takes about 160 ns to pull Q2 down by the threshold of XMP1, and XMP3 and XMP1 then charge Q1 past the output inverter's threshold in about 90 ns. In the reference's order XMN5 sat at VSS and the Q2-gated device at G1, so a hold with A high charged M1 to about 1.1 V, and XMN5 had to pull it down before G1 could follow, which cost about 175 ns of 427 ns at 0.40 V in the earlier sizing. With XMN5 at G1 and XMN3 at VSS, M1 stays at 0 V during that hold. XMN3 takes its gate from X because Q2 falls early in the edge, and a Q2-gated device at VSS turned the generator off before Q1 had risen. With XMN3 gated by Q2 the cell converted at no step from 0.41 V down on the stand-in (below).

While a node is held, its mirror carries the idle current of its generator times the mirror ratio, (2.52/0.13)/(0.30/0.64) or about 41 for XMP3 and 28 for XMP4. With A low, XMN3 at VSS is off, but its drain sees only M1, about 0.33 V, and its leakage is far below that of the reference's order. XMNL1 leaks from G1 to VSS in its place. XMNL2 does the same for G2, so that XMN4 can have one finger, and it keeps Q2 high once the island is off. The held levels are at most 6.3% of VDD on every layout at ss (*On the extracted netlist*).

The rising edge is the other limit near the bottom. XMN1 pulls Q1 down while XMP1 stays on until Q2 rises, and XMP3 still carries current if G1 has not recovered from the falling edge. AN must also fall quickly when A rises. If AN is still high when X rises, XMN5 and XMN3 are both on and the Q1 generator starts again, which the crossing count catches as a glitch on X. A slow linear ramp straight at A does this. At tt, A ramped over 10 us makes X rise, fall back and rise again (our run on the seed-1 extraction at commit e4cfefb, with VDDL at 0.40 V and 5 fF at X, where a 6 us ramp gave one clean edge). XMNI has five fingers so that AN falls quickly. An earlier keeper needed them (*With the island off*), and the committed cell keeps them, since its floorplan routes at every seed with them.

## With the island off

When VDDL ramps to 0 V, A and AN both end at 0 V, so neither pull-down works and only leakage would hold Q1. In the reference's circuit Q1 settled where the off currents balance, and the output inverter drew current with X off its rail (*Design review of the daxlate plan*, row 30). Without the keeper our circuit did the same on the schematic. X stayed near its rail, but Q1 sat part way up and the cell drew 225 nA at tt and 869 nA at ss with A following VDDL down.

XMNK1 and XMNK2 conduct only while X is high and Q1 is a threshold above AN. While X is high, K follows Q1 and XMNK2, with its gate on Q1, is a diode from Q1 to AN. With the island off and A having been high, X is high and the keeper holds Q1 a threshold above 0 V, so X stays at VDD at tt. At ss the keeper's threshold lies close to the output inverter's, and on the seed-1 layout Q1 creeps past it and X falls to VSS some milliseconds after the ramp, passing mid-rail (*On the extracted netlist*). In use the keeper never conducts. With A low, X is low and XMNK1 is off, and XMNK2, whose gate Q1 is then high, holds K at AN. With A high, Q1 is low. On a falling edge AN is high, so the keeper would act only above AN plus a threshold, which is above the output inverter's threshold.

The seed-7 layout is the one on which Q1 stops part way up once X has fallen, and misses both rows (*On the extracted netlist*). With A following VDDL down at ss, Q1 crept up from 0 V to 0.27 V over 1.5 ms after the ramp and to 0.43 V by 2 ms, X fell at about 2.2 ms, and Q1 then settled at 0.75 V with 1.03 uA through the output inverter, since the keeper does nothing while X is low. That is from copies of the island_off deck with the trapezoidal rule, because ngspice stopped the bench's own run on a time step too small at AN, 2.0 ms after the ramp. A keeper that also holds Q1 high while X is low is the next change, and we have not tried it.

K joins only the two devices' facing diffusion and takes no router track. We tried two other orders of a diode and a switch first.

| keeper | ss vddl_min, stand-in | what decided |
|---|---|---|
| switch gated by X at Q1, diode-connected device (gate on K) to AN | 0.386 V | K needs a track, and no floorplan with it routed at every seed (*Width against margin*) |
| diode-connected device (gate on Q1) at Q1, switch gated by X at AN | 0.402 V with a three-finger XMNI, 0.388 V with five | K floats up to about 1.1 V while A is low and shares that charge with AN when X rises, which lifted AN by 80 mV at 0.390 V and restarted the Q1 generator. With five fingers in XMNI its layouts converted down to 0.384 to 0.386 V at ss at all five seeds, but ngspice stopped on a time step too small at AN in the tt sweep of the schematic, and at G1 in the ss static run of the seed-42 layout |
| switch gated by X at Q1, XMNK2 gated by Q1 to AN (committed) | 0.386 V | K is held at AN while X is low, so nothing is shared, and ngspice ran every bench |

The stand-in figures are from the schematic with the wiring capacitors of a 32-site layout for the first two rows and of the seed-1 layout of the second row's cell for the last.

## Conditions and method

We sized the schematic with the kit's models (cornerMOSlv.lib, sections mos_tt and mos_ss) at the two corners of the architecture. The nominal VDDL is the specification's, 0.30 V at tt and 0.40 V at ss.

| corner | devices | VDD | VDDL applied at nominal | temperature |
|---|---|---|---|---|
| tt | typical | 1.20 V | 0.30 V | 25 C |
| ss | slow | 1.32 V | 0.36 V (0.9 of 0.40 V) | 0 C |

The runner and its decks are the ones of daxlate_lshc_1, described in its sizing note and in *Shifter benches*, with the nominal VDDL taken per corner. The sweep judges the first two edges from the DC point with A low and from the DC point with A high, and the settled steady state of 14 periods, and refines the lowest working step in 2 mV steps. The static figures come from each input state reached by an edge and left to settle, and the island_off figures from VDDL ramped to 0 V over 10 us with A held low and with A following it down, each judged 1 ms after the ramp and once settled.

The runner is `python3 cells/daxlate_lsh_1/sizing/run.py`, with the options `--corner`, `--device NAME=FINGERSxWIDTH[xLENGTH]`, `--netlist PATH` and `--island-off`.

While choosing the circuit we ran many candidates, so we used a quicker search of our own for vddl_min at ss. It bisects on the 2 mV grid between 0.37 and 0.41 V (0.34 to 0.42 V in the early runs) and judges each step with the runner's own decks and decisions, the first edges from both DC points and then the 14-period steady state. It assumes one working range, which the full sweeps of the final cell bear out. Most candidates ran on a stand-in for a layout, the schematic with the wiring capacitors of an extraction added to it. The first stand-in took the 74 capacitors of the seed-1 extraction of the earlier 25-site cell, and the later ones those of a layout of the new circuit. For two candidates the stand-in with the capacitors of the candidate's own seed-1 layout gave the figure of that layout's extraction, 0.386 V and 0.384 V.

## Sizes

m = 1 throughout, and every gate length lies on the layout's column grid of L = 0.13 + 0.51 k um.

| device | role | W (um) | L (um) | fingers | finger width (um) |
|---|---|---|---|---|---|
| XMPI | input inverter pull-up, on VDDL | 5.88 | 0.13 | 7 | 0.84 |
| XMNI | input inverter pull-down | 3.15 | 0.13 | 5 | 0.63 |
| XMN1 | pull-down of Q1, gate A | 3.15 | 0.13 | 5 | 0.63 |
| XMN2 | pull-down of Q2, gate AN | 3.15 | 0.13 | 5 | 0.63 |
| XMP1 | pull-up of Q1, gate Q2 | 0.84 | 0.13 | 1 | 0.84 |
| XMP2 | pull-up of Q2, gate Q1 | 0.84 | 0.13 | 1 | 0.84 |
| XMP3 | mirror feeding XMP1, gate G1 | 2.52 | 0.13 | 3 | 0.84 |
| XMP4 | mirror feeding XMP2, gate G2 | 1.68 | 0.13 | 2 | 0.84 |
| XMP5 | diode of the Q1 generator | 0.30 | 0.64 | 1 | 0.30 |
| XMP6 | diode of the Q2 generator | 0.30 | 0.64 | 1 | 0.30 |
| XMN5 | Q1 generator at G1, gate AN | 2.52 | 0.13 | 4 | 0.63 |
| XMN3 | Q1 generator at VSS, gate X | 0.63 | 0.13 | 1 | 0.63 |
| XMN4 | Q2 generator at G2, gate Q1 | 0.63 | 0.13 | 1 | 0.63 |
| XMN6 | Q2 generator at VSS, gate A | 1.26 | 0.13 | 2 | 0.63 |
| XMNL1 | idle leaker of G1, gate VSS | 1.89 | 0.13 | 3 | 0.63 |
| XMNL2 | idle leaker of G2, gate VSS | 1.89 | 0.13 | 3 | 0.63 |
| XMNK1 | keeper switch from Q1, gate X | 0.30 | 0.13 | 1 | 0.30 |
| XMNK2 | keeper device to AN, gate Q1 | 0.30 | 0.13 | 1 | 0.30 |
| XMPO | output pull-up | 0.30 | 0.13 | 1 | 0.30 |
| XMNO | output pull-down | 0.30 | 0.13 | 1 | 0.30 |

The input inverter, the pull-downs and the Q1 generator carry the falling edge and are large. The seven-finger XMPI raises AN on a 0.36 V supply against the gates of XMN2 and XMN5 and 6.5 fF of wiring, and the five-finger XMNI brings it down again before X rises. The Q2 generator is small, since X does not wait for it. The output inverter and XMN4 keep the least sizes, because Q1 is the heaviest node and the output NMOS's gate current loads it at 0 C. Each pull-up shares its source column with its mirror at the pull-up's width of 0.84 um.

## Results

These figures are from one run of `python3 cells/daxlate_lsh_1/sizing/run.py` and one of `python3 cells/daxlate_lsh_1/sizing/run.py --island-off` on the committed schematic.

| figure | tt | ss |
|---|---|---|
| lowest nominal VDDL, 20 mV steps, first edges | 0.24 V | 0.38 V |
| lowest nominal VDDL, 2 mV refinement | 0.226 V | 0.370 V |
| first failing step | 0.22 V | 0.36 V |
| working steps below the first failure | 0 | 0 |
| converts at the nominal VDDL | yes | yes |
| worst held level, fraction of VDD | 0.0036 | 0.0619 |
| static current, VDD and VDDL, worse state | 0.388 nA | 0.0237 nA |
| A rising to X rising, settled | 43.8 ns | 149.0 ns |
| A falling to X falling, settled | 45.7 ns | 194.3 ns |
| A falling to X falling, first edge after A high at DC | 44.9 ns | 225.4 ns |
| island off, X's distance from the nearer rail, fraction of VDD | 8.9e-07 | 9.5e-07 |
| island off, current from VDD | 0.43 nA | 0.17 nA |

## On the extracted netlist

signoff extracts the layout's netlist with wiring capacitance, after matching it to the schematic. The engine laid out the committed schematic and floorplan of commit 05311fd at all five fixed seeds, with the arguments that `make` and `make SEED=N build/seed/N/gds/daxlate_lsh_1.gds` give it, in a copy of the project, and we ran `signoff extract signoff/daxlate.toml daxlate_lsh_1` on each, with `-D gds=` the seed's folder for the seeds other than 1. Each extraction then went through `python3 cells/daxlate_lsh_1/sizing/run.py --netlist build/extracted/daxlate_lsh_1.spice` and the same with `--island-off`. The held level is the worse of Q1 and Q2 in the worse state, the static current the worse state's from VDD and VDDL, and the island_off figures the worse of the two cases and of the two times.

| seed | vddl_min, tt | vddl_min, ss | held level, tt | held level, ss | static current, tt | static current, ss | island_off level, tt | island_off level, ss | island_off current, tt | island_off current, ss |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.240 V | 0.384 V | 0.0035 | 0.063 | 0.38 nA | 0.022 nA | 8.3e-07 | 6.7e-07 | 0.41 nA | 0.12 nA |
| 2 | 0.240 V | 0.386 V | 0.0035 | 0.063 | 0.38 nA | 0.022 nA | 8.3e-07 | 6.2e-07 | 0.41 nA | 0.11 nA |
| 7 | 0.238 V | 0.384 V | 0.0035 | 0.063 | 0.38 nA | 0.022 nA | 8.3e-07 | run stopped | 0.41 nA | run stopped |
| 42 | 0.242 V | 0.386 V | 0.0035 | 0.063 | 0.38 nA | 0.022 nA | 8.3e-07 | 5.9e-07 | 0.41 nA | 0.11 nA |
| 1234 | 0.240 V | 0.384 V | 0.0035 | 0.063 | 0.38 nA | 0.022 nA | 8.3e-07 | 6.9e-07 | 0.41 nA | 0.13 nA |

The cell converts at the specification's 0.40 V at ss with 14 to 16 mV to spare on the 2 mV grid on every layout, and at 0.30 V at tt with 58 mV or more. The five layouts differ by 2 mV at ss and 4 mV at tt. The held level and the static current are met at both corners on every layout. The worst held level is Q2's with A high at ss, 6.3% of VDD, and the static current is at most 0.38 nA. Once the island is off, X stays within 1e-6 of VDD of a rail and the cell draws at most 0.41 nA from VDD at tt on every layout and at ss on four of them. On the seed-1 layout at ss, with A following VDDL down, X falls from VDD to VSS between the two times, passing mid-rail, which neither time sees. The runner's island_off run on the seed-1 extraction at commit e4cfefb, whose engine, floorplan and schematic are those of 05311fd, shows X falling between 2.05 and 2.13 ms after the ramp.

On the seed-7 layout the island_off run at ss did not finish. ngspice stopped on a time step too small at AN 2.0 ms after the ramp, in the case with A following VDDL down, and a run that cannot finish fails. Copies of the deck with the trapezoidal rule show why (*With the island off*). X falls about 2.2 ms after the ramp, and the cell then draws 1.03 uA with Q1 at 0.75 V, which misses both island_off rows. The same copies give 0.10 to 0.12 nA with X at a rail on the layouts of seeds 2, 42 and 1234, as the bench does. So the seed-7 island_off rows at ss stand as a miss.

On the seed-1 layout the settled delays at the nominal VDDL are 60.3 ns rising and 62.7 ns falling at tt and 0.30 V, and 222 ns rising and 274 ns falling at ss and 0.40 V, where the first fall after a hold with A high takes 318 ns.

## Width against margin

The new devices and the larger input inverter made the cell wider and its routing harder. The engine must find the width, prove one site less unsat, and route every other seed at that width and at seed 1's count of blocked router tracks within the rlimit of 1,000 million that the Makefile gives the cell. Each candidate below was laid out in a copy of the project with its own floorplan, by the engine as `make` runs it, and at the other seeds as `make SEED=N` runs it. Its figures are from our bisection on the extraction of each layout that routed. The candidates differ from the committed cell as the first column says.

| candidate | floorplan | sites | seeds that routed | ss vddl_min, extracted |
|---|---|---|---|---|
| diodes of L = 1.15 um, keeper with a diode-connected XMNK2, XMNI of two fingers, leakers of five fingers | upper row XMN1, XMN2 and the Q1 generator with its mirror, diode and pull-up, lower row the rest | 32 at seed 1, unknown at 29 to 31, so the build stops | 1, laid out at 32 sites | 0.392 V, failing at 0.390 V on a glitch in the steady state |
| diodes of L = 1.15 um, keeper with a diode-connected XMNK2, XMNI of three fingers | the devices gated by A in the lower row, the keeper in the upper | 29, proven by the relaxation | 1, unknown at 2, 7 and 42 | 0.386 V |
| diodes of L = 1.15 um, keeper with its diode at Q1 and its switch at AN | as the first | 29, proven by the relaxation | 1 and 2, unknown at 7 and 42 | 0.384 V at both |
| diodes of L = 1.15 um, keeper with its diode at Q1 and its switch at AN | committed | 29, proven by the relaxation | 1, 2 and 42, unknown at 7 and 1234 | not extracted |
| keeper with its diode at Q1 and its switch at AN (commit c4ac615) | committed | 28, proven by the relaxation | all five | 0.386 V at seeds 1, 2, 7 and 1234 from the runner, 0.384 V at seed 42 from our bisection, where the runner's ss static run stopped |
| keeper with a diode-connected XMNK2 | committed | unknown at 28 | none | not extracted |
| committed | committed | 28, proven by the relaxation | all five | *On the extracted netlist* |

Shorter diodes cost about 2 mV at ss on the stand-in (0.386 V against 0.384 V) and gave the cell a site back and enough freedom in its bands that every seed routed. A track for K took that freedom away again, which decided the keeper's order. The committed cell is 28 sites, 13.44 by 7.56 um or 101.6 um2, three sites over the earlier 25. The committed floorplan keeps G1 in the upper channel and A in the lower one. The relaxation refutes 27 sites on the strip of the upper PMOS band, and the committed layouts used 506 to 981 million of the rlimit at 28 sites (seeds 1 and 7), so any change to the cell's devices or to the engine can leave a seed unrouted.

## What decided the sizing

We started from the measured candidate of the earlier sizing, both generators reordered with XMN3 gated by X and five-finger leakers, which gave 0.388 V at ss on the schematic and 0.404 V on the stand-in of the 25-site layout. Its limit was the falling edge, both the first after a hold with A high and the one after a rise. The table shows the steps that gained most, each a run of our bisection at ss on that stand-in.

| sizing | stand-in, ss |
|---|---|
| measured candidate of the earlier sizing | 0.404 V |
| Q2 generator in the reference's order, XMN4 of five fingers, no XMNL2 | 0.406 V |
| and three-finger XMN2, five-finger XMPI | 0.392 V |
| and five-finger XMN1, three-finger XMNI, four-finger XMN2 | 0.390 V |
| and seven-finger XMPI | 0.386 V |
| and five-finger XMN2, three-finger XMN5 | 0.388 V |
| and XMN4 of one finger, XMNL2, two-finger XMN6 | 0.386 V |
| and the keeper, switch at Q1 | 0.388 V |
| coordinate search from there, one finger up or down in 15 devices | 0.384 V |

The coordinate search took XMP3 to three fingers, XMN5 to four and XMNI back to two, and then found no single change that gained. The last rows fit the 2 mV grid by less than a step each, so we read them with the worst delay at the lowest working step too. The rest of the sizing followed the layouts (*Width against margin*). On the extraction of the first 32-site layout the cell failed at 0.390 V on a glitch, the rising edge restarting the Q1 generator while AN was still high, and XMNI went to three fingers and then, with the keeper's diode at Q1, to five. The leakers went to three fingers, which still held the nodes within 3.1% of VDD at ss on the stand-in of the 32-site layout, and saved eight NMOS columns.

What did not work:

- XMN3 gated by Q2 at VSS, as the reference gates it. No step converted from 0.41 V down on the stand-in of the 29-site layout, because the generator stops as soon as Q2 falls.
- No leaker on G1, with XMN3 of three or five fingers in its place. The held level at ss was 13% and 11% of VDD on the stand-in.
- No leaker on G2, with XMN4 of one or three fingers. At ss the held level was 18% of VDD with one finger, and with three, the cell drew 5.0 nA from VDD once the island was off with A following VDDL down.
- No keeper. On the schematic X stayed near its rail once the island was off, but Q1 sat part way up and the output inverter drew 225 nA at tt and 869 nA at ss.
- The keeper switched by Q2 in place of X. It converted down to 0.388 V on the stand-in, but ngspice stopped on a time step too small at AN in the island_off run at ss.
- A two-finger XMP3 (0.388 V on the stand-in of the 29-site layout) and a five- or six-finger XMPI (0.392 and 0.388 V on the stand-in of the 32-site layout, against 0.386 V with seven).

## Layout

The engine proves the layout minimal at 28 sites, 13.44 by 7.56 um or 101.6 um2, with 27 sites refuted by the relaxation on the strip of the upper PMOS band (the engine's report at seed 1). That is three sites over the earlier cell and four over the 24 that the cell may take. The seven-finger XMPI ends the island at column 24, and both PMOS bands start after it. The upper PMOS band holds XMP3, XMP1 and the diode XMP5, and the lower one XMPO, the diode XMP6, XMP4 and XMP2. The two leakers tie their gates to a VSS column of their own, as *Layout model*, section Tied gates, describes.

The floorplan puts XMPI, XMNI, XMN1 and XMN6 in the lower row, so that A stays in the lower channel, and the Q1 generator with its mirror, diode, leaker and pull-up in the upper row, so that G1 stays in the upper one. The keeper goes with the output inverter in the lower row. Q1, Q2, AN and X cross between the channels.

## Against the reference

The reference's figures are post-layout in a 0.18 um process with VDDH = 1.8 V (Section IV, Table I). Ours are from the runs above in SG13G2 with VDD = 1.2 V, on the schematic and on the seed-1 extraction of the layout of commit 05311fd.

| figure | reference | daxlate_lsh_1, schematic | daxlate_lsh_1, extracted |
|---|---|---|---|
| lowest VDDL, typical corner, 1 MHz | 0.36 V | 0.226 V nominal | 0.240 V nominal |
| worst corner (slow devices, VDDL -10%, VDDH or VDD +10%, 0 C) | converts at 0.40 V | converts at 0.370 V nominal, every step from VDD down | converts at 0.384 V nominal, every step from VDD down |
| delay, typical corner, settled | 12 ns at VDDL = 0.45 V | 43.8 and 45.7 ns at 0.30 V | 60.3 and 62.7 ns at 0.30 V |
| static power, typical corner | 130 pW at VDDL = 0.4 V | 0.39 nA, about 0.47 nW | 0.38 nA, about 0.46 nW |
| area | 120.9 um2 active area | | 101.6 um2 cell area, 28 sites |

The low VDD is the main difference in the process. The pull-ups' gate drive and the window in which a generator and its pull-up are both on shrink with VDD. The thin gate oxide of SG13G2 also leaks enough at 0 C to pull a held node, which a 0.18 um process with thicker oxide would not see, so the idle current that holds a node needs its own leakers here. The reference's cell has no keeper.
