# Two-tone run

`naklin/twotone.tcl` measures IIP3 in one coherent transient. The deck drives the circuit's
input from two sine sources in series behind a plain 50 Ohm resistor, loads the output with
50 Ohm, and runs `tran` with `method=gear maxord=2` from the operating point. The tones at
2.135 and 2.145 GHz and the IM3 products at 2.125 and 2.155 GHz all fall on a 5 MHz grid, so
one period of the whole signal is exactly 200 ns. The output is written with `linearize` on the
grid of exactly 16384 samples over [settle, settle + 200 ns), and Naklin takes the tones and
the IM3 products from a direct DFT with a rectangular window. We never use ngspice's `fft`
here, because this build has no FFTW and pads to the next power of two, which smears the tones
into the IM3 bins (design review, DR3).

| proc | returns |
|---|---|
| `naklin::twotone::job folder title circuit input output temp ?options?` | an ngspice job, for a circuit given as a list of lines |
| `naklin::twotone::read folder ?options?` | the samples, read strictly |
| `naklin::twotone::dft values period frequencies ?samples?` | the complex amplitude at each frequency, the peak of a cosine with its phase at the first sample |
| `naklin::twotone::analyse folder ?options?` | `v1`, `v2`, `v_low`, `v_high`, their powers in dBm into 50 Ohm, `iip3_low_dbm`, `iip3_high_dbm`, `iip3_dbm` (the lower), `iip3_side`, `phasor_low` and `phasor_high` |

| option | default |
|---|---|
| `power_dbm` | -35, available power of each tone |
| `f1`, `f2` | 2.135 and 2.145 GHz |
| `settle`, `period` | 150 ns, 200 ns |
| `samples` | 16384 |
| `divisor` | 8, the maximum step is the sample step divided by this |
| `reltol`, `vntol`, `abstol` | 1e-5, 1e-9 V, 1e-15 A |

IIP3 is Pin + (P1 - P3) / 2 for each product, and the larger product decides. Each product is
also given as a phasor referred to the fundamentals, X(2 f1 - f2) / (X(f1)^2 conj(X(f2))) and
its upper twin, in 1/V^2. It does not depend on where the window starts, and the IM3 model of
the sizing gives the same quantity (doc/sizing.md).

A tone or IM3 product off the 1 / period grid, a sample count other than `samples`, a missing
file, a garbled or short line and a time off the grid all stop the measurement with the file
named. `linearize` steps its grid by repeated addition, so the last sample time drifts by about
1e-8 of a step, and the reader accepts a time up to 1e-6 of a step off the grid.

`tests/twotone.test` runs a cubic amplifier of known intercept (+5.00 dBm) through the whole
path at -35 and -40 dBm with a3 of both signs. IIP3 comes within 0.003 dB and the phasor is real
and within 0.2% of (3/4) a3 / a1^3. The test also refuses a 199 ns window, 16383 and 16385
samples, frequencies off the grid, and missing, garbled and cut sample files.

On the signal path of the first sizing at tt (Mex on its tap at 0.28 mA, before the gate of Mb
was decoupled), one run took 56 s of CPU and gave an IIP3 of +3.96 dBm, decided by the upper
product. Halving the step again moved it by less than 0.005 dB, and reltol ten times tighter by
0.005 dB. A settle of 350 ns moved it by +0.05 dB, so the 150 ns settle is not fully settled on
that netlist. These runs were made while the module was written and are not repeated by the
flow.

## The trim search

`naklin/trim.tcl` finds the trim code of highest IIP3 from as few two-tone runs as it can. It
takes the runs from a command that it is given, so the same search runs on the block in ngspice
and on made-up tables in `tests/trim.test`.

