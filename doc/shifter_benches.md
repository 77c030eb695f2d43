# Shifter benches

## Design

The sweep and static benches judge daxlate_lshc_1 and daxlate_lsh_1 on the netlists that signoff extracts from their layouts. Each is a [[bench]] of signoff/daxlate.toml that runs `benches/shifter_bench.py` once for each corner of the specification. The script takes signoff's model lines, parameters and netlist and runs the decks of the sizing runner that both shifters share (cells/shifter_sizing/), so the benches and the sizing notes decide a step in the same way.

| corner | devices | VDD | temperature | VDDL applied, daxlate_lsh_1 | VDDL applied, daxlate_lshc_1 |
|---|---|---|---|---|---|
| tt | typical | 1.20 V | 25 C | 0.40 V (parameter vddl) | 0.60 V (vddl_ref) |
| ss | slow | 1.32 V | 0 C | 0.36 V, 0.9 of 0.40 V | 0.54 V, 0.9 of 0.60 V |

The nominal VDDL of a bench is the applied value over the corner's VDDL scale. All VDDL figures below are nominal.

## Sweep

A is a square wave between 0 and VDDL with 100 ps edges and a 500 ns half period, and X drives 5 fF. Delays run from A's 50% point to X's crossing of VDD/2. The edge rate matters for the fast cell. In the third round of the design review, daxlate_lshc_1 rose in 0.70 ns at tt with 1 ns edges against 0.37 ns with 100 ps edges.

The nominal VDDL starts at VDD and steps down by 20 mV to 0.10 V. Each step is judged in two regimes.

| regime | runs | what must hold |
|---|---|---|
| first edges | one transient from the DC point with A low and one from the DC point with A high, each with two edges, the first 50 ns in | X is past 10% or 90% of VDD at its DC level, and for each edge it crosses VDD/2 exactly once, in the input's sense, and is past 90% or 10% of VDD 1 ns before the next edge |
| steady state | one transient of 14 periods from the DC point with A low | every one of the 28 edges as above, and the delay of each sense in the last period at most 1 ns longer than two periods earlier |

A DC point stands for a long hold, which is how a crossing signal that rarely toggles starts in use. The first regime catches a cell that converts periodically but not after such a hold. The second catches a cell whose delay grows from period to period until an edge comes too late, as it does when a node that the generators charge has not recovered within a period. A run whose delay still grows at its end fails, so a run too short to settle cannot pass.

The first edges are run at every 20 mV step, from a 0.5 ns largest time step. The steady state costs several times as much, so it is judged near the bottom only. Its run starts at the lowest step of the range in which every step from VDD converts its first edges, and steps up by 20 mV until it converts. That step is the coarse bottom. Below it the bench steps down in 2 mV steps, judging both regimes at each, and vddl_min is the last step before the first one that fails. The steady-state runs use a 2 ns largest time step. On daxlate_lsh_1 at ss that moved the settled delay by 0.5 ns in 473 ns against a 0.5 ns step, in a run of our own at 0.392 V on the seed-1 layout of the sizing before. It is far too coarse for the delays of the fast cell, though. In runs of our own on the schematic of daxlate_lshc_1 at ss, the settled rising delay came out at 5.68, 5.89, 6.37 and 6.41 ns with largest steps of 2, 0.5, 0.1 and 0.02 ns. The verdicts do not suffer, because a step fails on the slow edge, which these steps resolve within about 1 ns. So the printed delays at the nominal VDDL come from runs of their own, 14 periods from each DC point, with ngspice's trtol at 1 and reltol at 1e-4, which gave 6.30 ns in that case for 1.75 times the time of a run at the default tolerances.

The plan asks for bisection below the coarse bottom. We step down instead, because bisection could land below a step that fails, and the bottom of the working range is the figure. It costs up to nine pairs of runs where bisection takes four.

The bench prints each step whose steady state it judged as numbered lines, steady_N_vddl and steady_N_converts, with the growth of each sense's delay over the last two periods. Every step above the highest of them was judged on its first edges only.

### Why 14 periods

The delay settles within a few periods in every run that we looked at. These figures are from `signoff run signoff/daxlate.toml --only spec` on the seed-1 layout of daxlate_lsh_1 as committed at 2c76a33, in the step folders that the bench keeps. At ss and 0.408 V, the bottom of its range, the rising delay goes 197, 343, 342.5 and 342.4 ns in the first four periods and then stays, and the falling delay goes 441, 451, 453.1 and 453.25 ns and stays from the fourth period. At tt and 0.280 V the rising delay goes 378, 236, 211, 209.2 and 209.15 ns and stays from the fifth. Each change is a third of the one before or less. In the review's runs on another layout the falling delay at ss took about eight periods to settle, its changes halving from period to period. Either way, by the fourteenth period a delay still moving by more than 1 ns over two periods is one that has not settled, and the step fails.

