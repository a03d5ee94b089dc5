# Two-tone run

`naklin/twotone.tcl` measures IIP3 in one coherent transient. The deck drives the circuit's
input from two sine sources in series behind a plain 50 Ohm resistor, loads the output with
50 Ohm, and runs `tran` from the operating point with `method=trap trtol=1000` and the maximum
step at half the sample step. The tones at 2.135 and 2.145 GHz and the IM3 products at 2.125
and 2.155 GHz all fall on a 5 MHz grid, so one period of the whole signal is exactly 200 ns.
The output is written with `linearize` on a grid of 16384 samples a period, and Naklin takes
the tones and the IM3 products from a direct DFT with a rectangular window. We never use
ngspice's `fft` here, because this build has no FFTW and pads to the next power of two, which
smears the tones into the IM3 bins (design review, DR3).

The bins are a weighted mean of seven windows of one period each, 2048 samples (25 ns) apart,
each window's bins turned back to the start of the first, with weights 1, 2, 3, 4, 3, 2, 1 over
16: the mean of four windows taken twice over (The method and the settle). The record therefore
runs from the 20 ns settle for 200 + 150 ns.

| proc | returns |
|---|---|
| `naklin::twotone::job folder title circuit input output temp ?options?` | an ngspice job, for a circuit given as a list of lines |
| `naklin::twotone::read folder ?options?` | the samples of the record, read strictly |
| `naklin::twotone::steps folder ?options?` | the count, least and most of the raw steps inside the record; with trap every step must be the maximum step |
| `naklin::twotone::method folder ?options?` | the method that the deck really set, from its last `.options` value, with trtol for trap |
| `naklin::twotone::dft values period frequencies ?samples?` | the complex amplitude at each frequency, the peak of a cosine with its phase at the first sample |
| `naklin::twotone::weights settings` | the weight of each window of the record |
| `naklin::twotone::average each frequencies spacing ?weights?` | the weighted mean of the bins of several windows, each turned back to the first window's start |
| `naklin::twotone::analyse folder ?options?` | the method, the steps, and `v1`, `v2`, `v_low`, `v_high`, their powers in dBm into 50 Ohm, `iip3_low_dbm`, `iip3_high_dbm`, `iip3_dbm` (the lower), `iip3_side`, `phasor_low` and `phasor_high` |
| `naklin::twotone::usage folder` | the CPU seconds and the transient time points of a run, from its log |

| option | default |
|---|---|
| `power_dbm` | -35, available power of each tone |
| `f1`, `f2` | 2.135 and 2.145 GHz |
| `settle`, `period` | 20 ns, 200 ns |
| `samples` | 16384 a period |
| `windows`, `spacing`, `order` | 4 windows 25 ns apart, whose mean is taken twice over (order 2, seven windows); order 1 is the plain mean |
| `method`, `trtol` | trap with trtol = 1000, or gear (maxord 2), which only the proofs use |
| `divisor` | 2, the maximum step is the sample step divided by this |
| `reltol`, `vntol`, `abstol` | 1e-5, 1e-9 V, 1e-15 A |

IIP3 is Pin + (P1 - P3) / 2 for each product, and the larger product decides. Each product is
also given as a phasor referred to the fundamentals, X(2 f1 - f2) / (X(f1)^2 conj(X(f2))) and
its upper twin, in 1/V^2. It does not depend on where the window starts, and the IM3 model of
the sizing gives the same quantity (doc/sizing.md).

The settings refuse a tone or IM3 product off the 1 / period grid, windows that are not a whole
number of samples apart or that do not span one beat period (100 ns) together, a settle shorter
than one sample step, and a method other than trap or gear. The reader refuses a sample count
other than the record's, a missing file, a garbled or short line and a time off the grid, with
the file named. `linearize` steps its grid by repeated addition, so the last sample time
drifts by about 1e-8 of a step, and the reader accepts a time up to 1e-6 of a step off the grid.

