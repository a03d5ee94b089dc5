# Device curves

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