When the step at VDD fails, the range is empty, and vddl_min stands 20 mV above VDD so that the row fails on its figure. no_conversion is 1 only when no step converts its first edges. The bench also prints, at the nominal VDDL, the settled delays of the last period of the steady-state run and the first delays from each DC point, and the count of working steps below the first failure.

The sweep reads X alone. signoff's extraction of a faulted layout names the inner nets otherwise, and the planted mirror-gate fault is judged by this bench at ss. That entry stands on signoff/pending while the clean cell misses its slow-corner row (*Planted faults* in tests/faults).

## Static

The bench finds the DC point of each input state at the nominal VDDL. held_worst is the largest distance of Q1 or Q2 from its rail, as a fraction of VDD, and supply_na the current from VDD and VDDL together in the worse state. With A low it also finds the DC point with VDDL at 0 V and VDD on, and with VDD at 0 V and VDDL on, and prints X and the current of each. Those figures gate nothing.

## Results

These figures are from `signoff run signoff/daxlate.toml --only spec` on the seed-1 layouts of both cells as committed at ff9ff71. The schematic figures are from the sizing notes, and the figures of the other seeds' layouts are in each cell's sizing note.

| figure | daxlate_lshc_1, tt | daxlate_lshc_1, ss | daxlate_lsh_1, tt | daxlate_lsh_1, ss |
|---|---|---|---|---|
| lowest VDDL, extracted | 0.420 V | 0.578 V | 0.272 V | 0.406 V |
| lowest VDDL, schematic | 0.420 V | 0.576 V | 0.258 V | 0.390 V |
| specification's limit | 0.60 V | 0.60 V | 0.30 V | 0.40 V |
| working steps below the first failure | 0 | 0 | 0 | 0 |
| nominal VDDL of the delays and DC points | 0.60 V | 0.60 V | 0.40 V | 0.40 V |
| A rising to X rising, settled, extracted | 0.328 ns | 8.14 ns | 6.42 ns | does not convert |
| A falling to X falling, settled, extracted | 2.95 ns | 27.0 ns | 11.6 ns | does not convert |
| A falling to X falling, first edge after A high at DC, extracted | 2.94 ns | 27.0 ns | 11.4 ns | does not convert |
| worst held level, extracted | 4.9e-6 | 6.5e-7 | 0.0015 | 0.034 |
| static current, worse state, extracted | 0.140 nA | 0.025 nA | 0.247 nA | 0.010 nA |
| X with VDDL at 0 V | 0.0 V | 0.0 V | 0.0 V | 0.0 V |
| current with VDDL at 0 V | 0.754 nA | 0.015 nA | 0.164 nA | 235 nA |
| current with VDD at 0 V | 0.0097 nA | 0.00026 nA | 0.013 nA | 0.00022 nA |

With VDDL at 0 V nothing drives the cross-coupled pair of daxlate_lsh_1, and at ss ngspice finds a DC point on this layout and on that of seed 42 where the pair and the output inverter draw 235 nA, while the layouts of seeds 2, 7 and 1234 give 0.0049 nA and the seed-1 layout of 2c76a33 gave 0.0045 nA. That figure gates nothing, and we have not run a transient from VDDL off to see whether that DC point holds.

Every row of the specification on these benches is met at both corners but one. daxlate_lsh_1 converts at ss only down to 0.406 V, so it misses 0.40 V there. The first falling edge after a hold with A high comes too late, an edge that the earlier sweep, with two periods from the DC point with A low, never judged. On that sweep the sizing before, with three fingers in XMN2 and four in XMN5, gave 0.392 V, where the present bench gives it 0.416 V. The miss stands on signoff/pending, and the cell's sizing note gives the sizings and the circuit change that we measured. daxlate_lsh_1 also misses its stretch figures of 0.20 V at tt and 0.30 V at ss, which gate nothing and stand on signoff/pending. The schematic delays of daxlate_lsh_1 in its sizing note are at 0.30 V at tt, so they are not comparable with the 0.40 V here.

The reference's shifter converts down to 0.36 V with a delay of 12 ns (Table I), works at 0.40 V at its worst corner (Section IV) and draws 130 pW of static power at 0.4 V (abstract), in a 0.18 um process at VDDH = 1.8 V. daxlate_lsh_1 reaches a lower VDDL at tt but misses the same worst-corner figure by 8 mV, and it is slower, because its VDD of 1.2 V gives the pull-ups and generators less drive.
