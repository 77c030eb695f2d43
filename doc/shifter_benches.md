# Shifter benches

## Design

The sweep, static and island_off benches judge daxlate_lshc_1 and daxlate_lsh_1 on the netlists that signoff extracts from their layouts. Each is a [[bench]] of signoff/daxlate.toml that runs `benches/shifter_bench.py` once for each corner of the specification. The script takes signoff's model lines, parameters and netlist and runs the decks of the sizing runner that both shifters share (cells/shifter_sizing/), so the benches and the sizing notes decide a step in the same way.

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

The sweep reads X alone. signoff's extraction of a faulted layout names the inner nets otherwise, and the planted mirror-gate fault is judged by this bench at ss. With the fault in place the re-sized cell converts at ss only down to 0.420 V, so the entry catches it (*Planted faults* in tests/faults).

## Static

The static bench drives the cell into each input state by an edge and leaves it there until it has settled, by the rule below. We never take a DC point for a state, because a cell that holds a node through starved devices can have more than one DC solution, and the solver lands on either. The run starts from the DC point with A low, A rises at 1 us, and for the state with A low it falls again at 3 us, so each state is reached by a transition. The settling counts from 3 us. Once settled, X must stand within 10% of VDD of its rail, or the bench fails. held_worst is the largest distance of Q1 or Q2 from its rail, as a fraction of VDD, and supply_na the current from VDD and VDDL together in the worse state. Each state's figures are printed too, as a0_ and a1_ lines with the time at which it settled.

## Island off

The island_off bench switches the VDDL island off the way a power switch does. The run starts from the DC point with A low, with VDDL at its applied value, and A rises at 1 us. In the held-low case A falls again at 3 us. In the following case A stays high and ramps down with VDDL. At 1 ms VDDL ramps to 0 V over 10 us, and VDD stays on. As VDDL begins to ramp, X must stand within 10% of VDD of the rail that A set, or the bench fails. The cell is judged 1 ms after the ramp ends and again once it has settled, counting from the end of the ramp.

| line | meaning |
|---|---|
| out_level | X's distance from the nearer rail as a fraction of VDD, the worst of both cases at 1 ms and once settled |
| supply_na | current from VDD, in nA, the worst of the same four |
| held_low_1ms_out_level, held_low_settled_out_level | X's distance in the held-low case at each time |
| held_low_1ms_supply_na, held_low_settled_supply_na | the current in the held-low case at each time |
| held_low_settled_ms | when the held-low case settled, in ms after the ramp |
| following_... | the same for the case in which A follows VDDL down |

The locked rows hold out_level to 10% and supply_na to the static limit of 2 nA. The specification measures X from the nearer rail, which a latch that flips to the other rail would pass. A held low is a defined 0, so in the held-low case X past VDD/2 at either time fails the run. In the following case either rail is accepted, since A has fallen with the supply that defined it. The start of the ramp moves the figures little. In runs of our own on the extracted netlists of the run below, a ramp that began 10 us or 10 ms after the last edge, in place of about 1 ms, gave the same settled figures to three digits and the same worst figures. Only the current at 1 ms in the following case at ss moved, by 1% for daxlate_lshc_1 and by 12% for daxlate_lsh_1.

### Settling

A state has settled when X, Q1 and Q2 each move less than 0.5% of VDD over the last doubling of the time, at 10 ms at least. The runs sample 1, 2, 4 ... 1024 ms after their origin, so the first doubling that can settle a state runs from 8 to 16 ms. The move over a doubling is the range of every point that ngspice wrote inside it, not only the difference between its ends, so a node that leaves and comes back is still moving. A node that still moves over the doubling to 1024 ms fails the run, and the bench exits with an error rather than print a figure. The currents are figures and do not hold back the settling. Both benches need the nets Q1 and Q2, which the clean extraction keeps, and fail without them.

Each case is one transient of about 1 s. The deck's time step follows an extra 0 V source whose corners lie at the samples and at 20 points a decade from 1 us after the origin, which holds the step to about an eighth of the time since the origin. With the step left to ngspice's error control alone, X of the schematic of daxlate_lsh_1 at tt read 0.29 V 1 ms after the island went off in the following case, against 0.54 V with a 1 us step, which is what the corners give. With 50 corners a decade the figures on the netlists of the run below moved by 0.2% at most. The decks integrate with Gear's method, because the trapezoidal rule rang on steps of a millisecond and stopped a run for a time step too small. A static or island_off run of one corner takes about 4 s for daxlate_lsh_1 and 2 s for daxlate_lshc_1 on one core, so the four island_off runs of signoff take about 0.2 core-minutes, and the static runs as much again.