Three things in the deck are there because a run went wrong without them:

- The record starts one sample before the settle time, and the reader drops that lead sample.
  `linearize` extrapolates to a first sample that lies before the first raw point, and on the
  cubic below that one sample read up to 0.03 dB into the IM3 bins.
- The raw steps inside the record (but the last, which ngspice cuts to end on the stop time) go
  to `steps.txt` before `linearize`. With trap every step must equal the maximum step within
  1e-6, because the method was proven on a uniform step; an extra breakpoint or a step cut for
  convergence fails the run. gear sets its own steps, which are only reported.
- `method` reads the deck back, so that a circuit's own `.options` line after ours, or a lost
  trtol, fails the run rather than running gear or trap with its error control on.

`tests/twotone_run.test` runs a cubic amplifier of known intercept (+5.00 dBm) through the whole
path at -35 and -40 dBm with a3 of both signs, and a cubic whose gain drifts as
1 + 4e-4 exp(-t / 145 ns), like the gate of Mm below. IIP3 of the cubic comes within 0.03 dB.
Its phasor misses the case's 0.5% and 1e-3 of the real part by a little (0.37 to 0.55% small,
imaginary part up to 1.41e-3 of the real), a listed miss in `signoff/pending`: reltol 1e-6
brings it to 0.11 to 0.29% but stalled the trap run of the null variant (The method and the settle).
On the drifting cubic, the weighted windows read the intercept within 0.1 dB at every start from
the 20 ns settle to 120 ns (worst 0.035 dB), and four plain windows (0.13 dB) and single windows
(1.30 dB) miss, which shows that the case can fail. It also refuses a deck without method or
trtol, steps that are not uniform (a pulse edge inside the record), and missing and garbled step
and log files. `tests/twotone.test` refuses the settings above and missing, garbled and cut
sample files, and holds the weights: a term 10 MHz away whose size changes linearly cancels in
the weighted mean and not in the plain one.

## The method and the settle

Two things set the accuracy of a run on the lna: the step, and the drift of the bias once the
tones start. We prove both with `make twotone-proof` (`naklin/twotone_proof.tcl`), a study
outside CI that writes every table to `doc/twotone_proof.md`. All figures in this section come
from its run of 2026-12-24 on this machine (8 cores), about 4.5 hours of CPU in 106 runs.

**What it runs.** The committed block at tt on codes 2, 6 and 10 (2 is the code that the search
chooses), at ss_hot on code 9 and at ff_cold on code 0 (the codes it chooses there), and a
null variant at its best bias at tt and ss_hot, each at -35 and -40 dBm: fourteen runs. The variant is a
scratch copy in `build/proof`, never the design: lna with CGS of 0.44 pF and the benches' block
with LS of 1.93 nH and LG of 7.87 nH, and lna_dac without its switch tree and inverters, its
`vdac` held by a DC source (design review RZ2). Its best bias comes from a sweep at -35 dBm in
steps of 10, 2 and 0.5 mV:

| corner | best vdac | IIP3, lower / upper product (dBm) | under the tones at -35 dBm |
|---|---|---|---|
| tt | 0.5255 V | +17.73 / +17.81 | 105.6 / 105.7 dB |
| ss_hot | 0.5320 V | +8.68 / +7.88 | 87.3 / 85.8 dB |

The plan expected +16.7 dBm near 0.52 V at tt and +7.4 dBm near 0.53 V at ss_hot. At ss_hot
the upper product stays near +7.88 dBm from 0.52 to 0.54 V, so that null is shallow.

