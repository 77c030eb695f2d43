# daxlate_lshc_1 sizing

## Design

daxlate_lshc_1 is the conventional cross-coupled level shifter of Fig. 1(a) in "A Low-Power Subthreshold to Above-Threshold Voltage Level Shifter" (Hosseini, Saberi and Lotfi, Section I), with one device added so that it holds its output once its VDDL island is switched off. It is the library's reference, against which the contention-free daxlate_lsh_1 is measured. An inverter on VDDL makes AN from A. XMN1, driven by A, pulls Q1 down, and XMN2, driven by AN, pulls Q2 down. XMP1 and XMP2 are the cross-coupled pull-ups from VDD. An inverter on VDD drives X from Q1, so X follows A at VDD levels. XMN3, gated by Q2, joins Q1 to AN, and it is not part of the reference's circuit.

| port | direction | supply | function |
|---|---|---|---|
| A | input | VDDL | swings between 0 and VDDL |
| X | output | VDD | X = A |
| VDD | supply | | pull-ups and output inverter |
| VDDL | supply | | input inverter and its NWell island |
| VSS | ground | | |

The internal nodes are AN, Q1 and Q2.

## How it converts

When A rises, XMN1 has to pull Q1 down against XMP1, which is fully on because its gate Q2 is still low. Once Q1 has fallen far enough, XMP2 charges Q2, XMP1 turns off and the latch flips. Falling A works the same way through AN, XMN2 and XMP2. Section III of the reference reduces this to the condition G_mN1(VDDL - V_tN1) > G_mP1 VDDH, so a weak pull-up and a strong pull-down let the cell work at a lower VDDL. In either stable state no path conducts and the cell draws only leakage.

XMN3 is off while A is low, since its gate Q2 is then at VSS and AN stands at VDDL. While A is high, Q2 is at VDD and XMN3 joins Q1 to AN, which is then at VSS as well, so it carries no current. On a rising edge it turns on only once Q2 has risen, after the latch has flipped. On a falling edge it is still on as AN rises, so it lifts Q1 with AN while XMN2 pulls Q2 down. That helps the falling edge, as the results below show.

The first sizing made the pull-ups weak only by their width, with every gate 0.13 um long, and needed 48 pull-down fingers on each side and 59 sites. This sizing makes them weak by their length instead. A long pull-up costs a few diffusion columns in a PMOS band, while each pull-down finger it saves is 0.63 um of NMOS.

## With the island off

When the VDDL island is switched off, A and AN both end at 0 V and neither pull-down is driven. If A was low, Q1 stays at VDD through XMP1, which is on, and X stays low. If A was high and follows VDDL down, Q1 was low, and without XMN3 only leakage holds it there. The island_off bench of *Shifter benches* found that the cell without XMN3, on its seed-1 layout of ff9ff71, then let Q1 rise to 0.74 V at ss. X passed mid-rail near 2 ms and settled at VSS, while the output inverter drew 1223 nA from VDD. At tt it held X high and drew 1.89 nA, just inside the limit of 2 nA.

XMN3 holds Q1 at AN in that state. Q2 stays at VDD through XMP2 as long as Q1 is low, so XMN3 stays fully on, and AN sits near VSS through the input inverter, whose supply and gate are then both at 0 V. In the schematic runs of the results below, Q1 settles at 0.039 V at tt and 0.13 V at ss, and X stays high. With A held low, Q2 drifts up once XMN2 is no longer driven, to 0.072 V at tt and 0.29 V at ss. XMN3 then leaks a little from Q1 to AN, which XMP1 easily makes up, and the current stays below the cell's static current at both corners.

AN is the right node to return Q1 to, because it is low exactly when Q1 should be low, and it goes low when the island goes off. A device from Q1 to VSS would have to be turned off on every falling edge, and one from Q1 to A would find A high whenever Q1 is low. Q2 and X both say that Q1 should be low. We gate XMN3 by Q2, because channel 1, between p1 and n1, already carries Q1, Q2 and AN for XMN2 and XMP2, so XMN3 goes beside XMN2 without another net in that channel. The variants gated by X, and the others that we tried, are listed at the end.

## Conditions and method

We sized the schematic with the kit's models (cornerMOSlv.lib, sections mos_tt and mos_ss) at the two corners of the architecture, with the cell's own nominal VDDL of 0.60 V.