A deck of our own in tests/sizing/test_second_simulation.py checks the island_off current of the schematic of daxlate_lshc_1 at tt. It steps VDDL off in 1 us under two copies of the cell, one with A on VSS and one with A on the VDDL net itself, runs with a fixed 20 us step, and averages the current in each copy's VDD pin from 40 to 50 ms. It gave 0.1160 nA and 2.277 nA, where the bench gives 0.1160 nA and 2.277 nA for the held-low and following cases once settled.

## Results

These figures are from the spec run of `bash .ci/run` on a clean clone of commit ff43ebc, whose seed-1 layouts are those of daxlate_lshc_1 at cb56b36 and of daxlate_lsh_1 at 05311fd. The schematic figures and those of the other seeds' layouts are in each cell's sizing note.

| figure | daxlate_lshc_1, tt | daxlate_lshc_1, ss | daxlate_lsh_1, tt | daxlate_lsh_1, ss |
|---|---|---|---|---|
| specification's limit on the lowest VDDL | 0.60 V | 0.60 V | 0.30 V | 0.40 V |
| lowest VDDL, extracted | 0.418 V | 0.574 V | 0.240 V | 0.384 V |
| nominal VDDL of the delays and static states | 0.60 V | 0.60 V | 0.40 V | 0.40 V |
| A rising to X rising, settled | 0.355 ns | 12.1 ns | 4.11 ns | 222 ns |
| A falling to X falling, settled | 3.06 ns | 18.2 ns | 6.73 ns | 274 ns |
| A falling to X falling, first edge after A high at DC | 3.06 ns | 18.2 ns | 6.74 ns | 318 ns |
| worst held level, settled | 5.0e-6 | 6.5e-7 | 0.0035 | 0.063 |
| static current, worse state, settled | 0.143 nA | 0.025 nA | 0.393 nA | 0.022 nA |
| island off, out_level (limit 0.1) | 1.8e-7 | 3.8e-8 | 8.3e-7 | 6.7e-7 |
| island off, supply_na (limit 2 nA) | 0.249 nA | 0.056 nA | 0.414 nA | 0.122 nA |

Every row of the specification on these benches is met at both corners. daxlate_lsh_1 converts at ss down to 0.384 V, 16 mV below its 0.40 V, and misses only its stretch figures of 0.20 V at tt and 0.30 V at ss, which gate nothing and stand on signoff/pending. Its worst held node is Q2 with A high at ss, 6.3% of VDD, which the idle leakers set. Once the island is off, both cells keep X within a millionth of VDD of a rail and draw less than half a nanoampere in both cases, at 1 ms and once settled. At ss, with A following VDDL down, X of daxlate_lsh_1 falls from VDD to VSS between the two times, passing mid-rail, which neither time sees.

### Before the island_off fixes

Before the keeper of daxlate_lsh_1 and XMN3 of daxlate_lshc_1, the same benches at 0c39a2f on the seed-1 layouts of ff9ff71 gave the figures below. They are the runs that found the misses.

| figure | daxlate_lshc_1, tt | daxlate_lshc_1, ss | daxlate_lsh_1, tt | daxlate_lsh_1, ss |
|---|---|---|---|---|
| island off, A following: X's distance at 1 ms, settled | 1.1e-5, 1.1e-5 | 0.0096, 0.0051 | 0.337, 0.441 | 3.2e-5, 0.0014 |
| island off, A following: current at 1 ms, settled | 1.89, 1.89 nA | 814, 1223 nA | 3823, 3848 nA | 4.16, 234.5 nA |
| island off, settled after, A held low and following | 16, 16 ms | 32, 16 ms | 16, 16 ms | 64, 64 ms |

With A following VDDL down, both pull-downs of the pair then had 0 V on their gates, and only leakage held Q1, the node that A pulled low. In daxlate_lsh_1 at tt Q1 settled at 0.577 V and X stayed at 0.671 V while the output inverter drew 3.85 uA. At ss Q1 rose over some milliseconds, X passed mid-rail near 4 ms and reached VSS by 8 ms, and the cell settled with Q1 at 0.82 V, drawing 234.5 nA. These agree with row 30 of the design review, from a deck written apart from the project on that layout. daxlate_lshc_1 did the same at ss, with X passing mid-rail near 2 ms and 1223 nA through the output inverter once settled. Neither 1 ms nor the settled state sees X pass mid-rail, nor the several microamperes that both cells drew at ss in between, which the rule allows.

The reference's shifter converts down to 0.36 V with a delay of 12 ns (Table I), works at 0.40 V at its worst corner (Section IV) and draws 130 pW of static power at 0.4 V (abstract), in a 0.18 um process at VDDH = 1.8 V. daxlate_lsh_1 reaches a lower VDDL at tt and meets the same worst-corner figure with 16 mV to spare, but it is slower, because its VDD of 1.2 V gives the pull-ups and generators less drive.