Each of the fourteen is one record of 1000 ns from 20 ns, with trap at half the sample step,
gear at a sixteenth of it at tt and an eighth elsewhere, and at tt trap at a quarter. From
these records we read a window at every start 512 samples (6.25 ns) apart. The reference of a
run is the mean of four windows at the last start that fits the trap record (745 ns); four
windows 100 ns earlier than that read within 0.002 dB of it, or at least 152 dB under the
tone. A measurement holds where each product lies within 0.1 dB of its reference, or, for a
product more than 85 dB under its tone, where the error vector (the complex difference) lies
at least 125 dB under the tone. So a product D dB under its tone, with D above 85, is known only
to within 20 log10(1 + 10^((D - 125) / 20)) dB, 0.83 dB at D = 105, and its intercept to half of
that: an IIP3 read from such a product is reported with that floor. The committed block's
products lie 72 to 80 dB under the tones at -35 dBm at the sign-off corners, inside the power
rule.

**The settle.** The least settle of a scheme is the first start from which it holds at every
start over the next 100 ns (one beat period). From the table of starts:

| scheme | record (ns) | least settle, worst of the fourteen (ns) | run (ns) |
|---|---|---|---|
| one window | 200 | none inside the record (ss_hot, code 9, at both levels, and the variant at ss_hot at -35 dBm) | |
| two windows 50 ns apart | 250 | none (the variant at ss_hot, -35 dBm) | |
| four windows 25 ns apart | 275 | 320 (the variant at ss_hot, -35 dBm) | 595 |
| seven windows 25 ns apart, weighted 1, 2, 3, 4, 3, 2, 1 over 16 | 350 | 20, the first start of the records | 370 |

The drift leaks each tone into the IM3 bins through terms that rotate with the window's start
at 10, 20 and 30 MHz. The mean of four windows 25 ns apart cancels those terms only where their
size holds still; they shrink with the drift, and what is left rotates at 10 MHz with the
start (on the variant at ss_hot it peaked 114.8 dB under the tone at 20 ns, 118 dB near 110 ns
and 124 dB near 310 ns). The weighted mean is that mean taken twice over, which also cancels a
linear change of the terms. It held at every start from 20 ns at all fourteen runs, worst
0.043 dB (ss_hot, code 9, -35 dBm) where the power rule applies and 128.9 dB under the tone
(the variant at ss_hot, -35 dBm) where the vector rule does. So the bench settles 20 ns and
averages the seven windows: its run is 370 ns. 20 ns is the earliest start that the records
hold; a shorter settle was not tried.

The table of starts of the weighted scheme, copied from `doc/twotone_proof.md` of that run. A
cell gives the lower product, then the upper: a signed number is the power error against the
reference in dB, a number in brackets the error vector in dB under the tone; none misses.

At -35 dBm:

