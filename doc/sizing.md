# Sizing

`naklin size` sizes the LNA from the device curves, `design/targets.tcl` and the choices of the
leverage study in `design/leverage.tcl`, and writes `design/sizes.tcl` and the sizing report
`doc/sizing_report.rst`, both marked as generated. It is closed form on the study's inputs (CGS,
Mcg, Mex's width, the S21 that the drain network keeps at ss_hot and the DAC window), and it
stops, naming each value, where what it would write differs from the candidate that the study
ran and committed (design review RZ4). It follows the rules of the architecture (Bias, Trim DAC),
in this order.

1. The current of Mm. The sizing puts Mm 110 mV below its g3 zero at tt and Mex at a fifth of
   Mm's current, and lowers that current until the predicted supply, with the DAC counted, holds
   1.9 mA at every process corner and temperature at 1.2 and 1.26 V. Mm's width follows from
   that current at that VGS, in steps of four fingers. No width comes from the IM3 model.
2. Mex and Mrep have the study's count of fingers, and Cex passes 0.7 of the gate signal to
   Mex's gate.
3. Mcg has the study's count, which must leave Mm 250 mV between VDS and VDSsat at every
   sign-off corner; the step stops where it does not. Without a study, Mcg is the smallest even
   count that does.
4. CGS is the study's, and LS and LG come from the real-part and resonance conditions at tt.
   Without a study, CGS is the value of lowest predicted NF at ss_hot among those that give
   12 dB of S21 there with Mex at the bottom tap of the DAC.
5. LL and Cout match the drain to 50 Ohm at tt, with the load that the steering branch puts on
   the drain in the maximum mode (a series R and C at 2.14 GHz from an ngspice `.ac` of
   lna_steer at tt). Predicted gain at ss_hot above the study's S21 aim (12 dB where the study
   leaves the closed form's, the aim of 11 dB and the model's 1 dB over the `.ac`) goes into a
   damped capacitor at the drain, Cadd, which lowers LL.
6. The DAC string: sixteen taps in fifteen equal steps over the study's window, each segment an
   rppd of 1 um carrying Is (10 uA). Each sign-off corner's code is the tap nearest the study's
   best bias there.

`naklin leverage` (`make leverage-study`, outside CI) builds each candidate by this closed form
and runs it; its method and tables are in `doc/leverage.md`.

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

After writing the sizes, the step refuses to go on when the netlists of the block
(`design/lna.spice` and its cells) do not hold them, and then simulates the block in the
maximum mode. A code is set on TRIM0 to TRIM3. For Mex off or at a given bias, a bench source
holds `vdac` against the switch tree at code 0, which moves only the string. The switches,
inverters, the second mirror leg and lna_steer come from fixed sizes in `design/targets.tcl`.

| run | where | what |
|---|---|---|
| operating point, `.ac` and `.noise` at 2.14 GHz | each sign-off corner, Mex on its predicted code | gm, Cgs, input real part, headroom, S21, NF and each element's part of F - 1, supply |
| `.op` | 30 process, temperature and supply points, Mex on the top code | supply and Mm's current |
| S-parameters, 0.1 to 10 GHz, 0, 1 and 2 nH of bond wire in VDD | each sign-off corner, its predicted code | mu and S22 |
| two-tone, -35 dBm per tone | tt: Mex off and 20 mV either side of the predicted best bias | the IM3 phasors against the model |
| two-tone, Mex off | tt: the body of Mcg held to its source by a bench capacitor, and rfmode = 0 | what the model leaves out |
| `.ac` into the gate of lna_gm | tt and ss_hot | the drawn gate of Mm against the schematic |
| the sparam and supply benches of the specification | tt, rfmode = 1 and 0 | the bench figures against the model, and what rfmode changes |
| the noise bench of the specification | each sign-off corner | NF against the model and the sizing's own run, the margin to the specification's limit and the reserve to the aim |
| the sparam bench with LS halved | each sign-off corner | the highest S11 in the band, which the planted fault ls_halved moves |

`make size` builds `make extract` first, because the last run reads the netlist that
`signoff extract` writes from the layout of lna_gm.

```
make size            # writes build/size/sizes.tcl and build/size/sizing_report.rst
make update-sizes    # copies them over design/sizes.tcl and doc/sizing_report.rst
```

## Figures

From `make size` on the committed sources, on the whole block (predicted / simulated, at each
corner's predicted code, 10, 7 and 10):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gm of Mm (mS) | 15.61 / 16.50 | 15.43 / 15.72 | 16.49 / 17.60 |
| Cgs as Ct (pF) | 0.485 / 0.492 | 0.492 / 0.499 | 0.479 / 0.485 |
| input real part (Ohm) | 52.8 / 52.8 | 52.2 / 52.5 | 53.9 / 52.7 |
| current of Mm (mA) | 1.433 / 1.450 | 1.441 / 1.461 | 1.474 / 1.450 |
| S21 (dB) | 12.82 / 12.29 | 12.09 / 11.48 | 13.17 / 12.76 |
| NF, noise bench (dB) | 2.265 / 2.232 | 2.659 / 2.594 | 1.801 / 1.808 |
| lowest mu, 2 to 10 GHz, worst bond wire (simulated) | 1.0306 | 1.0308 | 1.0294 |

Mm has 56 fingers at 1.433 mA (VGS 0.565 V at tt, 125 mV below its g3 zero), Mex 24 fingers,
Mcg 38 fingers and LL 9.04 nH. The load of the steering branch on the drain moved the sizing
from the one before (Mm 64, Mcg 36, LL 9.43 nH): without it in the model the branch cost
0.48 dB of S21 at tt in a scratch `.ac` run. The sizing report gives the rest (the split of NF, the supply at
every point, the trim points and the DAC), and the sparam and supply benches at tt beside the
model. The noise bench leaves 0.406 dB to the specification's 3.0 dB and 0.206 dB to the aim
of 2.8 dB at ss_hot, the thinnest margin. The model reads NF 0.065 dB above the bench there: it
puts 0.085 of F - 1 in RL, Mb, Rbias and Rex where the run finds 0.035, and it leaves out
elements that add 0.031, the most of it from the EN_MAIN switch in the bias path (Men_p). At tt the model's IM3 phasors lie 70 to 102 degrees from the two-tone runs of the block,
past the limit of 30 degrees, and the model reads IIP3 with Mex off 1.1 dB above the run (4.58
against 3.48 dBm). The miss stands in `signoff/pending` (`naklin:study:im3_model`).

The drawn gate of Mm, as `signoff extract` writes it, is in the sizing report (Drawn gate of
Mm). signoff's netlist keeps rfmode = 1 and sets pre_layout = 0 on every finger, which removes
the model's own wiring estimate, and Magic's wiring capacitance puts part of it back.

## Tests

`tests/size.test` reruns the sizing and compares it with ngspice on the block:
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