| corner | devices | VDD | VDDL applied at nominal | temperature |
|---|---|---|---|---|
| tt | typical | 1.20 V | 0.60 V | 25 C |
| ss | slow | 1.32 V | 0.54 V (0.9 of 0.60 V) | 0 C |

A is a 1 MHz square wave between 0 and VDDL with 100 ps edges, and X drives 5 fF. A step converts in two regimes, as *Shifter benches* describes in full. From the DC point with A low and from the DC point with A high, the first two edges must each move X across VDD/2 exactly once and past 90% or 10% of VDD 1 ns before the next input edge. In a run of 14 periods from the DC point with A low, every edge must do the same, and the delay of each sense must have settled by the end. A glitch fails the step, since X then crosses VDD/2 more than once after an edge.

The sweep starts with a nominal VDDL equal to the corner's VDD and steps down by 20 mV to 0.10 V, judging the first edges at each step. It starts at VDD because some sizings of the contention-free shifter fail at a higher VDDL and still work lower down, and a sweep that starts near the target would miss that failure. The steady state is judged from the bottom of that range upward until it converts, and a second pass in 2 mV steps below that step judges both regimes at each step until the first one fails. So every step from VDD down to the lowest working step converts its first edges, and the lowest steps also converge to a periodic steady state that converts. All VDDL figures are nominal, so at ss the applied supply is 0.9 of the value shown. The runner also prints the first failing step and the number of working steps below it. That number was 0 in every run of this note.

The static bench reaches each input state by an edge at the nominal VDDL and leaves it until it has settled. The static current is the sum of the currents drawn from VDD and VDDL. The held level of Q1 or Q2 is its distance from the rail it should sit on, as a fraction of VDD. The island_off bench ramps VDDL to 0 V over 10 us, with A held low or following VDDL down from high, and gives X's distance from the nearer rail as a fraction of VDD and the current from VDD, each the worse of 1 ms after the ramp and the settled state. *Shifter benches* gives both benches and their settling rule.

The delays run from 50% of VDDL on A to 50% of VDD on X, for the rising and the falling edge of A apart. The settled delays come from the last period of the steady-state run at the nominal VDDL, and the first falling delay from the run that starts with A high at DC.

The runner `python3 cells/daxlate_lshc_1/sizing/run.py` runs the decks in cells/shifter_sizing/, which both shifters share, one ngspice process a corner at a time with one thread each, and works in build/sizing/daxlate_lshc_1/. It runs the sweep and the static bench, and with `--island-off` the island_off bench alone. Its option `--device NAME=FINGERSxWIDTH` runs a copy of the schematic with one device resized, and `--device NAME=FINGERSxWIDTHxLENGTH` also sets its gate length, which must lie on the layout's column grid of L = 0.13 + 0.51 k um, up to 4.21 um. `--netlist PATH` runs another netlist of the cell, and `--corner` limits the run to one corner. The runner exits non-zero when a deck errors, a figure is missing or the cell does not convert at 0.60 V.

## Sizes

The gate lengths lie on the layout's column grid and m = 1 throughout.

| device | role | W (um) | L (um) | fingers | finger width (um) |
|---|---|---|---|---|---|
| XMPI | input inverter pull-up, on VDDL | 0.84 | 0.13 | 1 | 0.84 |
| XMNI | input inverter pull-down | 0.63 | 0.13 | 1 | 0.63 |
| XMN1 | pull-down of Q1, gate A | 3.15 | 0.13 | 5 | 0.63 |
| XMN2 | pull-down of Q2, gate AN | 3.15 | 0.13 | 5 | 0.63 |
| XMN3 | joins Q1 to AN, gate Q2 | 0.30 | 0.13 | 1 | 0.30 |
| XMP1 | pull-up of Q1, gate Q2 | 0.30 | 1.66 | 1 | 0.30 |
| XMP2 | pull-up of Q2, gate Q1 | 0.30 | 1.66 | 1 | 0.30 |
| XMPO | output pull-up | 0.30 | 0.13 | 1 | 0.30 |
| XMNO | output pull-down | 0.63 | 0.13 | 1 | 0.63 |

XMN3 is the smallest device that the layout allows. It only has to carry leakage, and the narrowest gate puts the least load on Q2, which the weak XMP2 charges on the rising edge. At 0.63 um it gives the same lowest VDDL at both corners and a slower rising edge at ss (7.31 ns against 6.77 ns), in the runs of the last section.