| start (ns) | committed_tt_c02 | committed_tt_c06 | committed_tt_c10 | committed_ss_hot_c09 | committed_ff_cold_c00 | variant_tt_0.5255V | variant_ss_hot_0.5320V |
|---|---|---|---|---|---|---|---|
| 20.00 | -0.017 / -0.020 | -0.017 / -0.020 | -0.018 / -0.020 | +0.043 / +0.035 | -0.021 / -0.005 | (139) / (142) | (129) / (129) |
| 26.25 | -0.010 / -0.015 | -0.010 / -0.015 | -0.011 / -0.014 | +0.040 / +0.030 | -0.018 / +0.000 | (141) / (145) | (130) / (131) |
| 32.50 | -0.004 / -0.010 | -0.004 / -0.010 | -0.005 / -0.009 | +0.037 / +0.025 | -0.013 / +0.003 | (143) / (149) | (131) / (132) |
| 38.75 | -0.001 / -0.006 | -0.001 / -0.006 | -0.002 / -0.005 | +0.034 / +0.021 | -0.007 / +0.004 | (146) / (157) | (132) / (133) |
| 45.00 | -0.000 / -0.003 | -0.001 / -0.004 | -0.001 / -0.004 | +0.033 / +0.018 | -0.003 / +0.003 | (149) / (158) | (134) / (133) |
| 51.25 | -0.001 / -0.003 | -0.001 / -0.004 | -0.001 / -0.004 | +0.033 / +0.017 | +0.000 / +0.001 | (154) / (152) | (134) / (132) |
| 57.50 | -0.003 / -0.004 | -0.003 / -0.004 | -0.003 / -0.005 | +0.034 / +0.017 | +0.001 / -0.001 | (158) / (149) | (134) / (131) |
| 63.75 | -0.004 / -0.005 | -0.004 / -0.005 | -0.004 / -0.006 | +0.036 / +0.018 | +0.001 / -0.002 | (157) / (148) | (134) / (131) |
| 70.00 | -0.005 / -0.006 | -0.005 / -0.006 | -0.005 / -0.006 | +0.037 / +0.018 | +0.001 / -0.003 | (154) / (147) | (134) / (131) |
| 76.25 | -0.006 / -0.007 | -0.006 / -0.007 | -0.005 / -0.007 | +0.037 / +0.019 | +0.001 / -0.004 | (153) / (147) | (133) / (131) |
| 82.50 | -0.007 / -0.008 | -0.007 / -0.008 | -0.006 / -0.008 | +0.038 / +0.020 | +0.001 / -0.005 | (151) / (146) | (133) / (131) |
| 88.75 | -0.008 / -0.009 | -0.008 / -0.009 | -0.008 / -0.009 | +0.039 / +0.021 | +0.000 / -0.006 | (149) / (146) | (133) / (130) |
| 95.00 | -0.010 / -0.010 | -0.010 / -0.010 | -0.009 / -0.010 | +0.040 / +0.023 | -0.001 / -0.007 | (148) / (145) | (132) / (130) |
| 101.25 | -0.011 / -0.012 | -0.010 / -0.012 | -0.010 / -0.011 | +0.041 / +0.025 | -0.003 / -0.007 | (146) / (145) | (132) / (130) |
| 107.50 | -0.011 / -0.012 | -0.011 / -0.012 | -0.010 / -0.011 | +0.040 / +0.026 | -0.005 / -0.006 | (146) / (146) | (132) / (131) |
| 113.75 | -0.010 / -0.011 | -0.009 / -0.011 | -0.009 / -0.011 | +0.037 / +0.027 | -0.007 / -0.004 | (146) / (147) | (132) / (131) |
| 120.00 | -0.007 / -0.010 | -0.007 / -0.009 | -0.007 / -0.009 | +0.034 / +0.025 | -0.007 / -0.002 | (146) / (148) | (132) / (133) |

At -40 dBm:

