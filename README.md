# Naklin

Naklin sizes and trims a variable-gain cascode LNA for 2.11 to 2.17 GHz on IHP SG13G2 at
1.2 V. The auxiliary device Mex cancels the third-order transconductance of the main device
Mm (derivative superposition), and a 4-bit DAC trims the gate bias of Mex to that null at
every corner. We prove the tool on a laid-out instance of the LNA. The tool is written in
Tcl, the circuit in hand-written SPICE, the layout in Magic Tcl, and sign-off is the
machine's `signoff` command.

## Fresh machine

```
make          # builds every layout from source and runs signoff run signoff/lna.toml
make check    # the same, with the tcltest suite between the two
```

`make` runs on the default kit, `KIT=ihp-sg13g2`. CI runs `.ci/run`, which calls
`make check` with an empty HOME, prints `signoff/pending` and ends with the line
`N passed, N failed` of the tcltest suite.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/lna.toml` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason,
and that list is printed by CI.

## Tools

| tool | use |
|---|---|
| Magic 8.3 with the kit's magicrc | layout from `layout/*.tcl`, Magic DRC while building |
| KLayout Python module (`$PYTHON_EXE`) | adds EXTBlock over rppd to the GDS, test layouts |
| netgen, KLayout, ngspice | called by `signoff` for LVS, DRC and simulation |
| tclsh 8.6 with tcltest and tcllib | Naklin and its tests |
| `signoff` | the project's sign-off, configured in `signoff/lna.toml` |
| GNU make, patch, rsync | the flow, planted faults, the copy of the lock |

`.ci/run` installs make, tcl, patch and rsync from Debian where they are missing. The EDA
tools and the ihp-sg13g2 kit under `PDK_ROOT` come with the chip machine.

## Layout

| folder | contents |
|---|---|
| `design/` | `sizes.tcl`, the device sizes, and the hand-written SPICE of each cell |
| `layout/` | the Magic Tcl of each cell, shared helpers, the batch entry and `extblock.py` |
| `naklin/` | the Tcl package |
| `signoff/` | the locked specification `lna.limits.toml`, `lna.toml` and `pending` |
| `tests/` | tcltest files, `cases/` for inputs we write, `fixtures/` for inputs taken from elsewhere (none yet), `faults/` for planted faults |
| `doc/` | the design review table |

`signoff/lna.limits.toml` is an exact copy of the locked specification, made by
`rsync -rl --exclude pending` from the shared lock folder, and `signoff lock` compares the two.
It is never edited here.

## Cells built so far

| cell | contents | ports |
|---|---|---|
| lna_gm | Mm (16 fingers of 1.8 um) and Mex (4 fingers) in a mirror-symmetric row A4 B2 A8 B2 A4, a dummy group at each end, a ptap guard ring on VSS | gate, gex, DEG, mid, VSS |
| lna_cg | Mcg (16 fingers of 1.8 um) in its own p-well over nBuLay, an n-well ring on VDD, an inner ptap ring on bcg, and Rsub (rppd, w = 0.5 um, l = 9.6 um, 5.0 kOhm in the ngspice run of `tests/rsub.test` at tt) from bcg to VSS in its own tie ring | mid, drain, bcg, VDD, VSS |

The sizes are the first cut of the hand numbers in the architecture until `naklin size`
replaces them.