The pull-up length is set by the layout. At 20 sites each PMOS band has 11 diffusion and gate columns. A finger of L = 0.13 + 0.51 k um takes 2 (k + 1) columns and a device one more, so a one-finger pull-up of 1.66 um (k = 3) takes 9 columns and one of 2.17 um takes 11. XMP1 and XMP2 go in different bands, and XMPO, three columns, shares a band and its VDD column with one of them. That band then holds 3 + 9 - 1 = 11 columns with a 1.66 um pull-up, and 1.66 um is the longest pull-up that fits beside XMPO. Two devices share a diffusion column only with equal finger widths, so XMPO is drawn at the pull-up's 0.30 um.

The pull-ups use the smallest finger the layout allows, because every bit of pull-up strength has to be paid for in pull-down. The pull-downs use the widest NMOS finger, which gives the most current for a given band length, and five fingers is the fewest that meet the margin against 1.66 um pull-ups. With XMN3 in place, four fingers give 0.582 V at ss (`python3 cells/daxlate_lshc_1/sizing/run.py --corner ss --device XMN1=4x0.63 --device XMN2=4x0.63`), 10 mV above five fingers. We kept five, since the PMOS bands set the cell's width and the fifth finger keeps the margin that the cell had. XMNI and XMNO share the pull-downs' finger width, so they can share VSS diffusions with them. XMPI stays one finger at the PMOS limit of 0.84 um on its own VDDL island. The inverters hardly affect conversion, as the runs before XMN3 below show.

## Layout

XMN3 goes in band n1 beside XMN2, with columns of its own, since it shares no diffusion net with XMN2. The engine routes the cell in its Metal1 tier at 20 sites, 9.60 by 7.56 um or 72.6 um2, with no blocked router tracks, and the relaxation proves 19 sites unsat (build/place/daxlate_lshc_1.report from `make`). The other four seeds route in the Metal1 tier at the same width. So the added device costs no width. That is 1.38 times the 52.6 um2 of sg13g2_dfrbp_1.

## Results

These figures come from `python3 cells/daxlate_lshc_1/sizing/run.py` and `python3 cells/daxlate_lshc_1/sizing/run.py --island-off` on the schematic of cb56b36, and both exit with 0.

| corner | lowest nominal VDDL, 20 mV steps | lowest nominal VDDL, 2 mV steps | static current, A low | static current, A high | held Q1, worse state | held Q2, worse state |
|---|---|---|---|---|---|---|
| tt | 0.42 V | 0.416 V | 0.143 nA | 0.146 nA | 5.1e-6 | 4.5e-6 |
| ss | 0.58 V | 0.572 V (0.515 V applied) | 0.026 nA | 0.023 nA | 6.7e-7 | 4.9e-7 |

| corner | delay A to X, rising | delay A to X, falling | least level of Q1 and Q2 at 0.60 V |
|---|---|---|---|
| tt | 0.275 ns | 2.04 ns | -0.11 V |
| ss | 6.77 ns | 12.2 ns | -0.10 V |

| corner | island off, A held low: X's distance, current | island off, A following: X's distance, current | out_level (limit 0.1) | supply_na (limit 2 nA) |
|---|---|---|---|---|
| tt | 2.1e-8, 0.141 nA | 1.9e-7, 0.260 nA | 1.9e-7 | 0.260 nA |
| ss | 2.8e-9, 0.021 nA | 3.8e-8, 0.058 nA | 3.8e-8 | 0.058 nA |

Every island_off figure is the same at 1 ms and once settled, within 1%, and every case settled by 16 ms. Without XMN3 the same runs on the schematic of aa43429 give 2.28 nA at tt with A following. At ss they give 2730 nA 1 ms after the ramp, with X already 5% of VDD below its rail, and 1249 nA once settled, with X at VSS.

The delays are the settled ones at the nominal VDDL. The first edges after a DC point take the same time within 0.01 ns.

Without XMN3 the schematic converted at ss down to 0.576 V, and the falling edge of A failed first, at 0.574 V. A pull-down that turns off drives its node below VSS, and when A falls, the fast edge of A couples through XMN1's gate-drain capacitance and channel charge and drove Q1 to -0.21 V. With Q1 below VSS, XMP2 has more than VDD across its gate and holds Q2 up harder while XMN2 pulls it down. XMN3 now lifts Q1 with AN on that edge, so Q1 dips only to -0.10 V and the falling delay at ss drops from 21.0 ns to 12.2 ns. The rising edge is now the first to fail, at 0.570 V, where it failed before as well, so the figure moves 4 mV lower. Q1 and Q2 hold within a few microvolts of their rails, so the output inverter draws no crowbar current in either state.

