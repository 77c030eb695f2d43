# daxlate_lshc_1 sizing

## Design

daxlate_lshc_1 is the conventional cross-coupled level shifter of Fig. 1(a) in "A Low-Power Subthreshold to Above-Threshold Voltage Level Shifter" (Hosseini, Saberi and Lotfi, Section I). It is the library's reference, against which the contention-free daxlate_lsh_1 is measured. An inverter on VDDL makes AN from A. XMN1, driven by A, pulls Q1 down, and XMN2, driven by AN, pulls Q2 down. XMP1 and XMP2 are the cross-coupled pull-ups from VDD. An inverter on VDD drives X from Q1, so X follows A at VDD levels.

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

The first sizing made the pull-ups weak only by their width, with every gate 0.13 um long, and needed 48 pull-down fingers on each side and 59 sites. This sizing makes them weak by their length instead. A long pull-up costs a few diffusion columns in a PMOS band, while each pull-down finger it saves is 0.63 um of NMOS.

## Conditions and method

We sized the schematic with the kit's models (cornerMOSlv.lib, sections mos_tt and mos_ss) at the two corners of the architecture, with the cell's own nominal VDDL of 0.60 V.

| corner | devices | VDD | VDDL applied at nominal | temperature |
|---|---|---|---|---|
| tt | typical | 1.20 V | 0.60 V | 25 C |
| ss | slow | 1.32 V | 0.54 V (0.9 of 0.60 V) | 0 C |

A is a 1 MHz square wave between 0 and VDDL with 100 ps edges, and X drives 5 fF. A step converts in two regimes, as *Shifter benches* describes in full. From the DC point with A low and from the DC point with A high, the first two edges must each move X across VDD/2 exactly once and past 90% or 10% of VDD 1 ns before the next input edge. In a run of 14 periods from the DC point with A low, every edge must do the same, and the delay of each sense must have settled by the end. A glitch fails the step, since X then crosses VDD/2 more than once after an edge.

The sweep starts with a nominal VDDL equal to the corner's VDD and steps down by 20 mV to 0.10 V, judging the first edges at each step. It starts at VDD because some sizings of the contention-free shifter fail at a higher VDDL and still work lower down, and a sweep that starts near the target would miss that failure. The steady state is judged from the bottom of that range upward until it converts, and a second pass in 2 mV steps below that step judges both regimes at each step until the first one fails. So every step from VDD down to the lowest working step converts its first edges, and the lowest steps also converge to a periodic steady state that converts. All VDDL figures are nominal, so at ss the applied supply is 0.9 of the value shown. The runner also prints the first failing step and the number of working steps below it. That number was 0 in every run of this note.

The static figures come from the DC point of each input state at the nominal VDDL. The static current is the sum of the currents drawn from VDD and VDDL. The held level of Q1 or Q2 is its distance from the rail it should sit on, as a fraction of VDD.

The delays run from 50% of VDDL on A to 50% of VDD on X, for the rising and the falling edge of A apart. The settled delays come from the last period of the steady-state run at the nominal VDDL, and the first falling delay from the run that starts with A high at DC.

The runner `python3 cells/daxlate_lshc_1/sizing/run.py` runs the decks in cells/shifter_sizing/, which both shifters share, at both corners, at most four ngspice processes at a time with one thread each, and works in build/sizing/daxlate_lshc_1/. Its option `--device NAME=FINGERSxWIDTH` runs a copy of the schematic with one device resized, and `--device NAME=FINGERSxWIDTHxLENGTH` also sets its gate length, which must lie on the layout's column grid of L = 0.13 + 0.51 k um, up to 4.21 um. `--corner` limits the run to one corner. The runner exits non-zero when a deck errors, a figure is missing or the cell does not convert at 0.60 V. A sizing that does not convert at 0.60 V has no delay there, and the runner then prints its sweep figures without delays.

## Sizes

The gate lengths lie on the layout's column grid and m = 1 throughout.