| start (ns) | committed_tt_c02 | committed_tt_c06 | committed_tt_c10 | committed_ss_hot_c09 | committed_ff_cold_c00 | variant_tt_0.5255V | variant_ss_hot_0.5320V |
|---|---|---|---|---|---|---|---|
| 20.00 | (145) / (148) | (144) / (147) | (144) / (147) | +0.013 / +0.016 | -0.015 / -0.001 | (155) / (159) | (145) / (146) |
| 26.25 | (146) / (151) | (146) / (150) | (146) / (150) | +0.011 / +0.011 | -0.012 / +0.003 | (157) / (161) | (147) / (149) |
| 32.50 | (147) / (154) | (147) / (154) | (147) / (154) | +0.009 / +0.007 | -0.008 / +0.006 | (158) / (163) | (149) / (153) |
| 38.75 | (150) / (158) | (150) / (158) | (149) / (158) | +0.007 / +0.004 | -0.003 / +0.006 | (161) / (166) | (152) / (156) |
| 45.00 | (153) / (158) | (153) / (158) | (153) / (158) | +0.007 / +0.001 | +0.001 / +0.006 | (164) / (167) | (158) / (154) |
| 51.25 | (156) / (156) | (156) / (156) | (156) / (156) | +0.008 / +0.001 | +0.003 / +0.003 | (167) / (166) | (159) / (150) |
| 57.50 | (160) / (155) | (161) / (155) | (160) / (155) | +0.010 / +0.001 | +0.004 / +0.001 | (170) / (166) | (155) / (148) |
| 63.75 | (165) / (154) | (165) / (154) | (165) / (154) | +0.012 / +0.002 | +0.004 / -0.000 | (171) / (165) | (152) / (147) |
| 70.00 | (164) / (153) | (164) / (153) | (164) / (154) | +0.014 / +0.003 | +0.004 / -0.001 | (170) / (165) | (151) / (147) |
| 76.25 | (162) / (153) | (162) / (153) | (162) / (153) | +0.015 / +0.004 | +0.003 / -0.002 | (169) / (164) | (150) / (146) |
| 82.50 | (159) / (152) | (159) / (152) | (159) / (152) | +0.016 / +0.005 | +0.003 / -0.003 | (167) / (163) | (149) / (146) |
| 88.75 | (156) / (152) | (156) / (152) | (156) / (152) | +0.018 / +0.007 | +0.002 / -0.004 | (165) / (162) | (148) / (145) |
| 95.00 | (154) / (151) | (154) / (151) | (154) / (151) | +0.020 / +0.009 | +0.000 / -0.005 | (163) / (162) | (147) / (145) |
| 101.25 | (153) / (151) | (153) / (151) | (153) / (151) | +0.021 / +0.012 | -0.002 / -0.005 | (162) / (161) | (147) / (145) |
| 107.50 | (152) / (152) | (152) / (152) | (152) / (152) | +0.021 / +0.014 | -0.004 / -0.004 | (162) / (162) | (146) / (146) |
| 113.75 | (152) / (153) | (152) / (153) | (152) / (153) | +0.019 / +0.015 | -0.005 / -0.002 | (162) / (163) | (147) / (147) |
| 120.00 | (152) / (154) | (152) / (154) | (152) / (154) | +0.016 / +0.013 | -0.005 / -0.000 | (162) / (164) | (148) / (148) |

**The method.** With gear, the error control picks steps that vary with the signal once the
maximum step is above an eighth of the sample step, and that error lands on the IM3 bins (design
review S2). With `method=trap trtol=1000` the error control is off and every step is the maximum
step. On the weighted scheme at every start from 20 to 120 ns, trap at half the sample step
against gear:

| runs | reference | largest power error (dB) | least error vector (dB under the tone) |
|---|---|---|---|
| committed, tt, codes 2, 6, 10, -35 dBm | gear, 1/16 | 0.062 | |
| committed, tt, codes 2, 6, 10, -40 dBm | gear, 1/16 | | 132 |
| committed, ss_hot, code 9 | gear, 1/8 | 0.046 | |
| committed, ff_cold, code 0 | gear, 1/8 | 0.011 | |
| variant, tt | gear, 1/16 | | 130 |
| variant, ss_hot | gear, 1/8 | | 131 |

All hold. The floor proof at tt, trap at a quarter of the sample step against half, moved the
IM3 power by 0.048 to 0.050 dB on the committed block and 0.063 dB on the variant at -35 dBm,
and by 0.41 dB on the variant at -40 dBm, where the products lie 112 and 118 dB under the
tones; all stay below the 0.5 dB of the floor rule, the last with little room.

**reltol.** The run keeps reltol = 1e-5. On the cubic above it leaves the IM3 phasor 0.37 to
0.55% small; 1e-6 brings that to 0.11 to 0.29%. But with reltol = 1e-6 the trap runs of the variant at
tt at 0.49 and 0.52 V stalled: they still ran after 6 minutes where their neighbours took 25 s,
and a 3 ns run at 0.49 V did not end within 60 s where 1e-5 took 0.2 s. reltol = 1e-6 with
vntol = 1e-9 stalled too, and 1e-5 with vntol = 1e-10 did not. These were scratch runs of the
proof's decks, not repeated by the flow.

## The trim search