## Layouts of the five fixed seeds

We ran `signoff run signoff/daxlate.toml --only spec` on the extraction of the layouts that `make` and `make SEED=N build/seed/N/gds/daxlate_lshc_1.gds` build at commit cb56b36, for the seeds other than 1 with `-D gds=build/seed/N/gds`. Every step from VDD down converts at both corners on every layout.

| seed | lowest nominal VDDL, tt | lowest nominal VDDL, ss | spare at ss against 0.60 V | delay at ss, rising | delay at ss, falling |
|---|---|---|---|---|---|
| 1 | 0.418 V | 0.574 V | 26 mV | 12.1 ns | 18.2 ns |
| 2 | 0.418 V | 0.572 V | 28 mV | 9.11 ns | 16.8 ns |
| 7 | 0.418 V | 0.574 V | 26 mV | 12.4 ns | 18.3 ns |
| 42 | 0.418 V | 0.574 V | 26 mV | 11.0 ns | 16.5 ns |
| 1234 | 0.418 V | 0.574 V | 26 mV | 12.3 ns | 18.4 ns |

The static and island_off figures came out the same on all five layouts, to four digits.

| figure | tt | ss | limit |
|---|---|---|---|
| static current, worse state | 0.143 nA | 0.025 nA | 2 nA |
| held level, worst | 5.0e-6 | 6.5e-7 | 0.1 |
| island off, A held low: current, at 1 ms and settled | 0.138 nA | 0.020 nA | |
| island off, A following: current, at 1 ms and settled | 0.249 nA | 0.056 nA | |
| island off, supply_na | 0.249 nA | 0.056 nA | 2 nA |
| island off, out_level | 1.8e-7 | 3.8e-8 | 0.1 |

Each seed keeps at least 26 mV to spare at ss, against the 10 mV that the specification's margin asks for, and the island_off current stays under an eighth of its limit at both corners. The rising edge at ss is slower than on the layouts without XMN3 (12.1 ns against 8.14 ns on seed 1), and the falling edge is faster (18.2 ns against 27.0 ns). Q2 now also drives XMN3's gate. The extraction slows the rising edge more than the schematic shows (6.77 ns against 6.30 ns before XMN3), which we have not looked into. `signoff run signoff/daxlate.toml --only drc,lvs` passes daxlate_lshc_1 on seed 1 (no violation, 9 devices and 5 ports match), and `--only drc` passes it on the other four seeds.

The planted spacing fault still breaks the cell's layout at every seed. With tests/faults/drop_spacing.patch applied, the engine narrows the cell to 16 sites at all five seeds, and `signoff run signoff/daxlate.toml --only drc` finds NW.c, NW.d and pSD.c on each.

## What we tried

Each row is a copy of the schematic of aa43429 with the lines given added, run with `python3 cells/daxlate_lshc_1/sizing/run.py --netlist PATH` and with `--island-off`. All runs exit with 0. The island_off current is the worse of both cases, times and corners.

| candidate | added | tt, 2 mV steps | ss, 2 mV steps | island off, worst current | result |
|---|---|---|---|---|---|
| none | | 0.420 V | 0.576 V | 2730 nA at ss | misses the current row at both corners on the schematic |
| XMN3 gated by Q2, 0.30 um | `XMN3 Q1 Q2 AN VSS` 0.30/0.13 | 0.416 V | 0.572 V | 0.26 nA at tt | chosen |
| XMN3 gated by Q2, 0.63 um | `XMN3 Q1 Q2 AN VSS` 0.63/0.13 | 0.416 V | 0.572 V | 0.30 nA at tt | slower rising edge, and no layout in n0 at three seeds |
| XMN3 gated by X, 0.63 um | `XMN3 Q1 X AN VSS` 0.63/0.13 | 0.416 V | 0.572 V | 0.30 nA at tt | no layout in n0 at three seeds |
| XMN3 gated by X, 0.30 um | `XMN3 Q1 X AN VSS` 0.30/0.13 | 0.420 V | 0.582 V | 0.26 nA at tt | 18 mV at ss on the schematic |
| diode and switch, as for daxlate_lsh_1 | `XMN3 Q1 Q1 M VSS` and `XMN4 M Q2 AN VSS`, 0.30/0.13 | 0.420 V | 0.576 V | 4.66 nA at ss | misses the current row at ss |
| keeper to VSS | `XMN3 Q1 Q2 VSS VSS` 0.30/4.21 | 0.444 V | 0.594 V | 292.5 nA at ss | 6 mV at ss, misses the current row |