| device | role | W (um) | L (um) | fingers | finger width (um) |
|---|---|---|---|---|---|
| XMPI | input inverter pull-up, on VDDL | 0.84 | 0.13 | 1 | 0.84 |
| XMNI | input inverter pull-down | 0.63 | 0.13 | 1 | 0.63 |
| XMN1 | pull-down of Q1, gate A | 3.15 | 0.13 | 5 | 0.63 |
| XMN2 | pull-down of Q2, gate AN | 3.15 | 0.13 | 5 | 0.63 |
| XMP1 | pull-up of Q1, gate Q2 | 0.30 | 1.66 | 1 | 0.30 |
| XMP2 | pull-up of Q2, gate Q1 | 0.30 | 1.66 | 1 | 0.30 |
| XMPO | output pull-up | 0.30 | 0.13 | 1 | 0.30 |
| XMNO | output pull-down | 0.63 | 0.13 | 1 | 0.63 |

The pull-up length is set by the layout. At 20 sites each PMOS band has 11 diffusion and gate columns. A finger of L = 0.13 + 0.51 k um takes 2 (k + 1) columns and a device one more, so a one-finger pull-up of 1.66 um (k = 3) takes 9 columns and one of 2.17 um takes 11. XMP1 and XMP2 go in different bands, and XMPO, three columns, shares a band and its VDD column with one of them. That band then holds 3 + 9 - 1 = 11 columns with a 1.66 um pull-up, and 1.66 um is the longest pull-up that fits beside XMPO. Two devices share a diffusion column only with equal finger widths, so XMPO is drawn at the pull-up's 0.30 um.

The pull-ups use the smallest finger the layout allows, because every bit of pull-up strength has to be paid for in pull-down. With XMP1, XMP2 and XMPO at 0.40 um the ss figure rises from 0.576 V to 0.588 V (`python3 cells/daxlate_lshc_1/sizing/run.py --corner ss --device XMP1=1x0.40x1.66 --device XMP2=1x0.40x1.66 --device XMPO=1x0.40`), which would fail the margin below.

The pull-downs use the widest NMOS finger, which gives the most current for a given band length, and five fingers is the fewest that meet the margin against 1.66 um pull-ups. XMNI and XMNO share that finger width, so they can share VSS diffusions with the pull-downs. XMPI stays one finger at the PMOS limit of 0.84 um on its own VDDL island. The inverters hardly affect conversion. With XMNI, XMPI or XMNO at 0.30 um the ss figure stays at 0.576 V (`python3 cells/daxlate_lshc_1/sizing/run.py --corner ss --device XMNI=1x0.30`, `--device XMPI=1x0.30`, `--device XMNO=1x0.30`). Drawing XMPO at 0.84 um instead of 0.30 um leaves both VDDL figures as they are and shortens the rising delay at ss from 6.41 ns to 6.07 ns (`python3 cells/daxlate_lshc_1/sizing/run.py --device XMN1=5x0.63 --device XMN2=5x0.63 --device XMP1=1x0.30x1.66 --device XMP2=1x0.30x1.66`), but it could not share the pull-up's VDD column.

The engine proves the layout minimal at 20 sites, 9.60 by 7.56 um or 72.6 um2, with 19 sites unsat (build/place/daxlate_lshc_1.report from `make`). That is 1.38 times the 52.6 um2 of sg13g2_dfrbp_1, against 4.1 times for the old sizing.

## Results

These figures come from `python3 cells/daxlate_lshc_1/sizing/run.py`, which exits with 0.

| corner | lowest nominal VDDL, 20 mV steps | lowest nominal VDDL, 2 mV steps | static current, A low | static current, A high | held Q1, worse state | held Q2, worse state |
|---|---|---|---|---|---|---|
| tt | 0.42 V | 0.420 V | 0.143 nA | 0.140 nA | 5.0e-6 | 4.2e-6 |
| ss | 0.58 V | 0.576 V (0.518 V applied) | 0.026 nA | 0.020 nA | 6.7e-7 | 4.0e-7 |

| corner | delay A to X, rising | delay A to X, falling |
|---|---|---|
| tt | 0.270 ns | 2.19 ns |
| ss | 6.30 ns | 21.0 ns |

The delays are the settled ones at the nominal VDDL. The first edges after a DC point take the same time within 0.01 ns, since this cell keeps nothing from one period to the next.

Both corners convert at the nominal 0.60 V, and so does every 20 mV step from VDD down to the figures above. At ss the step below nominal still works, which leaves 24 mV on the 2 mV grid, the same margin as the old sizing. Q1 and Q2 hold within a few microvolts of their rails, so the output inverter draws no crowbar current at DC. The falling edge is the slow one, because the long pull-up XMP1 has to charge Q1 before X can fall.