`naklin/trim.tcl` finds the trim code of highest IIP3 from as few two-tone runs as it can. It
takes the runs from a command that it is given, so the same search runs on the block in ngspice
and on made-up tables in `tests/trim.test`.

1. The start code (the corner's predicted code from `design/sizes.tcl`) and a second code
   three codes toward the middle of the DAC (one for a mismatch sample) run at -35 dBm.
2. The IM3 phasor at 2 f1 - f2 against the fundamentals, on the line through the two codes of
   smallest phasor, predicts the code where it passes closest to zero. That code runs, and the
   prediction is made once more.
3. Codes within 0.1 dB of the best are tied. The neighbours of the tied run around the best
   run until both its ends are bounded by a code outside the tie or by the ends of the DAC,
   at most eight runs at -35 dBm in all. `trim_bounded = 0` says that the count ran out first.
4. Every code of the tied run runs at -40 dBm. The lower of a code's two intercepts is its
   figure. Of the codes within 0.1 dB of the best figure, the one nearest the middle of their
   run is chosen, and of two equally near, the higher figure, so that the choice does not
   wander along a broad peak. The lower intercept of the chosen code is reported.

Every run is on the one grade of the bench (The method and the settle), so the runs at -35 dBm
that rank the codes are also the reported ones, and no code runs twice at -35 dBm.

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
| `floor_db`: how far the IM3 power of the chosen code moves when the step is halved once more (to a quarter of the sample step), which must stay below 0.5 dB | tt |
| `twotone_runs`, `twotone_cpu_s`: the count of two-tone runs and their CPU seconds, from their logs | every corner and sample |

The bench exits with 1, and signoff takes no figure, when a run fails, a slope is outside its
limits or the floor moves 0.5 dB or more. A corner runs up to four evaluations side by side, a
sample one.

`tests/trim_bench.test` runs the bench as signoff does on a stand-in lna, a cubic of the voltage
at RFIN whose third-order term the code cancels, with its null between codes 6 and 7. The bench
chooses code 6, and the intercepts at code 6 and with the cancellation off come within 0.1 dB
of the closed form behind LG (+3.02 and -10.20 dBm). The edge slopes are 3.0 and the floor
moves by less than 0.05 dB. A netlist that ngspice cannot read and a run outside signoff fail.

## The first grade

The first bench ran gear with a maximum step of an eighth of the sample step for the reported
figures and a quarter for ranking, settled 150 ns and read one window. Its settle was proven at
one start, 150 ns, where the rotating error of design review S1 happens to cross zero; the
long records of `make twotone-proof` show one window at ss_hot, code 9, reading the upper
product 2.1 dB off at a start of 20 ns, 0.36 dB at 150 ns and still 0.31 dB at 520 ns. Its IM3 against the step (gear at a half of the sample step read
the upper product 0.35 dB off at code 10) is design review S2.

## The bench on the schematic

`signoff sim` with the bench as a `[[bench]]` of a scratch copy of `signoff/lna.toml`
(`command = "tclsh bin/naklin trim"`, `cell = "lna"`), `--corner` each of the three, with
`--schematic --samples 0`, on 2026-12-24, beside the last gear references of the proof (so on a
loaded machine), and the first grade's figures from the same command in the landing before:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start code (sizing's prediction) | 10 | 7 | 10 |
| chosen code | 2 (first grade 2) | 9 (9) | 0 (0) |
| IIP3 at the chosen code, the lower of -35 and -40 dBm (dBm) | +4.703 (+4.690) | +1.881 (+1.695) | +1.165 (+1.144) |
| IIP3 at -35 and -40 dBm (dBm) | +4.703, +4.887 | +1.889, +1.881 | +1.165, +1.514 |
| IIP3 with gex held at VSS (dBm) | +4.341 (+4.256) | +2.805 (+2.551) | +0.789 (+0.764) |
| codes tied within 0.1 dB at -35 dBm | 0 to 4 | 6 to 12, not bounded | 0 |
| evaluations of the search | 13 (18) | 15 (22) | 5 (6) |
| runs, with Mex off, the slopes and the floor | 17 | 16 | 6 |
| CPU of the runs (s) | 892 | 805 | 337 |
| wall time (s) | 549 | 416 | 270 |
| edge slopes on code 15, floor | 3.079, 3.092; 0.048 dB | | |