1. The start code (the corner's predicted code from `design/sizes.tcl`) and a second code
   three codes toward the middle of the DAC (one for a mismatch sample) run at -35 dBm at the
   ranking step.
2. The IM3 phasor at 2 f1 - f2 against the fundamentals, on the line through the two codes of
   smallest phasor, predicts the code where it passes closest to zero. That code runs, and the
   prediction is made once more.
3. Codes within 0.1 dB of the best are tied. The neighbours of the tied run around the best
   run until both its ends are bounded by a code outside the tie or by the ends of the DAC,
   at most eight ranking runs in all. `trim_bounded = 0` says that the count ran out first.
4. Every code of the tied run runs at -40 dBm, and at -35 dBm again where the ranking step is
   not the report step, both at the report step. The lower of a code's two intercepts is its
   figure. Of the codes within 0.1 dB of the best figure, the one nearest the middle of their
   run is chosen, and of two equally near, the higher figure, so that the choice does not
   wander along a broad peak. The lower intercept of the chosen code is reported.

A code is never refused for its IM3 slope (second review, case 1). The slope proves the bench
instead, on an edge code far from the null.

## The twotone bench

`tclsh bin/naklin trim` is the twotone bench of the specification, a `command` bench. It reads
`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_CORNER`, `SIGNOFF_TEMP` and
`SIGNOFF_SEED`, and builds every run from the device-under-test block of `benches/sparam.sp`
with the code written into its five TRIM and code sources, so it carries the same inductors,
IBIAS and mode sources as the other benches. Each run is one ngspice process with one thread
that saves only the output node.

| printed | at |
|---|---|
| `trim_code`, `iip3_dbm` (the lower intercept at the chosen code), `iip3_35_dbm`, `iip3_40_dbm`, `trim_bounded`, `trim_evaluations` | every corner and sample |
| `iip3_mex_off_dbm`, with `gex` held at VSS by a 0 V source in the bench | every corner |
| `slope_code`, `slope_low`, `slope_high`: the IM3 slope of both products between -35 and -40 dBm on the edge code further from the chosen one, which must lie within 3 +/- 0.3 | tt |
| `floor_db`: how far the IM3 power of the chosen code moves when the step is halved once more, which must stay below 0.5 dB | tt |

The bench exits with 1, and signoff takes no figure, when a run fails, a slope is outside its
limits or the floor moves 0.5 dB or more. A corner runs up to four evaluations side by side, a
sample one.

`tests/trim_bench.test` runs the bench as signoff does on a stand-in lna, a cubic of the voltage
at RFIN whose third-order term the code cancels, with its null between codes 6 and 7. The bench
chooses code 6, and the intercepts at code 6 and with the cancellation off come within 0.1 dB
of the closed form behind LG (+3.02 and -10.20 dBm). The edge slopes are 3.0 and the floor
moves by less than 0.05 dB. A netlist that ngspice cannot read and a run outside signoff fail.

## Settle and step

The .tran starts from the operating point. These runs at tt (-35 dBm, the block of the
schematic, scratch runs made while the bench was written and not repeated by the flow) set
the bench's settle and ranking step. IM3 is the power of the product that moved more.

| run | code | IIP3 (dBm) | IM3 against the reference |
|---|---|---|---|
| reference: settle 150 ns, step 1/8 | 2 | +4.689 | |
| settle 350 ns | 2 | +4.678 | 0.03 dB |
| settle 100 ns | 2 | +4.594 | 0.20 dB, refused |
| settle 100 ns | 10 | +4.204 (reference +4.243) | 0.05 dB |
| settle 80 ns | 6 | +4.193 (reference +4.547) | 0.71 dB, refused |
| settle 60 ns | 6 | +4.498 | 0.10 dB, refused |
| settle 30 ns | 10 | +4.503 | 0.52 dB, refused |
| step 1/4 | 6 | +4.562 (reference +4.547) | 0.03 dB |
| step 1/4 | 10 | +4.258 (reference +4.243) | 0.05 dB |
| step 1/2 | 10 | +4.230 | 0.35 dB on the upper product, refused |
| step 1/16 | 2 | +4.685 | 0.01 dB |

IM3 against the settle is not monotonic (60 ns closer than 80 ns), so a slow part of the bias
network is still ringing below 150 ns. The bench keeps the 150 ns settle and ranks at a quarter
of the sample step, the coarsest proven within 0.1 dB of one eighth. Reported figures come from
runs at one eighth.

## The bench on the schematic, and its cost

`signoff sim signoff/lna.toml twotone --schematic --samples 0`, with the bench as a `[[bench]]`
of a scratch copy of the configuration, gave at the three sign-off corners:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start code (sizing's prediction) | 10 | 7 | 10 |
| chosen code | 2 | 9 | 0 |
| IIP3 at the chosen code, the lower of -35 and -40 dBm (dBm) | +4.690 | +1.695 | +1.144 |
| IIP3 at -35 and -40 dBm (dBm) | +4.690, +4.863 | +1.713, +1.695 | +1.144, +1.496 |
| IIP3 with gex held at VSS (dBm) | +4.256 | +2.551 | +0.764 |
| codes tied within 0.1 dB at -35 dBm | 0 to 4 | 6 to 12, not bounded | 0 |
| evaluations | 18 | 22 | 6 |
| edge slopes on code 15, floor | 3.078, 3.094; 0.012 dB | | |

iip3_min (0 dBm) holds at every corner on the schematic, the stretch of +5 dBm at none. The trim
adds 0.43 dB at tt and 0.38 dB at ff_cold over gex held at VSS, and at ss_hot every code it ran
lies below it (1.695 against 2.551 dBm). The peaks are so broad that the tie rule runs five and
seven codes at both levels, far from the four runs a corner the plan expected.

The three corners took 38 min of wall time and 190 min of CPU together on eight cores, which
other runs shared. A run of the whole schematic lna at tt costs 262 to 298 s of CPU at one
eighth of the sample step with the 150 ns settle (`make size`). One run at tt, code 2, on the
netlists that `signoff extract` gives for lna_gm and lna_cg (every finger its own device) with
the other cells in schematic took 2119 s of CPU on a loaded machine, some seven times the
schematic run, and read +4.489 dBm against +4.690. In a 20 ns scratch transient the DAC (its
38 MOS devices and 16 rppd segments) took 57% of the run time of the block, although it is
static during the tones.

Budget of the two-tone consumers on the schematic, from the counts above (a search costs about
60 CPU minutes where its peak is as broad as at tt):

| consumer | searches | CPU (min) |
|---|---|---|
| iip3_min, three corners, with Mex off, the slopes and the floor | 3 | 190, measured |
| iip3_mc, 30 samples at tt | 30 | about 1800 |
| rsub bench, two searches at tt | 2 | about 120 |
| code-table check, sixteen codes at tt at both levels | | about 150 |
| faults that rerun iip3_min (Mex four times too wide, the body strap) | 6 | about 380 |
| fault that reruns the code-table check (minimise) | | about 150 |
| total | | about 2800, some 47 hours of CPU |

CI must end within 60 minutes on two cores, 120 minutes of CPU for everything, and `make check`
already takes about 40. The cuts of the plan are in the bench (settle, search, ranking step,
floor at tt only), and the total stays some 23 times too large on the schematic, and larger on
an extracted netlist until its fingers are merged. So the bench is not a `[[bench]]` of
`signoff/lna.toml` yet, and `signoff/pending` says so.