## Old and new sizing

The old figures come from `python3 cells/daxlate_lshc_1/sizing/run.py --device XMN1=48x0.63 --device XMN2=48x0.63 --device XMP1=1x0.30x0.13 --device XMP2=1x0.30x0.13 --device XMPO=1x0.84`, which rebuilds the old schematic and gives the same VDDL, static and held figures as the first sizing did. The new figures are those of the results above.

| | old sizing | new sizing |
|---|---|---|
| pull-downs XMN1 and XMN2 | 48 fingers, 30.24 um each | 5 fingers, 3.15 um each |
| pull-ups XMP1 and XMP2 | 0.30 / 0.13 um | 0.30 / 1.66 um |
| output pull-up XMPO | 0.84 um | 0.30 um |
| cell width and area | 59 sites, 214.1 um2 | 20 sites, 72.6 um2 |
| tt, lowest nominal VDDL, 20 mV and 2 mV steps | 0.42 V, 0.416 V | 0.42 V, 0.420 V |
| ss, lowest nominal VDDL, 20 mV and 2 mV steps | 0.58 V, 0.576 V | 0.58 V, 0.576 V |
| ss margin on the 2 mV grid | 24 mV | 24 mV |
| static current, worse state, tt and ss | 0.72 nA, 0.026 nA | 0.143 nA, 0.026 nA |
| held level, worst, tt and ss | 3.1e-6, 1.0e-7 | 5.0e-6, 6.7e-7 |
| delay A to X at tt, rising and falling | 0.116 ns, 3.54 ns | 0.270 ns, 2.20 ns |
| delay A to X at ss, rising and falling | 0.674 ns, 43.0 ns | 6.41 ns, 21.3 ns |
| least level of Q1 and Q2 at 0.60 V, tt and ss | -0.26 V, -0.28 V | -0.28 V, -0.21 V |

The new sizing has a tenth of the pull-down and the same ss figure. Its rising edge is slower, since five fingers pull Q1 down against the pull-up with much less excess current than 48 did. Its falling edge is faster at both corners, since Q1 now carries five pull-down drains instead of 48.

## Candidate sizings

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

The row of 8 fingers against 2.17 um pull-ups works at 0.56 V and fails at 0.54 V at ss, and the row of 4 fingers against 2.17 um works at 0.58 V, as measured before this sizing. A static current of at most 0.20 nA at tt and 0.033 nA at ss, and held levels within 1e-5 of VDD, hold for every row, so the static limits never decided between them.

## Why five fingers against 1.66 um

The cell has to convert at 0.60 V at ss with at least 20 mV to spare on the 2 mV grid, so its ss figure must be 0.580 V or lower. Against symmetric 1.66 um pull-ups, four fingers give 0.588 V and five give 0.576 V. Against 1.15 um pull-ups even six fingers give only 0.584 V. Symmetric 2.17 um pull-ups would need only four fingers, but neither band then has room for XMPO. So five fingers against 1.66 um is the least symmetric sizing that meets the margin and fits in 20 sites.

We also ran asymmetric pairs, with the 2.17 um pull-up alone in its band and the 1.66 um one beside XMPO. XMN1 then pulls against 1.66 um and XMN2 against 2.17 um, so XMN2 can have fewer fingers. Five and four fingers give the same 0.576 V at ss, one finger less than the chosen sizing. We left it. The cell's width is set by the PMOS bands, and the NMOS bands have room for the extra finger, so it saves no area. It fills the second PMOS band to its last column, where the symmetric pair leaves two columns free. It also gives the two edges different pull-downs and pull-ups, a slower rising edge (8.34 ns against 6.41 ns at ss) and a second gate length in the cell.

Six fingers would give 32 mV to spare at ss instead of 24 mV, for one more finger on each side. With five fingers, Q1 and Q2 carry far less drain capacitance than before, so the wiring capacitance of the layout is a larger part of their load. If the extracted netlist eats the margin, six fingers is the next step, and it still fits.

## Charge dumped by the turning-off pull-down