The 0.63 um devices went in n0 beside XMNI and XMN1, where they share the AN and Q1 columns. Seed 1 placed both at 20 sites in the engine's guided tier, but at seeds 2, 7 and 1234 z3 gave unknown at 20 sites within the Makefile's resource limit of 20 million, and the build stopped. Gated by X, the device also brings X into channel 0 as far as XMN1. With the device 0.30 um wide and gated by X, the rising delay at ss still grew by 1.3 ns over the last two periods at 0.580 V, so that step failed.

The diode and switch is what row 30 of the design review found to hold daxlate_lsh_1. Here the diode leaves Q1 well above AN once the island is off, at 0.33 V at ss, and the output inverter then draws 4.66 nA. The conventional latch needs no diode, because Q1 and AN sit on the same rail whenever Q2 is high. The keeper from Q1 to VSS holds Q1 low on every falling edge, which keeps XMP2 on against XMN2, and its long gate leaks 0.95 nA at tt in the static state with A high. With A held low and the island off, Q2 drifts up to 0.40 V at ss by 1 ms and turns the keeper on. The cell draws 292.5 nA then, and the latch flips, so that X settles at VDD with A low. The island_off rows judge X's distance from the nearer rail, so they pass that flip.

## Sizing before XMN3

The runs in this section were made on the schematic before XMN3 was added, at aa43429 and earlier, and the commands give other figures on the schematic of today. They chose the pull-ups and pull-downs, which XMN3 left as they were.

### Candidate sizings

Each row comes from `python3 cells/daxlate_lshc_1/sizing/run.py --device XMN1=N1x0.63 --device XMN2=N2x0.63 --device XMP1=1x0.30xL1 --device XMP2=1x0.30xL2 --device XMPO=1x0.30` with the row's values, and every run exits with 0. The pull-up widths are 0.30 um throughout. The rows that do not fit have a 2.17 um pull-up on both sides. Such a pull-up takes all 11 columns of its band, so neither band has room for XMPO.

| XMP1 L (um) | XMP2 L (um) | XMN1 fingers | XMN2 fingers | fits 20 sites | tt, 20 mV | tt, 2 mV | ss, 20 mV | ss, 2 mV | ss delay, rising | ss delay, falling |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.15 | 1.15 | 6 | 6 | yes | 0.44 V | 0.424 V | 0.60 V | 0.584 V | 8.24 ns | 32.6 ns |
| 1.15 | 1.15 | 8 | 8 | yes | 0.42 V | 0.412 V | 0.58 V | 0.570 V | 1.99 ns | 15.0 ns |
| 1.15 | 1.15 | 10 | 10 | yes | 0.42 V | 0.404 V | 0.56 V | 0.560 V | 1.20 ns | 13.1 ns |
| 1.66 | 1.66 | 4 | 4 | yes | 0.44 V | 0.430 V | 0.60 V | 0.588 V | 21.4 ns | 57.6 ns |
| 1.66 | 1.66 | 5 | 5 | yes | 0.42 V | 0.420 V | 0.58 V | 0.576 V | 6.41 ns | 21.3 ns |
| 1.66 | 1.66 | 6 | 6 | yes | 0.42 V | 0.412 V | 0.58 V | 0.568 V | 2.81 ns | 15.0 ns |
| 1.66 | 1.66 | 8 | 8 | yes | 0.40 V | 0.400 V | 0.56 V | 0.556 V | 1.32 ns | 12.4 ns |
| 1.66 | 2.17 | 5 | 4 | yes | 0.42 V | 0.418 V | 0.58 V | 0.576 V | 8.34 ns | 20.7 ns |
| 1.66 | 2.17 | 6 | 4 | yes | 0.42 V | 0.420 V | 0.58 V | 0.576 V | 3.89 ns | 21.6 ns |
| 1.66 | 2.17 | 6 | 5 | yes | 0.42 V | 0.410 V | 0.58 V | 0.564 V | 3.73 ns | 13.8 ns |
| 2.17 | 2.17 | 4 | 4 | no | 0.42 V | 0.420 V | 0.58 V | 0.576 V | 9.30 ns | 24.3 ns |
| 2.17 | 2.17 | 5 | 5 | no | 0.42 V | 0.410 V | 0.58 V | 0.566 V | 3.60 ns | 15.7 ns |
| 2.17 | 2.17 | 6 | 6 | no | 0.42 V | 0.402 V | 0.56 V | 0.558 V | 1.87 ns | 13.3 ns |
| 2.17 | 2.17 | 8 | 8 | no | 0.40 V | 0.392 V | 0.56 V | 0.546 V | 1.21 ns | 12.3 ns |

