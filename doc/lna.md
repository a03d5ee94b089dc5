# The block

`lna` is the active core of the LNA. LG, LS and LL stay off the block, and every bench models
each as a lumped L with the series R of Q = 10 at 2.14 GHz. The block is written in SPICE in
`design/`, one cell a file, with the sizes of `design/sizes.tcl`, which `tests/sizes.test`
holds every instance to. The layouts of lna_bias, lna_dac, lna_steer and lna come in Release 3,
so signoff judges the specification on the schematic for now.

| cell | file | contents |
|---|---|---|
| lna_gm | `lna_gm.spice` | Mm and Mex (source on VSS), rfmode = 1 |
| lna_cg | `lna_cg.spice` | Mcg in its isolated p-well (rfmode = 1), Rsub from `bcg` to VSS |
| lna_bias | `lna_bias.spice` | Mb under its replica Mrc, Cb, the EN_MAIN switch and pull-down, Rbias, the leg Mb2 under Mrc2 and the PMOS mirror of Is, Mrep |
| lna_dac | `lna_dac.spice` | the sixteen rppd segments of the string, four inverters, the switch tree, Rex and Cex |
| lna_steer | `lna_steer.spice` | Ccouple, Msteer, its DC resistor Rsd, the EN_STEER switch and hold-down |
| lna | `lna.spice` | the cells, Cin, CGS, RL, Cout, the damped Cadd, and the damped decoupling Cdec with Rdec |

The pins are those of the architecture, in this order:

```
.subckt lna VDD VSS RFIN DEG LOAD RFOUT IBIAS EN_MAIN EN_STEER VCTRL TRIM0 TRIM1 TRIM2 TRIM3
```

The nets `gate`, `gex`, `mid`, `drain`, `bcg`, `vdac` and `vbias` are nets of the top cell, so a
bench reaches them as `xlna.gate` and so on. `rep` and `is` (the bottom and top of the string)
are top-level nets too.

## Bias

IBIAS (20 uA from the tile) flows into the gate of Mb through Mrc, a replica of Mcg with its gate
on VDD, which holds the drain of Mb near `mid`, so that Mm's current does not follow `mid`
(design review RW5). Cb (2 pF) decouples the gate of Mb. A transmission gate driven by EN_MAIN
and its complement passes the gate voltage of Mb to `vbias`, and Rbias (10 kOhm) takes it to the
gate of Mm. With EN_MAIN low the gate opens and an NMOS pulls `vbias`, and with it the gate of
Mm, to VSS.

The string current comes from a second leg, Mb2 (as Mb) under its own replica Mrc2, which
draws 20 uA through the diode Mpd of a PMOS mirror. Mps has half of Mpd's width, so it sources
Is of about 10 uA into the top of the string. The PMOS pair is 1 um long for its output
resistance and matching. The string and its mirrors draw the 30 uA that the sizing counts. The
string stands on Mrep, a diode as wide and as long as Mex, so tap k sits at VGS(Mrep) plus Is
times the segments below it.

Mm's current, from the ngspice runs of the block in `make size` (sizing report, Sign-off
corners and Supply):

| point | Mm (mA) |
|---|---|
| tt, 27 C, 1.2 V | 1.424 |
| ss_hot, 85 C, 1.14 V | 1.438 |
| ff_cold, -40 C, 1.26 V | 1.421 |
| ff, 85 C, 1.26 V, top code (the worst point of design review RW5) | 1.518 |

The sign-off corners run at the code that the sizing sets for them. Over all thirty process,
temperature and supply points at the top code Mm runs from 1.390 to 1.518 mA, and the supply
reaches 1.997 mA at ff, 85 C, 1.26 V, inside the 2.0 mA of the specification but above the 1.9 mA aim of the
sizing. Mrc works in triode, because the VGS of Mb lies below VDD less its threshold, so Mm
follows `mid` in part.

## Trim DAC

TRIM0 to TRIM3 (TRIM3 the MSB) and their complements from four inverters drive a tree of 30
sg13_lv_nmos pass switches in four levels. TRIM0 picks one of each pair of taps, and TRIM3 the
half of the string that reaches `vdac`. At tt the taps run from 0.361 to 0.522 V (`make
check-dac`), well below VDD less a threshold, so NMOS switches with their gates at VDD pass
them. No DC current flows in the tree, so `vdac` equals the chosen tap. `vdac` reaches `gex` through Rex (20 kOhm), and Cex couples the gate of
Mm to `gex`. `make check-dac` (`naklin dactaps`) holds the sixteen taps at tt to VGS(Mrep) plus
Is times the segments of `design/sizes.tcl` within 1% plus 0.1 mV, requires them rising, and
requires every code to put its own tap on `vdac` and `gex` within 50 uV. The rppd formula of
the sizing reads about 0.5% above the kit on these 1 um segments, which is the residual the
check sees.

## Steering

Ccouple (1 pF) couples `drain` to the drain of Msteer (16 fingers of 1.8 um), which Rsd holds at
VSS in DC. A transmission gate driven by EN_STEER gives the gate of Msteer to VCTRL, and with
EN_STEER low an NMOS holds that gate at VSS. These sizes are a first cut, sized for depth with
the gain control. In the maximum mode the branch loads `drain` with about 30 fF, and the sizing
carries that load in its model of the output.

## Supply and decoupling

The gate of Mcg is the VDD net inside the block, so one damped decoupling (Cdec with Rdec)
serves both. LL runs from the supply to LOAD outside the block, so the currents of Mm and Mex
reach the block through LOAD, and the supply figure is the whole current of the one source that
feeds the VDD pin and LL, plus the IBIAS reference.