The three corners took 2034 s (34 minutes) of CPU against 190 minutes on the first grade, and
the codes are the same. The search needs fewer evaluations because no code runs twice at
-35 dBm. The figures moved by up to 0.19 dB (ss_hot), half of the 0.36 dB by which one window
at 150 ns read the upper product there, as an intercept moves half as far as its product. iip3_min (0 dBm) holds at every corner, the stretch of +5 dBm at
none. The trim adds 0.36 dB at tt and 0.38 dB at ff_cold over gex held at VSS, and at ss_hot
every code it ran lies below it (+1.881 against +2.805 dBm).

## Cost

One run of the whole schematic lna at tt, code 2, with the first grade and with the new one,
two of each side by side on this machine at one time and with nothing else running
(`make twotone-proof` of 2026-12-24, Cost, side by side). Old is gear at an eighth of the
sample step, a 150 ns settle and one window; new is trap with trtol = 1000 at half the step,
a 20 ns settle and the seven weighted windows:

| settings | run (ns) | time points | CPU (s) | CPU per ns (s) | IIP3 (dBm) |
|---|---|---|---|---|---|
| old | 350.00 | 229484 | 186.2 | 0.532 | +4.689 |
| old | 350.00 | 229484 | 185.6 | 0.530 | +4.689 |
| new | 370.00 | 60642 | 50.5 | 0.136 | +4.703 |
| new | 370.00 | 60642 | 51.1 | 0.138 | +4.703 |

The ratio of the means, new to old, is 0.273: 50.8 s against 185.9 s.

The CPU follows the time points, about 0.8 ms each for both methods. Per simulated nanosecond
the new grade costs 0.137 s of CPU against 0.531 s, and its run is 370 ns (20 ns of
settle and a record of 350 ns) against 350 ns. The DAC issue and the budget scale from these:
a run of length L ns costs about 0.137 L s on the schematic at tt.

One run at tt, code 2, on the netlists that `signoff extract` gives for lna_gm and lna_cg
(every finger its own device) with the other cells in schematic took 2119 s of CPU at the
first grade on a loaded machine, some seven times the schematic run; it was not run again on
the new grade. In a 20 ns scratch transient the DAC (its 38 MOS devices and 16 rppd segments)
took 57% of the run time of the block, although it is static during the tones.

Budget of the two-tone consumers on the schematic. A search at tt is 13 evaluations at about
52 s each (the tt corner above), some 11 minutes; the first grade's column is the estimate
of the landing before:

| consumer | searches | CPU (min) | first grade (min) |
|---|---|---|---|
| iip3_min, three corners, with Mex off, the slopes and the floor | 3 | 34, measured | 190 |
| iip3_mc, 30 samples at tt | 30 | about 340 | about 1800 |
| rsub bench, two searches at tt | 2 | about 23 | about 120 |
| code-table check, sixteen codes at tt at both levels | | about 28 | about 150 |
| faults that rerun iip3_min (Mex four times too wide, the body strap) | 6 | about 68 | about 380 |
| fault that reruns the code-table check (minimise) | | about 28 | about 150 |
| total | | about 520, some 8.7 hours of CPU | about 2800 |

CI must end within 60 minutes on two cores, 120 minutes of CPU for everything, and `make check`
already takes about 40. The total is still some four times too large on the schematic, most of
it the mismatch samples, and larger on an extracted netlist until its fingers are merged. So the
bench is not a `[[bench]]` of `signoff/lna.toml` yet, and `signoff/pending` says so.