A pull-down that turns off drives its node below VSS. When A falls, XMN1 turns off with Q1 at VSS, and the fast edge of A couples through its gate-drain capacitance and channel charge. The plain run prints q_least_at_nominal_v = -0.21 V at ss, the lowest level that Q1 or Q2 reaches at the nominal VDDL, and the step lines of its sweep log show that this is Q1. Q2 reaches only about -0.07 V, because AN falls more slowly, from the small input inverter. With Q1 below VSS, XMP2 has more than VDD across its gate and holds Q2 up harder while XMN2 pulls it down. Near the failure point the flip then takes longer than half a period. At ss the falling edge of A is the first to fail, at 0.574 V nominal in the 2 mV pass of the plain run, and the rising edge follows at 0.570 V.

The dumped charge and the node capacitance both grow with the pull-down width, so a wider pull-down gains little. From four to eight fingers the ss figure improves by 32 mV against 1.66 um pull-ups and by 30 mV against 2.17 um pull-ups, much as it did for each doubling of the old sizing.

## The old sizing

The first sizing had 0.13 um pull-ups, and its ss figure fell only slowly as the pull-downs grew. Each row below comes from `python3 cells/daxlate_lshc_1/sizing/run.py --corner ss --device XMN1=Nx0.63 --device XMN2=Nx0.63 --device XMP1=1x0.30x0.13 --device XMP2=1x0.30x0.13 --device XMPO=1x0.84` with N fingers. The rows that do not convert at 0.60 V exit with 1 and a delay error, and the others with 0.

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

It took 48 fingers to keep the step below nominal working at ss, and a margin of 60 mV would have taken 128 fingers of 80.64 um per pull-down. That is the kind of cell that finding 5 of the design review set out to avoid, and its finding 13 asked for the long pull-ups used here.

## On the extracted netlist

The runner also takes another netlist of the cell in place of the schematic. We ran it on the netlist that `signoff extract signoff/daxlate.toml daxlate_lshc_1` writes, with `python3 cells/daxlate_lshc_1/sizing/run.py --netlist build/extracted/daxlate_lshc_1.spice`, which exits with 0. The layout is the one that the engine draws since it learned Metal2 straps (see *daxlate_lsh_1 sizing*), which places the same devices in another order at the same 20 sites.

| corner | lowest nominal VDDL, 20 mV steps | lowest nominal VDDL, 2 mV steps | static current, worse state | held, worst | delay A to X, rising | delay A to X, falling |
|---|---|---|---|---|---|---|
| tt | 0.42 V | 0.420 V | 0.140 nA | 4.9e-6 | 0.367 ns | 3.20 ns |
| ss | 0.58 V | 0.576 V (0.518 V applied) | 0.025 nA | 6.5e-7 | 9.35 ns | 26.2 ns |

The extracted cell converts at the nominal 0.60 V at ss with 24 mV to spare on the 2 mV grid, as the schematic does. The wiring slows the ss rising edge by about half and the falling edge by about a quarter. The sweep bench sweep_lshc_1 gives the same figures (*Shifter benches*).

## Layouts of the five fixed seeds

The engine draws the cell at 20 sites at each of its fixed seeds, and each layout places the devices and wires in another order. We ran the sweep bench on the extraction of each with `signoff run signoff/daxlate.toml --only spec`, for the seeds other than 1 with `-D gds=build/seed/N/gds`, on the layouts that `make` and `make seeds` build at commit ff9ff71. The engine of that commit draws other layouts of the same sizing than the one before. Every step from VDD down converts at both corners on every layout.

| seed | lowest nominal VDDL, tt | lowest nominal VDDL, ss | spare at ss against 0.60 V |
|---|---|---|---|
| 1 | 0.420 V | 0.578 V | 22 mV |
| 2 | 0.420 V | 0.576 V | 24 mV |
| 7 | 0.422 V | 0.578 V | 22 mV |
| 42 | 0.420 V | 0.576 V | 24 mV |
| 1234 | 0.420 V | 0.576 V | 24 mV |

On the layouts of commits 0e07ce5 and 0ab9d7e the same runs gave 0.574 to 0.578 V at ss.

Each seed keeps at least 22 mV to spare at ss, more than the 10 mV that the specification's margin asks for, so the cell needs no change.

## Not covered

Apart from the one run above and the benches, these are schematic figures. The fast corner, mismatch and Qcrit are not run for this cell, and we have not checked whether the long pull-ups shift its Qcrit. A comes from an ideal source with 100 ps edges, and its fast falling edge sets the dip of Q1 that limits conversion at ss. The Verilog model has no specify block yet, since there is no Liberty to take its delays from.
