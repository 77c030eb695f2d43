# Shifter benches

## Design

The sweep and static benches judge daxlate_lshc_1 and daxlate_lsh_1 on the netlists that signoff extracts from their layouts. Each is a [[bench]] of signoff/daxlate.toml that runs `benches/shifter_bench.py` once for each corner of the specification. The script takes signoff's model lines, parameters and netlist and runs the decks of the sizing runner that both shifters share (cells/shifter_sizing/), so the benches and the sizing notes decide a step in the same way.

| corner | devices | VDD | temperature | VDDL applied, daxlate_lsh_1 | VDDL applied, daxlate_lshc_1 |
|---|---|---|---|---|---|
| tt | typical | 1.20 V | 25 C | 0.40 V (parameter vddl) | 0.60 V (vddl_ref) |
| ss | slow | 1.32 V | 0 C | 0.36 V, 0.9 of 0.40 V | 0.54 V, 0.9 of 0.60 V |

The nominal VDDL of a bench is the applied value over the corner's VDDL scale. All VDDL figures below are nominal.

## Sweep

A is a 1 MHz square wave between 0 and VDDL, and X drives 5 fF. The nominal VDDL starts at VDD and steps down by 20 mV to 0.10 V. A step converts when X is past 10% or 90% of VDD 1 ns before each input edge and crosses VDD/2 exactly once for each of the four input edges. vddl_min is the bottom of the range from VDD down in which every step converts, refined in 2 mV steps below the last working 20 mV step. The plan asks for bisection there. We step down instead, nine runs where bisection takes four, because that is the runner's way and the resolution is the same.

When the step at VDD fails, the range is empty, and vddl_min stands 20 mV above VDD so that the row fails on its figure. no_conversion is 1 only when no step of the sweep converts. The bench also prints the A-to-X delays at the nominal VDDL, for the datasheet, and the count of working steps below the first failure.

The sweep reads X alone. signoff's extraction of a faulted layout names the inner nets otherwise, and the planted mirror-gate fault is judged by this bench (*Planted faults* in tests/faults).

## Static

The bench finds the DC point of each input state at the nominal VDDL. held_worst is the largest distance of Q1 or Q2 from its rail, as a fraction of VDD, and supply_na the current from VDD and VDDL together in the worse state. With A low it also finds the DC point with VDDL at 0 V and VDD on, and with VDD at 0 V and VDDL on, and prints X and the current of each. Those figures gate nothing.

## Results

These figures are from `signoff sim signoff/daxlate.toml BENCH` for each of the four benches, on the layouts of commit dbd6241. The schematic figures are from the sizing notes.

| figure | daxlate_lshc_1, tt | daxlate_lshc_1, ss | daxlate_lsh_1, tt | daxlate_lsh_1, ss |
|---|---|---|---|---|
| lowest VDDL, extracted | 0.420 V | 0.576 V | 0.262 V | 0.392 V |
| lowest VDDL, schematic | 0.420 V | 0.576 V | 0.258 V | 0.380 V |
| specification's limit | 0.60 V | 0.60 V | 0.30 V | 0.40 V |
| working steps below the first failure | 0 | 0 | 0 | 0 |
| nominal VDDL of the delays and DC points | 0.60 V | 0.60 V | 0.40 V | 0.40 V |
| A rising to X rising, extracted | 0.368 ns | 9.55 ns | 6.46 ns | 356 ns |
| A falling to X falling, extracted | 3.20 ns | 26.5 ns | 10.7 ns | 439 ns |
| worst held level, extracted | 4.9e-6 | 6.5e-7 | 0.0015 | 0.034 |
| static current, worse state, extracted | 0.140 nA | 0.025 nA | 0.249 nA | 0.010 nA |
| X with VDDL at 0 V | 0.0 V | 0.0 V | 0.0 V | 0.0 V |
| current with VDDL at 0 V | 0.754 nA | 0.015 nA | 0.155 nA | 0.0052 nA |
| current with VDD at 0 V | 0.0097 nA | 0.00026 nA | 0.013 nA | 0.00022 nA |

Every row of the specification on these benches is met at both corners. daxlate_lsh_1 misses its stretch figures of 0.20 V at tt and 0.30 V at ss, which gate nothing and stand on signoff/pending. The schematic delays of daxlate_lsh_1 in its sizing note are at 0.30 V at tt, so they are not comparable with the 0.40 V here.

The reference's shifter converts down to 0.36 V with a delay of 12 ns (Table I), works at 0.40 V at its worst corner (Section IV) and draws 130 pW of static power at 0.4 V (abstract), in a 0.18 um process at VDDH = 1.8 V. daxlate_lsh_1 reaches a lower VDDL at tt and meets the same worst-corner figure, and it is slower, because its VDD of 1.2 V gives the pull-ups and generators less drive.