A static current of at most 0.20 nA at tt and 0.033 nA at ss, and held levels within 1e-5 of VDD, held for every row, so the static limits never decided between them.

### Why five fingers against 1.66 um

The cell has to convert at 0.60 V at ss with at least 20 mV to spare on the 2 mV grid, so its ss figure must be 0.580 V or lower. Against symmetric 1.66 um pull-ups, four fingers gave 0.588 V and five gave 0.576 V. Against 1.15 um pull-ups even six fingers gave only 0.584 V. Symmetric 2.17 um pull-ups would need only four fingers, but neither band then has room for XMPO. So five fingers against 1.66 um is the least symmetric sizing that meets the margin and fits in 20 sites.

The asymmetric pairs, with the 2.17 um pull-up alone in its band and the 1.66 um one beside XMPO, let XMN2 have one finger less for the same 0.576 V at ss. We left them. The cell's width is set by the PMOS bands, so the finger saves no area, and the pair fills the second PMOS band to its last column, gives the two edges different pull-downs and pull-ups, a slower rising edge (8.34 ns against 6.41 ns at ss) and a second gate length in the cell.

With XMP1, XMP2 and XMPO at 0.40 um the ss figure rose from 0.576 V to 0.588 V. With XMNI, XMPI or XMNO at 0.30 um it stayed at 0.576 V. Drawing XMPO at 0.84 um instead of 0.30 um left both VDDL figures as they were and shortened the rising delay at ss from 6.41 ns to 6.07 ns, but it could not share the pull-up's VDD column.

### The old sizing

The first sizing had 0.13 um pull-ups and a 0.84 um XMPO, and its ss figure fell only slowly as the pull-downs grew (`python3 cells/daxlate_lshc_1/sizing/run.py --corner ss --device XMN1=Nx0.63 --device XMN2=Nx0.63 --device XMP1=1x0.30x0.13 --device XMP2=1x0.30x0.13 --device XMPO=1x0.84` with N fingers).

| fingers per pull-down | W (um) | ss, 20 mV steps | ss, 2 mV steps | converts at 0.60 V at ss |
|---|---|---|---|---|
| 8 | 5.04 | 0.70 V | 0.684 V | no |
| 16 | 10.08 | 0.64 V | 0.636 V | no |
| 24 | 15.12 | 0.62 V | 0.610 V | no |
| 32 | 20.16 | 0.60 V | 0.594 V | yes |
| 40 | 25.20 | 0.60 V | 0.584 V | yes |
| 44 | 27.72 | 0.58 V | 0.580 V | yes |
| 48 | 30.24 | 0.58 V | 0.576 V | yes |
| 56 | 35.28 | 0.58 V | 0.568 V | yes |
| 64 | 40.32 | 0.58 V | 0.562 V | yes |
| 96 | 60.48 | 0.56 V | 0.548 V | yes |
| 128 | 80.64 | 0.54 V | 0.540 V | yes |

It took 48 fingers, 59 sites and 214.1 um2 to keep the step below nominal working at ss, and a margin of 60 mV would have taken 128 fingers of 80.64 um per pull-down. That is the kind of cell that finding 5 of the design review set out to avoid, and its finding 13 asked for the long pull-ups used here. The sizing with 1.66 um pull-ups gave the same 0.576 V at ss with a tenth of the pull-down, at 20 sites and 72.6 um2.

## Not covered

The fast corner, mismatch and Qcrit are not run for this cell, and we have not checked whether the long pull-ups or XMN3 shift its Qcrit. The island_off bench drives VDDL to 0 V. An island whose switch leaves VDDL floating is not run. A comes from an ideal source with 100 ps edges, and its fast falling edge sets the dip of Q1. The Verilog model has no specify block yet, since there is no Liberty to take its delays from.
