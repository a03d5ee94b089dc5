# Naklin

Naklin sizes and trims a variable-gain cascode LNA for 2.11 to 2.17 GHz on IHP SG13G2 at
1.2 V. The auxiliary device Mex cancels the third-order transconductance of the main device
Mm (derivative superposition), and a 4-bit DAC trims the gate bias of Mex to that null at
every corner. We prove the tool on a laid-out instance of the LNA. The tool is written in
Tcl, the circuit in hand-written SPICE, the layout in Magic Tcl, and sign-off is the
machine's `signoff` command.

## Fresh machine

```
make          # builds every layout, the device curves and the sizes, and runs signoff run signoff/lna.toml
make check    # the same, with the guard-ring check and the tcltest suite before signoff
```

`make` runs on the default kit, `KIT=ihp-sg13g2`. CI runs `.ci/run`, which calls
`make check` with an empty HOME, prints `signoff/pending` and ends with the line
`N passed, N failed` of the tcltest suite. `tclsh tests/all.tcl size` runs only the test
files whose names start with `size`, and exits with 1 when one of them fails.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/lna.toml` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason,
and that list is printed by CI.

## Tools

| tool | use |
|---|---|
| Magic 8.3 with the kit's magicrc | layout from `layout/*.tcl`, Magic DRC while building, the guard-ring check and its test layouts |
| KLayout Python module (`$PYTHON_EXE`) | adds EXTBlock over rppd to the GDS, test layouts |
| netgen, KLayout, ngspice | called by `signoff` for LVS, DRC and simulation |
| tclsh 8.6 with tcltest and tcllib | Naklin and its tests |
| ngspice 45 with the kit's OSDI models | Naklin's device sweeps, and the tests that run decks |
| `signoff` | the project's sign-off, configured in `signoff/lna.toml` |
| GNU make, patch, rsync | the flow, planted faults, the copy of the lock |

`.ci/run` installs make, tcl, patch and rsync from Debian where they are missing. The EDA
tools and the ihp-sg13g2 kit under `PDK_ROOT` come with the chip machine.

## Layout

| folder | contents |
|---|---|
| `bin/` | `naklin`, the command-line entry of the tool |
| `design/` | `targets.tcl`, the targets of the sizing, `sizes.tcl`, the device sizes that `naklin size` generates, the hand-written SPICE of each cell and of the signal path, and `curves/`, the device tables that `naklin characterise` generates |
| `layout/` | the Magic Tcl of each cell, shared helpers, the batch entry, `extblock.py`, the guard-ring list `rings.tcl` and its check `check_guard.tcl` |
| `naklin/` | the Tcl package |
| `signoff/` | the locked specification `lna.limits.toml`, `lna.toml` and `pending` |
| `tests/` | tcltest files, `cases/` for inputs we write, `fixtures/` for inputs taken from elsewhere (none yet), `faults/` for planted faults |
| `doc/` | the design review table and the sizing report that `naklin size` generates |

`signoff/lna.limits.toml` is an exact copy of the locked specification, made by
`rsync -rl --exclude pending` from the shared lock folder, and `signoff lock` compares the two.
It is never edited here.

## Cells built so far

| cell | contents | ports |
|---|---|---|
| lna_gm | Mm (48 fingers of 1.8 um) and Mex (24 fingers) in a mirror-symmetric row A12 B12 A24 B12 A12, a dummy group at each end, a ptap guard ring on VSS. Mm's source strips go down to the DEG bus, and Mex's to a metal2 bar under each Mex group that drops to the ring on metal1, under the DEG bus | gate, gex, DEG, mid, VSS |
| lna_cg | Mcg (38 fingers of 1.8 um) in its own p-well over nBuLay, an n-well ring on VDD, an inner ptap ring on bcg, and Rsub (rppd, w = 0.5 um, l = 9.6 um, 5.0 kOhm in the ngspice run of `tests/rsub.test` at tt) from bcg to VSS in its own tie ring | mid, drain, bcg, VDD, VSS |

The cells are drawn from `design/sizes.tcl`. lna_gm takes Mm in multiples of 4 and Mex in
multiples of 2, and lna_cg an even Mcg, whose p-well and rings grow with it. A group of an odd
count in the lna_gm row is mirrored by its partner, drain for drain. In trial builds both cells
passed Magic's DRC and signoff's drc, lvs and pex with Mcg of 16, 48, 80 and 100 fingers and Mm
of 48 to 64. At the sizes of `naklin size`, `make check` reports 364 um2 for lna_gm and
542.8 um2 for lna_cg.

Mm, Mex and Mcg carry `rfmode=1` in the cell SPICE. The kit's netgen setup deletes rfmode
before comparing, so LVS does not see it.

The rest of the signal path is in `design/signal_path.spice`, hand-written, for the sizing's
checks and tests until the top cell exists: Cin, CGS, the mirror of Mm (Mb under a replica of
Mcg, Mrc, and Rbias), one tap of the trim DAC (Mrep, Rtap, Rex and Cex), RL, Cout, the damped
drain capacitor Cadd with Radd, and the damped decoupling of VDD (Cdec and Rdec). The gate of
Mcg is VDD. `tests/sizes.test` holds every cell's SPICE and this file equal to
`design/sizes.tcl`.

## Sizing

`naklin size` sizes the signal path in closed form from the device curves and
`design/targets.tcl`, and writes `design/sizes.tcl` and the sizing report
`doc/sizing_report.rst`, both marked as generated. It follows the rules of the architecture
(Bias), in this order.

1. The supply. Mm's current is the largest for which the predicted supply, with Mex at its bias
   and the DAC counted, stays at most 1.9 mA at every process corner and temperature at 1.2
   and 1.26 V.
2. Mm is wide at that current, with VGS 110 mV below the g3 zero at tt, rounded to a multiple
   of 4 fingers. Mex has 24 fingers on VSS, biased from a tap above the replica Mrep at the VGS
   that gives a fifth of Mm's current at tt.
3. Mcg is the smallest even count of fingers that leaves Mm 250 mV between VDS and VDSsat at
   every sign-off corner. The step stops and names the corner where 100 fingers do not.
4. CGS, LS and LG come from the real-part and resonance conditions at tt, with the inductor
   losses and the Y-parameters of the devices at rfmode = 1. CGS is the value of lowest
   predicted NF at ss_hot among those with 11.5 dB of S21 there.
5. LL and Cout match the drain to 50 Ohm at tt. Gain above 11.5 dB at ss_hot goes into a damped
   capacitor at the drain, which lowers LL.

The model behind it is a small-signal network of the signal path (Mm, Mex and Mcg as their
tabulated Y-parameters at the operating point, the passives of the kit at the corner, the
inductors with their loss), solved by nodal analysis in `naklin/network.tcl`, and a DC
operating point from the DC tables, with the VSB = 0.5 V tables for Mcg and gds for the VDS of
Mm and Mb. Two things lie outside the curves, the narrow finger of Mb and its drain held well
below `mid`, so the mirror's current is corrected once by an ngspice operating point of the
mirror at tt. NF splits by source, each noise current taken to the output through the same
network, with the kit's drain noise (`sid`) for the channels.

The step then simulates the hand-written netlists at each sign-off corner: the operating point,
the .ac and .noise at 2.14 GHz, the supply at all 30 process, temperature and supply points,
and the S-parameters from 0.1 to 10 GHz with the VDD pin fed through 0, 1 and 2 nH of bond
wire. It refuses to run them when the netlists do not hold the sizes it has just written.

```
make size            # writes build/size/sizes.tcl and build/size/sizing_report.rst
make update-sizes    # copies them over design/sizes.tcl and doc/sizing_report.rst
```

From `make size` on the committed sources (predicted / simulated):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gm of Mm (mS) | 14.39 / 15.33 | 14.17 / 14.59 | 15.14 / 16.31 |
| Cgs as Ct (pF) | 0.475 / 0.480 | 0.488 / 0.493 | 0.465 / 0.468 |
| input real part (Ohm) | 50.0 / 50.0 | 48.8 / 49.2 | 51.6 / 50.3 |
| headroom of Mm (mV) | 345 / 349 | 253 / 258 | 432 / 438 |
| S21 (dB) | 12.36 / 12.03 | 11.50 / 11.07 | 12.72 / 12.55 |
| NF (dB) | 2.35 / 2.29 | 2.74 / 2.67 | 1.89 / 1.85 |
| supply (mA) | 1.709 / 1.729 | 1.695 / 1.717 | 1.758 / 1.745 |
| lowest mu, 1 to 10 GHz (simulated) | 1.0195 at 1 GHz | 1.0253 at 1 GHz | 1.0148 at 1 GHz |

The lowest mu falls at 1 GHz, where it is the inverse magnitude of S22 of the DC-blocked
output (1.0199, 1.0257 and 1.0151), so the aim of 1.02 is missed at tt and ff_cold by that
port loss alone. The report holds the rest: every size, S11 and S22 over the band, S11 with LS
halved, the NF split, mu at 0.1 GHz, the supply at all 30 points, the sign of g3 of Mm at every
corner (positive at all 15, since Mm sits below its g3 zero), and the CGS scan.

`tests/size.test` reruns the sizing and compares it with ngspice on the hand-written netlists:
gm, Cgs and the input real part at tt within 15%, the headroom at ss_hot within 30 mV, and S21
at tt within 1 dB, which a doubled gain (3 dB) would break. It tests the comparisons (14.9%
passes and 15.1% fails in both signs, 249 mV of headroom fails and 251 mV passes, the worst of
two corners in both orders), a missing, truncated or garbled operating-point file, the stop
on Mcg, the nodal solver on circuits with hand answers, and garbled targets and corners. The
planted fault `tests/faults/s21_doubled.patch` doubles the predicted power gain, and signoff's
rebuilt check catches the sizes that follow from it.

## Device curves

`naklin characterise` sweeps VGS of one 1.8 um finger of sg13_lv_nmos at VDS = 0.5 V (near
where `mid` sits) at the five process corners of cornerMOSlv (mos_tt, mos_ss, mos_ff, mos_sf,
mos_fs) and at -40, 27 and 85 C, for L = 0.13 um and every other length that the design's
netlists use (none yet). Each corner and temperature gets four runs: a DC sweep with the
body on the source, the same sweep at VSB = 0.5 V for the cascode device, an RF run at the
kit's rfmode = 1, and a nested sweep of VGS and VDS with the body on the source. Each run is
one ngspice process with one thread in its own folder under `build/characterise/`, beside a
copy of the kit's `.spiceinit`. A run that exits with an error or a signal, prints an error
line, or leaves no result file stops the step with the run folder named, and the old tables
stay as they were.

```
make curves          # writes build/curves/, as make check does
make update-curves   # copies them over design/curves/ to be committed
bin/naklin characterise -out DIR -jobs N -kit ihp-sg13g2 -lengths {0.13}
```

The files in `design/curves` are these, for L = 0.13 um (`l130`), each corner (`tt` and so
on) and each temperature (`m40`, `27`, `85`):

| file | contents |
|---|---|
| `nmos_l130_tt_27.csv` | DC table, VSB = 0 |
| `nmos_l130_tt_27_vsb500.csv` | DC table, VSB = 0.5 V (body at -0.5 V, source at 0) |
| `rf_l130_tt_27.csv` | Y-parameters at 2.14 GHz, rfmode = 1 |
| `nmos_l130_tt_27_vds.csv` | Taylor coefficients of ID in VGS and VDS, VSB = 0 |
| `g3_zero.csv` | where g3 falls through zero, VSB = 0 |

A DC table holds, every 10 mV from 0 to 1.2 V and per um of width:

| column | contents |
|---|---|
| `vgs_v` | gate-source voltage |
| `id_ua_um` | drain current |
| `gm_id_v` | gm/ID |
| `gm_ms_um` | gm, from the swept current |
| `gm_kit_ms_um` | gm from the model's operating point, the check on the line before |
| `cgg_ff_um` | gate capacitance with the overlaps (PSP's cgg + cgsol + cgdol) |
| `ft_ghz` | gm / (2 pi cgg) |
| `g2_ma_v2_um` | g2, half the second derivative of the swept current |
| `g3_ma_v3_um` | g3, one sixth of the third derivative of the swept current |
| `vdsat_v` | saturation voltage, the model's vdss (V, not per um) |
| `gds_ms_um` | output conductance from the model's operating point |
| `gmb_ms_um` | body transconductance from the model's operating point |
| `sid_a2_hz_um` | drain current noise density from the model's operating point (A^2/Hz per um) |

The sweep runs at 5 mV and the derivatives are five-point central differences. g3 is a third
derivative, so the decks set reltol = 1e-7 and abstol = 1e-16. In scratch sweeps at the
default reltol, single points of the current were off by about 1e-3 and g3 read 19 times too
large there (tt, 27 C, 0.59 V), and at ss, -40 C with abstol = 1e-15, g3 fell through zero
near 0.05 V where it is positive. The step fails when gm from the current is more than 2%
off the kit's gm at 0.60 V, in the body-biased tables as well. In the committed tables the
two agree to 1e-6 there. The DC tables hold figures of the quasi-static device (rfmode = 0),
so the extra gate capacitance and gate resistance of rfmode = 1 are not in them.

From `make curves` on the committed sources, at tt, 27 C and VGS = 0.6 V, vdsat is 0.186 V,
and the body bias of 0.5 V takes ID from 19.45 to 10.68 uA/um and gm from 0.2015 to
0.1292 mS/um. The tt, 27 C table from `make curves` on the committed sources gives
g2 = 0.7018 mA/V^2 per um at VGS = 0.60 V.

The IM3 of the cascode also comes from the way the drain current of Mm depends on VDS near
saturation, so the Volterra analysis of the sizing needs the whole Taylor expansion of ID in VGS
and VDS to third order. The VDS tables hold it, every 10 mV of VGS from 0.30 to 0.90 V and
every 25 mV of VDS from 0.25 to 0.75 V, per um of width, so that at each grid point

```
I(vgs + a, vds + b) = I + gm a + gds b + g2 a^2 + x11 a b + go2 b^2 + g3 a^3 + x21 a^2 b + x12 a b^2 + go3 b^3
```

| column | contents |
|---|---|
| `vgs_v`, `vds_v` | the grid point |
| `id_ua_um` | drain current |
| `gm_ms_um` | dI/dvgs |
| `gds_ms_um` | dI/dvds |
| `g2_ma_v2_um` | (1/2) d2I/dvgs2 |
| `x11_ma_v2_um` | d2I/dvgs dvds |
| `go2_ma_v2_um` | (1/2) d2I/dvds2 |
| `g3_ma_v3_um` | (1/6) d3I/dvgs3 |
| `x21_ma_v3_um` | (1/2) d3I/dvgs2 dvds |
| `x12_ma_v3_um` | (1/2) d3I/dvgs dvds2 |
| `go3_ma_v3_um` | (1/6) d3I/dvds3 |

They come from one nested DC sweep per corner and temperature, VGS from 0.28 to 0.92 V in
5 mV steps inside and VDS from 0.15 to 0.85 V in 12.5 mV steps outside, at the tolerances of
the plain sweep. Every coefficient is a five-point central difference, and a mixed one is the
difference in one variable of the differences in the other. The step fails when ID, gm, g2 or
g3 at 0.60 V, 0.50 V is more than 1% off the DC table of the same run, or gds more than 2% off
the kit's gds there. In the committed tables they agree to all six digits. The third
difference has an error of order the step squared, which shows in go3 near saturation. In a
scratch sweep at half the steps (tt, 27 C), go3 moved by 1.2% at VGS = 0.58 V, VDS = 0.30 V
and by up to 1.4% at VDS = 0.25 V, g3 by up to 0.5%, and every other column by less than
1e-4 wherever it is above 5% of its largest value.

The terms in VDS grow quickly as the device nears saturation. From `make update-curves` on
the committed sources, at tt, 27 C and VGS = 0.58 V (vdsat = 0.177 V):

| column | VDS = 0.50 V | VDS = 0.30 V | ratio |
|---|---|---|---|
| `gds_ms_um` | 0.01092 | 0.01277 | 1.17 |
| `x11_ma_v2_um` | 0.07547 | 0.1057 | 1.40 |
| `go2_ma_v2_um` | -0.003218 | -0.007980 | 2.48 |
| `x21_ma_v3_um` | 0.1451 | 0.3449 | 2.38 |
| `x12_ma_v3_um` | -0.03946 | -0.1614 | 4.09 |
| `go3_ma_v3_um` | 0.002051 | 0.02690 | 13.1 |

The RF tables give the common-source Y-parameters of the finger at 2.14 GHz, with port 1 at
the gate and port 2 at the drain, source and body grounded, VDS = 0.5 V, and VGS from 0.30 to
0.90 V every 10 mV. rfmode = 1 selects an NQS PSP model with gate resistance whose charge
operating-point values are not usable, so the figures come from one .ac run. Its deck holds,
for every VGS point, one copy of the device driven at the gate and one driven at the drain.
The values are in mS per um of width but hold for 1.8 um fingers only, because the gate
resistance does not scale per um with the finger width.

| column | contents |
|---|---|
| `vgs_v` | gate-source voltage |
| `y11_re_ms_um`, `y11_im_ms_um` | input admittance, gate current per gate volt |
| `y12_re_ms_um`, `y12_im_ms_um` | reverse transfer, gate current per drain volt |
| `y21_re_ms_um`, `y21_im_ms_um` | forward transfer, drain current per gate volt |
| `y22_re_ms_um`, `y22_im_ms_um` | output admittance, drain current per drain volt |

From `make curves` on the committed sources, at tt, 27 C and VGS = 0.6 V, Re(y21) is
0.2014 mS/um against 0.2015 mS/um of the DC gm_kit, and Im(y11) / (2 pi 2.14 GHz) is
1.857 fF/um against the rfmode = 0 cgg of 1.616 fF/um.

`g3_zero.csv` gives, for each corner and temperature at VSB = 0, the VGS, gm/ID and ID/W where
g3 falls through zero. Where it falls through zero more than once the steepest fall is given,
and `none` means it never does between 0 and 1.2 V. In the committed tables every run has
exactly one such fall. From `make curves` on the committed sources:

| temp | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 C | 0.743 V, 7.60 | 0.760 V, 8.48 | 0.699 V, 7.38 | 0.752 V, 8.02 | 0.722 V, 7.48 |
| 27 C | 0.690 V, 7.74 | 0.711 V, 8.65 | 0.646 V, 7.50 | 0.700 V, 8.17 | 0.668 V, 7.61 |
| 85 C | 0.651 V, 7.51 | 0.675 V, 8.35 | 0.606 V, 7.29 | 0.663 V, 7.91 | 0.629 V, 7.39 |

The figures are VGS and gm/ID (1/V) at L = 0.13 um, VDS = 0.5 V.

A full characterisation is 60 ngspice runs. `tests/characterise.test` runs a B-source of
known polynomial I(V) through the same runner and derivative code (gm, g2 and g3 within 1% of
the hand values at 0.6 V), compares ft with the kit's own fug, vdsat with an op run of the kit's
device and the drain noise with a .noise run of it at 2.14 GHz (3.1% apart), and holds gm
within 2% of the kit's in each committed table. It also puts a
known two-port of resistors, capacitors and a transconductance through the RF deck, runner
and reader (every Y-parameter within 0.5% of its closed form), and checks that the body bias
lowers ID in every committed corner. `tests/characterise_vds.test` puts a B-source of known
polynomial I(vgs, vds) through the nested deck, runner, reader and differences (every
coefficient within 1% of its hand value at 0.60 V, 0.50 V), holds each committed VDS table to
its DC table as the step does, and checks a missing, truncated or garbled sweep file, points
off the grid in either variable, the limits of the check in both signs, a failed nested run
and a garbled one in the whole step (the old tables stay), and that two nested runs give the
same table byte for byte. signoff's rebuilt check holds the tables that `make check` writes
equal to the committed ones.

## S-parameters and stability

`naklin/rf.tcl` measures a two-port in one ngspice run. The deck places the circuit between
two port nodes, each behind a plain 50 Ohm resistor from a source of 1 V, and runs every `.ac`
analysis twice, first with port 1 driven and then, after `alter` has moved the drive, with
port 2 driven. The complex port voltages of each analysis are appended to `ports.txt` with
16 digits. With port 1 driven, S11 = 2 V1 - 1 and S21 = 2 V2, and the same holds with the
ports swapped. Naklin gives the S-parameters, their magnitudes in dB and the Edwards-Sinsky
factors mu (load side) and mu' (source side) at every frequency, in double precision and
never rounded. Both ports sit at 0 V DC through their 50 Ohm, so a circuit must block any
other DC level at a port itself.

A frequency spec lists sweeps and single frequencies, for example `dec 40 0.1g 10g 2.14g`.
Each single frequency gets a one-point analysis of its own unless a sweep already holds it.

| proc | returns |
|---|---|
| `naklin::rf::job folder title circuit ports spec temp` | an ngspice job, for a circuit given as its `.lib` or `.include` lines and instance, and `ports` as two node names |
| `naklin::rf::measure jobs ?workers? ?kit?` | one dict per job, in order, with `folder`, `file`, `frequency`, `s11`, `s21`, `s12`, `s22` (each `{re im}`), `s11_db`, `s21_db`, `s12_db`, `s22_db`, `mu` and `mu_prime` |
| `naklin::rf::mu_min result from to ?key?` | the lowest mu from `from` to `to` and its frequency |
| `naklin::rf::mu_at result frequency ?key?` | mu at a swept frequency, and an error where none was swept |

A missing `ports.txt`, a line cut short, a field that is not a number, a frequency that does
not rise or appears twice, and runs on different frequencies all stop the measurement with
the file named. `tests/rf.test` checks the whole path on networks of known response, swept
from 0.1 to 10 GHz:

| network | figure | closed form | tool |
|---|---|---|---|
| pi pad, 150.48 and 37.35 Ohm | S21, S11 | -5.99978 dB | -5.99978 dB, -110.8 dB |
| pi pad, 150 and 37.5 Ohm, at 27 and 85 C | S21, S11 | -6.02060 dB, S11 = 0 | -6.02060 dB, S11 = 0 |
| L pad, 10 Ohm series, 10 kOhm shunt | mu, mu' | 1.01005, 1.01004 | the same within 1e-9 |
| L pad, 1 MOhm series, 1 MOhm shunt | mu, mu' | 1.00010, 1.00005 | the same within 1e-9 |
| series 1 pF | mu, mu' | 1 | 1 within 3e-13 |
| shunt conductance of -1 mS | mu, mu' | 0.904762 | 0.904762 |

The second L pad has |S11| and |S22| near 1, as the LNA has below 1 GHz. There a comparison
at six digits passes S-parameters held in single precision or to six digits, so the test
holds the tool to 1e-9 of the hand value.

## Guard rings

Extraction cannot see a missing guard ring, so `make check-guard` (part of `make check`)
reads every built GDS into Magic and confirms that each ring in `layout/rings.tcl` is present
and closed around every shape of the layer it guards. A new cell adds its rings to that list.
A ring is taken from the shapes of its layers that come within the listed distance of what it
guards, and a walk from the guarded shapes through free space, corner to corner too, must not
get out. The check prints the nearest distance from each closed ring to what it guards, and
fails on a missing ring, a gap (with its place), a guarded shape left outside or crossed, a
missing or damaged GDS, and an empty or garbled ring list. It reads rectangles only, so a
ring or guarded shape with a slanted edge is refused rather than left out.

| cell | ring | layers | guards | nearest (um) |
|---|---|---|---|---|
| lna_gm | guard | ptap | Mm, Mex and the dummies | 1.340 |
| lna_cg | pwell_tie | ptap, on bcg | Mcg | 1.340 |
| lna_cg | nwell | n-well wall over the nBuLay edge | Mcg | 2.840 |
| lna_cg | nwell_tie | ntap, on VDD | Mcg | 3.340 |
| lna_cg | rsub_tie | ptap, on VSS | Rsub | 1.000 |

The distances are from `make check-guard` on the built cells, and each agrees with the
geometry that the layout scripts draw (for lna_cg at 80 fingers, the inner edge of the bcg
ring lies at 42.10 um and the last gate of Mcg ends at 40.76 um). The rings are drawn at fixed
distances from the device edges, so the distances hold at every finger count.

The kit's latch-up rule LU.b and its wide-line spacing rules (M1.e, M1.f, M2.e to M5.f and
TM2.bR) are judged by signoff's drc, which runs the kit's KLayout deck with those rules. The
architecture (Layout) asks for our own scripts to measure them again, but we never write a
check that signoff makes, so there are none. Magic's DRC in the build also holds LU.b. In a
scratch build with the ptap ring of lna_gm deleted, or the bcg ring of lna_cg, Magic reported
LU.b errors and the cell did not build. That is why the planted fault of this check deletes the
ntap tie of the n-well ring, which builds.
