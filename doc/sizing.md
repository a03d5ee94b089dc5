# Sizing

`naklin size` sizes the signal path from the device curves and `design/targets.tcl`, and writes
`design/sizes.tcl` and the sizing report `doc/sizing_report.rst`, both marked as generated. It
follows the rules of the architecture (Bias, Trim DAC), in this order.

1. The current of Mm. A first sizing puts Mm 110 mV below its g3 zero at tt and Mex of 24
   fingers at a fifth of Mm's current, and lowers that current until the predicted supply, with
   the DAC counted, holds 1.9 mA at every process corner and temperature at 1.2 and 1.26 V. The
   current stays fixed from here on.
2. The width of Mm at that current, from the IM3 model below. Widths of 32 to 96 fingers in
   steps of 8 are tried, each with the total gate capacitance of the first sizing (CGS gives way
   to Mm's own) and matched again. The width of highest trimmed IIP3 at the worst sign-off
   corner is taken among those that keep the headroom floor and the NF aim at ss_hot.
3. The width of Mex, judged on noise and linearity together: the narrowest of 8, 12, 16, 24 and
   32 fingers whose trimmed IIP3 at the worst sign-off corner lies within 0.5 dB of the best
   width's, among those that hold the NF aim at ss_hot. Mrep has as many fingers as Mex, and Cex
   passes 0.7 of the gate signal to Mex's gate.
4. Mcg is the smallest even count of fingers that leaves Mm 250 mV between VDS and VDSsat at
   every sign-off corner. The step stops and names the corner where 100 fingers do not. The
   choice of Mcg from a simulated sweep between this floor and a stability ceiling (design
   review, T5 and RY5) is not built yet.
5. CGS, LS and LG come from the real-part and resonance conditions at tt. CGS is the value of
   lowest predicted NF at ss_hot, with Mex at a fifth of Mm's current, among those that give
   12 dB of S21 there with Mex at the bottom tap of the DAC, so that every code holds the gain.
6. LL and Cout match the drain to 50 Ohm at tt. Gain above 12 dB at ss_hot goes into a damped
   capacitor at the drain, which lowers LL. The model reads S21 at ss_hot about 0.6 dB above the
   `.ac` run of the netlists, so the gain is sized 1 dB above the aim of 11 dB.
7. The trim. At each process corner at -40, 27 and 85 C (1.2 V, resistors typical) and at each
   sign-off corner at its own supply, the bias of Mex of highest predicted IIP3 is searched from
   the shortest segment 0 of the DAC string that can be drawn (2 mV above VGS(Mrep)) up to the
   supply ceiling, the highest bias whose supply holds 1.9 mA at all thirty process, temperature
   and supply points. The DAC window is the spread of those best biases with a fifth of it on
   each side, held within the floor and the ceiling, and `naklin/dac.tcl` places the sixteen
   taps for the least worst IIP3 lost over the points. No segment is shorter than the shortest
   that can be drawn. Each segment is an rppd of 1 um, and the string carries Is (10 uA).

The bias of Mex is written as an offset above VGS(Mrep). At a corner the string's rppd moves
with its corner and temperature, and Mrep with the device, so the model puts Mex at VGS(Mrep)
of that corner plus the offset scaled by the rppd of a mean segment.

## The model

The small-signal network of the signal path holds Mm, Mex and Mcg as their tabulated
Y-parameters at rfmode = 1, the mirror (Mb under its replica Mrc, with Cb of 2 pF on the gate
of Mb), Rbias, Cex and Rex, the passives of the kit at the corner, and the inductors with their
loss. `naklin/network.tcl` solves it by nodal analysis. The DC operating point comes from the
DC tables, with the VSB = 0.5 V tables for Mcg and gds for the VDS of Mm and Mb. The mirror's
current is corrected once by an ngspice operating point of the mirror at tt. NF splits by
source, each noise current taken to the output through the same network, with the kit's drain
noise (`sid`) for the channels.

IM3 comes from a Volterra analysis by the method of nonlinear currents (`naklin/im3.tcl`). The
network is solved at each tone, the second-order currents of every device are injected at the
10 MHz difference and at twice each tone, and the third-order currents at 2 f1 - f2 and
2 f2 - f1. Mm, Mex, Mcg and Mb carry every Taylor coefficient of their drain current in VGS and
VDS to third order, from the tables with a VDS axis (doc/curves.md), at their own VGS and VDS.
Mcg's terms in VGS alone come from the tables at VSB = 0 and 0.5 V. The result is each IM3
product as a phasor referred to the fundamentals, X3 / (X1^2 conj(X2)), the same quantity that
the two-tone run measures (doc/twotone.md), and IIP3 follows in closed form,
IIP3 = 1 / (8 Rs |H|^2 |R|) with H the output per volt of source. The residual is the phasor
with Mex off, and the best bias is where the larger of the two products is least.

For a single degenerated device the analysis reduces to that of Aparin and Larson,
eps = g3 - 2 g2^2 / 3 (2 Z'(f1 - f2) + Z'(2 f1)) with Z' = Zs / (1 + g1 Zs), and
`tests/im3.test` holds it to that closed form: with g2 = 0 it is g3 in both signs, with g3 = 0
it is the interaction term in both signs of g2, with a reactive degeneration at 10 MHz the lower
product takes the conjugate, and each term in VDS matches its own hand case.

## The checks against ngspice

After writing the sizes, the step refuses to go on when the hand-written netlists
(`design/lna_gm.spice`, `design/lna_cg.spice`, `design/signal_path.spice`) do not hold them,
and then simulates them:

| run | where | what |
|---|---|---|
| operating point, `.ac` and `.noise` at 2.14 GHz | each sign-off corner, Mex on its predicted code | gm, Cgs, input real part, headroom, S21, NF, supply |
| `.op` | 30 process, temperature and supply points, Mex on the top code | supply and Mm's current |
| S-parameters, 0.1 to 10 GHz, 0, 1 and 2 nH of bond wire in VDD | each sign-off corner, its predicted code | mu and S22 |
| two-tone, -35 dBm per tone | tt: Mex off and 20 mV either side of the predicted best bias | the IM3 phasors against the model |
| two-tone, Mex off | tt: the body of Mcg held to its source by a bench capacitor, and rfmode = 0 | what the model leaves out |
| `.ac` into the gate of lna_gm | tt and ss_hot | the drawn gate of Mm against the schematic |

`make size` builds `make extract` first, because the last run reads the netlist that
`signoff extract` writes from the layout of lna_gm.

```
make size            # writes build/size/sizes.tcl and build/size/sizing_report.rst
make update-sizes    # copies them over design/sizes.tcl and doc/sizing_report.rst
```

## Figures

From `make size` on the committed sources (predicted / simulated, at each corner's code):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gm of Mm (mS) | 16.50 / 17.15 | 16.38 / 16.34 | 17.50 / 18.35 |
| Cgs as Ct (pF) | 0.515 / 0.525 | 0.521 / 0.530 | 0.511 / 0.519 |
| input real part (Ohm) | 53.0 / 54.4 | 52.8 / 54.6 | 54.0 / 53.8 |
| headroom of Mm (mV) | 360 / 366 | 268 / 275 | 447 / 456 |
| S21 (dB) | 12.80 / 12.24 | 12.06 / 11.36 | 13.06 / 12.70 |
| NF (dB) | 2.24 / 2.27 | 2.63 / 2.65 | 1.77 / 1.83 |
| supply (mA) | 1.504 / 1.524 | 1.506 / 1.522 | 1.553 / 1.527 |
| lowest mu, 2 to 10 GHz, worst bond wire (simulated) | 1.0251 | 1.0271 | 1.0223 |

Mm has 64 fingers at 1.432 mA (VGS 0.556 V at tt, 134 mV below its g3 zero), Mex 24 fingers,
Mcg 36 fingers and LL 9.43 nH. Every aim of the sizing holds in the simulated figures, and mu
stays above its bound below 2 GHz. At the top code the supply is 1.740 mA predicted and
1.710 mA simulated at its worst point (ff, 85 C, 1.26 V).

The best bias of Mex (V) against the scratch run of the wide-Mm sizing in the architecture
(Trim DAC), which had Mm 56, Mex 24 and Mcg 80 fingers at more current:

| corner | this sizing | scratch run |
|---|---|---|
| tt | 0.380 (23 uA, 30.8 mV above VGS(Mrep)) | 0.516 |
| ss_hot | 0.390 (17 uA, 23.2 mV above) | 0.578 |
| ff_cold | 0.363 (19 uA, 18.2 mV above) | 0.358 |

In this sizing Mex is best in weak inversion at every sign-off corner, and the model gives it
1.5, 0.6 and 1.0 dB of IIP3 over Mex off at tt, ss_hot and ff_cold (4.26, 1.61 and 2.22 dBm).
The two-tone runs at tt give +0.6 dB (3.30 against 2.68 dBm). The best biases of all eighteen
points lie from 12 to 65 mV above VGS(Mrep), so the DAC window runs from 2.0 to 75.0 mV, with
steps of 2 to 10 mV.

At tt the model's IM3 phasors lie 46 to 53 degrees from the simulated ones, past the limit of
30 degrees, while IIP3 with Mex off agrees within 0.05 dB and the best bias within 7.9 mV (22.9
against 30.8 mV above VGS(Mrep)). The residual is a near-cancellation of terms two to five times
its size (Mm's cubic terms against its interaction and VDS terms and Mcg's), so small terms that
the model leaves out turn it. The two runs of the last table show two of them: holding the body
of Mcg to its source at RF turns the simulated phasor by 23 degrees toward the model, and
rfmode = 0 moves it too. The miss stands in `signoff/pending` (`naklin:study:im3_model`).

The drawn gate of Mm, as `signoff extract` writes it, has 48.8 fF less capacitance and
0.34 Ohm less series resistance at tt than the schematic at rfmode = 1 (156.3 against
205.0 fF). signoff's netlist keeps rfmode = 1 and sets pre_layout = 0 on every finger, which
removes the model's own wiring estimate, and Magic's wiring capacitance puts part of it back.
The plan expected more capacitance after extraction. With that difference put into the model at
ss_hot, NF moves from 2.614 to 2.611 dB, so the input is not sized again.

## Tests

`tests/size.test` reruns the sizing and compares it with ngspice on the hand-written netlists:
gm, Cgs and the input real part at tt within 15%, the headroom at ss_hot within 30 mV, and S21
at tt within 1 dB, which a doubled gain (3 dB) would break. It tests the comparisons (14.9%
passes and 15.1% fails in both signs, 249 mV of headroom fails and 251 mV passes, the worst of
two corners in both orders), a missing, truncated or garbled operating-point file, the stop
on Mcg, the supply at the top code at all thirty points, the nodal solver on circuits with hand
answers, and garbled targets and corners. `tests/size_mex.test` tests the checks of the IM3
model (30 degrees just inside and past in both directions and across the negative real axis,
the bias further off named in both orders, 20 mV just inside and past), the fit of the best
bias with the upper product larger and with the lower larger, the bound on mu below 2 GHz, and
garbled inputs. `tests/dac.test` tests the window and the taps, and `tests/gate.test` the gate
measurement on stand-ins of known R and C.

Two planted faults guard this step. `tests/faults/s21_doubled.patch` doubles the predicted
power gain, and `tests/size.test` catches it. `tests/faults/im3_no_conjugate.patch` drops the
conjugate at the difference frequency from the lower IM3 product, and the hand case with a
reactive degeneration in `tests/im3.test` catches it.
