# Condition study

## What it compares

Section III of "A Low-Power Subthreshold to Above-Threshold Voltage Level Shifter" models each transistor as a line above its threshold, with a current of G_m (V_GS - V_t), and finds that the conventional shifter of its Fig. 1(a) converts while G_mN1 (VDDL - V_tN1) > G_mP1 VDDH. Here MN1 is the pull-down driven from VDDL and MP1 the pull-up that it must overcome, fully on from VDDH. We fit G_m and V_t to XMN1 and XMP1 of daxlate_lshc_1, compute the VDDL at which the two sides are equal, and set it beside the lowest VDDL at which the cell converts in simulation. The study gates nothing.

## Method

`python3 benches/gm_vt.py` sweeps each device of the committed schematic at DC, alone, with its gate from 0 to VDD in 10 mV steps and its drain at the far rail, so that |V_DS| = VDD. XMN1 has five fingers of 0.63 by 0.13 um and XMP1 one of 0.30 by 1.66 um. Following the architecture's definition, G_m is the slope of a least-squares line through the drain current over the upper half of the gate swing, from VDD/2 to VDD, and V_t is where that line meets the voltage axis. This fit gives the study's main figures. The same run also puts a second line through just the two points at VDD/2 and VDD, to show how much V_t depends on the points a line is fitted to. The corners are those of the sizing runner, tt at 1.2 V and 25 C and ss at 1.32 V and 0 C, with the kit's cornerMOSlv models. The condition's VDDL is V_tN1 + G_mP1 VDD / G_mN1, and at ss its nominal value is the applied one over 0.9.

tests/benches/test_gm_vt.py checks both fits on curves written by hand, a straight line and a parabola whose lines we worked out by hand, and the condition against a hand calculation. It also checks that the two-point fit fails when the curve has no point at VDD/2 or at VDD, or a current that is not a number. tests/sizing/test_second_gm_vt.py repeats the fit of XMN1 at ss from five operating points of a deck of its own, and the two agree within 5% in G_m and 20 mV in V_t.

## Results

The fitted values are from one run of `python3 benches/gm_vt.py`. The lowest working VDDL on the schematic is from the sizing note of daxlate_lshc_1, and on the extracted netlist from `signoff sim signoff/daxlate.toml sweep_lshc_1`. All VDDL figures are nominal, with the applied value at ss in brackets.

| figure | tt | ss |
|---|---|---|
| G_mN1 | 1971 uS | 1910 uS |
| V_tN1 | 0.625 V | 0.689 V |
| G_mP1 | 9.72 uS | 10.99 uS |
| V_tP1 | 0.583 V | 0.658 V |
| G_mP1 VDD / G_mN1 | 5.9 mV | 7.6 mV |
| VDDL of the condition | 0.630 V | 0.774 V (0.696 V) |
| lowest working VDDL, schematic | 0.420 V | 0.576 V (0.518 V) |
| lowest working VDDL, extracted | 0.420 V | 0.576 V (0.518 V) |

## Discussion

With the least-squares fit, the condition puts the failure point 0.21 V above the simulated one at tt and 0.20 V above it at ss, so it is conservative at both corners. The pull-up term is small, 6 to 8 mV, because MP1 is one narrow, long finger against five wide, short ones. So the condition comes down to VDDL > V_tN1.

The V_t of the model is the cause of the gap. It is the intercept of a line fitted to the strong-inversion half of the curve, and MN1 conducts well below it, as the cell's conversion at 0.42 V at tt shows. Below the intercept the model gives MN1 no current at all, while the real device still carries a subthreshold current that falls exponentially with VDDL. The cell keeps converting until that current no longer clears Q1 against MP1 within the half period. The model has neither the subthreshold current nor the half period, so it describes when MN1 wins in strong inversion, not where a shifter sized for low inputs fails. That the extracted and schematic figures agree at both corners shows that the wiring of the 20-site layout does not move the failure point of this cell.

## How V_t moves with the fit range

The drain current of XMN1 is not a straight line over the upper half of the gate swing. It bends upward, with a slope that grows towards VDD. So the line of the model depends on the points it is fitted to, and V_t, its intercept, depends on them most. The line through the two ends of the range lies above the curve between them, while the least-squares line follows the middle points. With nearly the same slope, the two-point line meets the voltage axis earlier.

The table sets the two fits side by side, from one run of `python3 benches/gm_vt.py` that gave the least-squares figures of the results table unchanged. VDDL figures are nominal, with the applied value at ss in brackets.

| figure | tt, least squares | tt, two points | ss, least squares | ss, two points |
|---|---|---|---|---|
| G_mN1 | 1971 uS | 1920 uS | 1910 uS | 1845 uS |
| V_tN1 | 0.625 V | 0.564 V | 0.689 V | 0.627 V |
| G_mP1 | 9.72 uS | 9.63 uS | 10.99 uS | 10.89 uS |
| V_tP1 | 0.583 V | 0.534 V | 0.658 V | 0.601 V |
| G_mP1 VDD / G_mN1 | 5.9 mV | 6.0 mV | 7.6 mV | 7.8 mV |
| VDDL of the condition | 0.630 V | 0.570 V | 0.774 V (0.696 V) | 0.705 V (0.634 V) |

G_m hardly moves, by 2.6% for XMN1 at tt and 3.4% at ss, and by under 1% for XMP1. V_tN1 drops by 60 mV at tt and 62 mV at ss, and the condition's VDDL drops with it, since the pull-up term stays at 6 to 8 mV.

The conclusion does not change. With the two-point line the condition still puts the failure point above the lowest working VDDL of daxlate_lshc_1, 0.570 V against 0.420 V at tt and 0.705 V against 0.576 V at ss. The gap shrinks from 0.21 V to 0.15 V at tt and from 0.20 V to 0.13 V at ss, but the condition stays conservative at both corners. That V_t alone moves by 60 mV with the choice of fit points is a measure of how loosely a single line describes MN1 over this range.
