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
make extract  # signoff extract of lna_gm into build/extracted/, which the sizing reads
```

`make` runs on the default kit, `KIT=ihp-sg13g2`, and `make size` runs `make extract` before
it sizes. CI runs `.ci/run`, which calls `make check` with an empty HOME, prints
`signoff/pending` and ends with the line `N passed, N failed` of the tcltest suite. `tclsh tests/all.tcl size` runs only the test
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
| `naklin/` | the Tcl package, one file a step and its parts (below) |
| `signoff/` | the locked specification `lna.limits.toml`, `lna.toml` and `pending` |
| `tests/` | tcltest files, `cases/` for inputs we write, `fixtures/` for inputs taken from elsewhere (none yet), `faults/` for planted faults |
| `doc/` | design notes of each step (see Design notes), the design review table and the sizing report |

| file in `naklin/` | contents |
|---|---|
| `characterise.tcl` | the device sweeps and tables of `naklin characterise` |
| `size.tcl` | the rules of the sizing |
| `size_model.tcl` | the closed-form model |
| `size_mex.tcl` | the IM3 analysis of the signal path, the widths of Mm and Mex and the trim over the corner points |
| `size_sim.tcl` | the ngspice checks of the sizing |
| `size_report.tcl` | the sizing report and `design/sizes.tcl` |
| `im3.tcl` | Volterra IM3 by the method of nonlinear currents |
| `twotone.tcl` | the coherent two-tone run and its direct DFT |
| `rf.tcl` | two-port S-parameters and mu |
| `dac.tcl` | the DAC window and taps |
| `gate.tcl` | the drawn gate of Mm against the schematic |
| `network.tcl` | complex arithmetic and the nodal solver of the small-signal network |
| `ngspice.tcl` | runs ngspice decks in parallel, one thread and one folder each, and checks their logs |
| `spice.tcl` | reads SPICE numbers and the subcircuit instances of a netlist |
| `sizes.tcl` | reads `design/sizes.tcl` and compares it with the netlists |

`signoff/lna.limits.toml` is an exact copy of the locked specification, made by
`rsync -rl --exclude pending` from the shared lock folder, and `signoff lock` compares the two.
It is never edited here.

## Design notes

The design notes of each step are in `doc/`.

| document | contents |
|---|---|
| `doc/curves.md` | `naklin characterise` and the device tables |
| `doc/sizing.md` | `naklin size`: the rules, the IM3 model and the sizing of Mex, the trim DAC, the checks against ngspice, the drawn gate of Mm |
| `doc/rf.md` | two-port S-parameters and mu, `naklin/rf.tcl` |
| `doc/twotone.md` | the coherent two-tone run and its direct DFT, `naklin/twotone.tcl` |
| `doc/guard_rings.md` | the guard-ring check |
| `doc/design_review.rst` | the design review table |
| `doc/sizing_report.rst` | the sizing report that `naklin size` generates |

## Cells built so far

| cell | contents | ports |
|---|---|---|
| lna_gm | Mm (64 fingers of 1.8 um) and Mex (24 fingers) in a mirror-symmetric row of Mm's quarter, Mex's half, Mm's half, Mex's half and Mm's quarter (A16 B12 A32 B12 A16), a dummy group at each end, a ptap guard ring on VSS. Mm's source strips go down to the DEG bus, and Mex's to a metal2 bar under each Mex group that drops to the ring on metal1, under the DEG bus | gate, gex, DEG, mid, VSS |
| lna_cg | Mcg (36 fingers of 1.8 um) in its own p-well over nBuLay, an n-well ring on VDD, an inner ptap ring on bcg, and Rsub (rppd, w = 0.5 um, l = 9.6 um, 5.0 kOhm in the ngspice run of `tests/rsub.test` at tt) from bcg to VSS in its own tie ring | mid, drain, bcg, VDD, VSS |

The cells are drawn from `design/sizes.tcl`. lna_gm takes Mm in multiples of 4 and Mex in
multiples of 2, and lna_cg an even Mcg, whose p-well and rings grow with it. A group of an odd
count in the lna_gm row is mirrored by its partner, drain for drain. In trial builds both cells
passed Magic's DRC and signoff's drc, lvs and pex with Mcg of 16, 48, 80 and 100 fingers and Mm
of 48 to 64. At the sizes of `naklin size` (Mm 64, Mex 24 and Mcg 36 fingers), `make check`
reports 426.51 um2 for lna_gm and 526.59 um2 for lna_cg.

Mm, Mex and Mcg carry `rfmode=1` in the cell SPICE. The kit's netgen setup deletes rfmode
before comparing, so LVS does not see it.

The rest of the signal path is in `design/signal_path.spice`, written by hand, for the sizing's
checks and tests until the top cell exists: Cin, CGS, the mirror of Mm (Mb under a replica of
Mcg, Mrc, Rbias, and Cb on the gate of Mb), the string of the trim DAC (Mrep, as wide as Mex,
and sixteen rppd segments, tap k on node tk and tap 15 on IS), Rex from the port VDAC to the
gate of Mex, Cex, RL, Cout, the damped drain capacitor Cadd with Radd, and the damped
decoupling of VDD (Cdec and Rdec). The gate of Mcg is VDD. The switch tree that puts a tap on
VDAC comes with lna_dac, and until then a bench ties VDAC to a tap by its flattened name
(`xsp.t7`) or drives it. `tests/sizes.test` holds every cell's SPICE and this file equal to
`design/sizes.tcl`.

