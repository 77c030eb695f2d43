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

## Conditions and method

We sized the schematic with the kit's models (cornerMOSlv.lib, sections mos_tt and mos_ss) at the two corners of the architecture, with the cell's own nominal VDDL of 0.60 V.

| corner | devices | VDD | VDDL applied at nominal | temperature |
|---|---|---|---|---|
| tt | typical | 1.20 V | 0.60 V | 25 C |
| ss | slow | 1.32 V | 0.54 V (0.9 of 0.60 V) | 0 C |

A is a 1 MHz square wave between 0 and VDDL with 100 ps edges, and X drives 5 fF. Over two periods, X must be below 10% of VDD 1 ns before each rising edge of A and above 90% of VDD 1 ns before each falling edge. A step that passes has therefore crossed both thresholds in both directions, each time before the next input edge. The sweep starts at a nominal 0.80 V and steps down by 20 mV. The lowest working step is the last one before the first failure, and a second pass in 2 mV steps below it refines the figure. All VDDL figures are nominal, so at ss the applied supply is 0.9 of the value shown.

The static figures come from the DC point of each input state at the nominal VDDL. The static current is the sum of the currents drawn from VDD and VDDL. The held level of Q1 or Q2 is its distance from the rail it should sit on, as a fraction of VDD.

The runner `python3 cells/daxlate_lshc_1/sizing/run.py` runs the decks beside it at both corners, two ngspice processes at a time with one thread each, and works in build/sizing/daxlate_lshc_1/. Its option `--device NAME=FINGERSxWIDTH` runs a copy of the schematic with one device resized, and `--corner` limits the run to one corner. It exits non-zero when a deck errors, a figure is missing or the cell does not convert at 0.60 V.

## Sizes

Every device has L = 0.13 um and m = 1.

| device | role | W (um) | fingers | finger width (um) |
|---|---|---|---|---|
| XMPI | input inverter pull-up, on VDDL | 0.84 | 1 | 0.84 |
| XMNI | input inverter pull-down | 0.63 | 1 | 0.63 |
| XMN1 | pull-down of Q1, gate A | 30.24 | 48 | 0.63 |
| XMN2 | pull-down of Q2, gate AN | 30.24 | 48 | 0.63 |
| XMP1 | pull-up of Q1, gate Q2 | 0.30 | 1 | 0.30 |
| XMP2 | pull-up of Q2, gate Q1 | 0.30 | 1 | 0.30 |
| XMPO | output pull-up | 0.84 | 1 | 0.84 |
| XMNO | output pull-down | 0.63 | 1 | 0.63 |

The pull-ups use the smallest finger the frame allows, because every bit of pull-up strength has to be paid for in pull-down. With XMP1 and XMP2 at 0.40 um the ss figure rises from 0.576 V to 0.586 V (`--corner ss --device XMP1=1x0.40 --device XMP2=1x0.40`).

The pull-downs use the widest NMOS finger, which gives the most current for a given band length, and their finger count is explained below. XMNI and XMNO share that finger width, so n0 can draw XMNI, XMN1 and XMNO as one strip on shared VSS diffusions. XMPI and XMPO are one finger at the frame's PMOS limit of 0.84 um, which costs no band length, and the output stage is close to the kit's sg13g2_inv_1 (0.74 um and 1.12 um). The inverters hardly affect conversion. Shrinking XMNI, XMPI, or XMPO and XMNO together, to 0.30 um moves the ss figure by 2 mV at most (`--corner ss --device XMNI=1x0.30`, `--device XMPI=1x0.30`, `--device XMPO=1x0.30 --device XMNO=1x0.30`).

In the floorplan XMN2 sits in n1. Each pull-down is about 25 um of band, and both in n0 would double the length of row 0. All other devices stay in row 0, with XMPI on the VDDL island.

## Results

These figures come from `python3 cells/daxlate_lshc_1/sizing/run.py`, which exits with 0.

| corner | lowest nominal VDDL, 20 mV steps | lowest nominal VDDL, 2 mV steps | static current, A low | static current, A high | held Q1, worse state | held Q2, worse state |
|---|---|---|---|---|---|---|
| tt | 0.42 V | 0.416 V | 0.72 nA | 0.70 nA | 3.1e-6 | 3.0e-6 |
| ss | 0.58 V | 0.576 V (0.518 V applied) | 0.026 nA | 0.023 nA | 1.0e-7 | 7.1e-8 |

Both corners convert at the nominal 0.60 V. At ss the step below nominal still works, which leaves 24 mV on the 2 mV grid. Q1 and Q2 hold within a few microvolts of their rails, so the output inverter draws no crowbar current at DC.

## Why the pull-downs have 48 fingers

The ss figure falls only slowly as the pull-downs grow. Each row below comes from `python3 cells/daxlate_lshc_1/sizing/run.py --corner ss --device XMN1=Nx0.63 --device XMN2=Nx0.63` with N fingers, and the row of 48 from the plain run.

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

The cause is the charge that a pull-down dumps on its node as it turns off. When A rises, AN falls and XMN2 turns off with Q2 at VSS. Its channel charge and gate-drain capacitance drive Q2 below VSS. The plain run prints q_least_at_nominal_v = -0.28 V at ss, the lowest level that Q1 or Q2 reaches at the nominal VDDL. XMP1 then has more than VDD across its gate and holds Q1 up harder, while Q2 climbs back only on the sub-threshold currents of XMN2 and XMP2. Near the failure point that takes longer than half a period. Falling A does the same to Q1 through XMN1. The dumped charge and the node capacitance both grow with the pull-down width, so a wider pull-down gains little, 20 to 40 mV of VDDL for each doubling.

We chose 48 fingers. 32 fingers is the smallest count that converts at 0.60 V at ss, but it has only 6 mV to spare on the 2 mV grid, which the wiring capacitance of the layout could use up. 48 fingers keep the step below nominal working at ss. A margin of 60 mV, so that 0.54 V works at ss, would take 128 fingers of 80.64 um per pull-down, 2.7 times the chosen width. That is the kind of cell that finding 5 of the design review set out to avoid.

## Not covered

These are schematic figures. We have not run the sweep and static benches on the extracted netlist, the fast corner, mismatch or Qcrit for this cell. The layout adds wiring capacitance on Q1 and Q2, which we expect to raise the ss figure a little. The Verilog model has no specify block yet, since there is no Liberty to take its delays from.
