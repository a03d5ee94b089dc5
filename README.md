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
make check-dac  # the taps of the trim DAC at tt, and every code through the switch tree
make twotone-proof  # the two-tone method and settle proofs, a study outside CI (doc/twotone_proof.md)
make leverage-study # the gate drive, Mcg and Mex's width from two-tone runs, a study outside CI (doc/leverage.md, design/leverage.tcl)
make twotone-proof-chosen  # the two-tone proofs again on the chosen block, outside CI (doc/twotone_proof_chosen.md)
```

`tclsh bin/naklin trim` is the twotone bench, Naklin's trim search, which signoff runs as a
`command` bench with its own environment (doc/twotone.md).

`make` runs on the default kit, `KIT=ihp-sg13g2`, and `make size` runs `make extract` before
it sizes. `make check` runs the guard-ring check, `make check-dac` and the tcltest suite before
signoff. CI runs `.ci/run`, which calls `make check` with an empty HOME, prints
`signoff/pending` and ends with the line `N passed, N failed` of the tcltest suite. `tclsh tests/all.tcl size` runs only the test
files whose names start with `size`, and exits with 1 when one of them fails. A test case that
fails and stays in has a row `naklin:test:NAME` in `signoff/pending`: the suite prints it as a
listed miss and does not count it, and counts it as failed once it passes, until its row goes.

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
| `design/` | `targets.tcl`, the targets of the sizing, `leverage.tcl`, the choices that `naklin leverage` generates and the sizing reads, `sizes.tcl`, the device sizes that `naklin size` generates, the SPICE of each cell and of the top cell `lna`, and `curves/`, the device tables that `naklin characterise` generates |
| `benches/` | the sparam, noise and supply benches of the specification, plain ngspice decks that signoff runs |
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
| `size_mex.tcl` | the IM3 analysis of the block, kept as a check of direction, and the DAC string over the study's window |
| `size_sim.tcl` | the ngspice checks of the sizing |
| `size_report.tcl` | `design/sizes.tcl` and the sizing report's design, corners, aims and supply |
| `size_report_studies.tcl` | the sizing report's parts on the noise figure, the benches at tt, LS halved, the study's inputs, the DAC, the IM3 model and the drawn gate |
| `leverage.tcl` | `naklin leverage`, the runs of the leverage study: candidates built by the size step's closed form, the Mex bias sweeps, the small-signal figures, mu and the stability ceiling of Mcg |
| `leverage_rules.tcl` | the rules of that study: its sweep lines, the bounds, the choice of a step and the DAC window |
| `leverage_report.tcl` | its table (doc/leverage.md) and its choices file (design/leverage.tcl) |
| `bench.tcl` | reads a bench deck, runs its lines around the block or a stand-in, and reads the figures it prints |
| `dac_check.tcl` | `naklin dactaps`, the taps of the trim DAC against the string |
| `im3.tcl` | Volterra IM3 by the method of nonlinear currents |
| `twotone.tcl` | the coherent two-tone run and its direct DFT |
| `trim.tcl` | the trim search over the sixteen codes |
| `twotone_bench.tcl` | `naklin trim`, the twotone bench that runs the search on the block signoff hands over |
| `twotone_proof.tcl` | `naklin proof`, the runs of the two-tone proofs on the block and a variant with a null, and the side-by-side cost |
| `twotone_proof_judge.tcl` | the rules of those proofs: windows at every start judged against their reference, the least settle of each scheme, the method and the floor |
| `twotone_proof_report.tcl` | the tables of those proofs |
| `twotone_proof_chosen.tcl` | `naklin proof -chosen design/leverage.tcl`, the same proofs on the block that the leverage study chose, at its best biases |
| `rf.tcl` | two-port S-parameters and mu |
| `noise.tcl` | reads the noise contributions of a `.noise` run and sums them by part of the sizing's model |
| `dac.tcl` | the DAC window and taps |
| `gate.tcl` | the drawn gate of Mm against the schematic |
| `network.tcl` | complex arithmetic and the nodal solver of the small-signal network |
| `ngspice.tcl` | runs ngspice decks in parallel, one thread and one folder each, and checks their logs |
| `spice.tcl` | reads SPICE numbers and the subcircuit instances of a netlist |
| `sizes.tcl` | reads `design/sizes.tcl`, compares it with the netlists and sets a netlist's sizes from it |

`signoff/lna.limits.toml` is an exact copy of the locked specification, made by
`rsync -rl --exclude pending` from the shared lock folder, and `signoff lock` compares the two.
It is never edited here.

## Design notes

The design notes of each step are in `doc/`.

| document | contents |
|---|---|
| `doc/lna.md` | the block: cells, pins, bias, trim DAC, steering and supply |
| `doc/benches.md` | the sparam, noise and supply benches and their checks |
| `doc/curves.md` | `naklin characterise` and the device tables |
| `doc/sizing.md` | `naklin size`: the rules, the IM3 model and the sizing of Mex, the trim DAC, the checks against ngspice, the drawn gate of Mm |
| `doc/rf.md` | two-port S-parameters and mu, `naklin/rf.tcl` |
| `doc/twotone.md` | the coherent two-tone run and its direct DFT, the trim search, the twotone bench, its method, settle and cost |
| `doc/twotone_proof.md` | the tables that `make twotone-proof` generates: the method against gear, the settle at every window start, the side-by-side cost |
| `doc/twotone_proof_chosen.md` | the same proofs on the block that the leverage study chose, at its best biases at tt and ss_hot (design review RZ2) |
| `doc/leverage.md` | the tables that `make leverage-study` generates: each step of the gate drive, Mcg and Mex, the bounds, the choice and the DAC window |
| `doc/guard_rings.md` | the guard-ring check |
| `doc/design_review.rst` | the design review table |
| `doc/sizing_report.rst` | the sizing report that `naklin size` generates |


## Cells

The block is described in `doc/lna.md`. Only lna_gm and lna_cg are drawn so far, and signoff
judges the specification on the schematic of `lna` until the rest is drawn in Release 3.

| cell | contents | ports | layout |
|---|---|---|---|
| lna_gm | Mm and Mex in a mirror-symmetric row of Mm's quarter, Mex's half, Mm's half, Mex's half and Mm's quarter, a dummy group at each end, a ptap guard ring on VSS. Mm's source strips go down to the DEG bus, and Mex's to a metal2 bar under each Mex group that drops to the ring on metal1, under the DEG bus | gate, gex, DEG, mid, VSS | `layout/lna_gm.tcl` |
| lna_cg | Mcg in its own p-well over nBuLay, an n-well ring on VDD, an inner ptap ring on bcg, and Rsub (rppd, w = 0.5 um, l = 9.6 um, 5.0 kOhm in the ngspice run of `tests/rsub.test` at tt) from bcg to VSS in its own tie ring | mid, drain, bcg, VDD, VSS | `layout/lna_cg.tcl` |
| lna_bias | Mb under its replica Mrc, Cb, the EN_MAIN switch and pull-down, Rbias, the second leg and PMOS mirror of the string current, Mrep | IBIAS, EN_MAIN, gate, vbias, is, rep, VDD, VSS | Release 3 |
| lna_dac | the string of sixteen rppd segments, four inverters, the switch tree of 30 pass devices, Rex and Cex | TRIM0 to TRIM3, rep, is, vdac, gex, gate, VDD, VSS | Release 3 |
| lna_steer | Ccouple, Msteer, Rsd, the EN_STEER switch and hold-down | drain, VCTRL, EN_STEER, VDD, VSS | Release 3 |
| lna | the cells, Cin, CGS, RL, Cout, Cadd with Radd, Cdec with Rdec | the pins of the architecture | Release 3 |

The cells are drawn from `design/sizes.tcl`. lna_gm takes Mm in multiples of 4 and Mex in
multiples of 2, and lna_cg an even Mcg, whose p-well and rings grow with it. A group of an odd
count in the lna_gm row is mirrored by its partner, drain for drain. In trial builds both cells
passed Magic's DRC and signoff's drc, lvs and pex with Mcg of 16, 48, 80 and 100 fingers and Mm
of 48 to 64. Mm, Mex and Mcg carry `rfmode=1` in the cell SPICE. The kit's netgen setup deletes
rfmode before comparing, so LVS does not see it.

The SPICE of every cell is written by hand, except the string and the switch tree of lna_dac,
which are regular and were typed out by a one-off script. `tests/sizes.test` holds every
instance to `design/sizes.tcl`.
