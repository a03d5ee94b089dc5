Design review
=============

This table holds every fault found in the design, with the case that shows it, its
severity, the fix and what covers it. DR1 to DR8 come from the review of the first plan
(Design review of the first plan). R2-1 to R2-5 are the cases of the second review of the
plan, found by reading the plan and the specification. M1 to M13 come from the scratch
simulations of the first cut and its variants, and RV1 to RV5 and RW1 to RW5 from the
reviews of the revised plan (Review of the revised plan). That part gives no severities,
so we rated a case high where it makes a binding row of the specification fail or leaves
the trim next to nothing to trim, and medium otherwise. T1 to T5, RX1 to RX5 and RY1 to
RY5 are the cases of the third part of the design review (Review after the first sizing).
T1 to T5 come from simulations and timing runs of the first sizing made outside the
project, RX1 to RX5 from a reading of the revised plan against the requirements, and RY1 to
RY5 from a reading of the decoupling of the mirror gate and the new rule for Mcg. S1 to S3,
RZ2 to RZ5 come from the fourth part (Review after the whole LNA and the first twotone
bench): S1 to S3 from scratch runs of the project's two-tone deck and a walk between two
sizings, RZ2 to RZ5 from a reading of the revised plan; S4 and RZ1 wait for the issues that
take them. Their
severities are the ones those parts give. Where the part that a case concerns is not built
yet, its rule is written here and the case stands in ``signoff/pending`` until the part
lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Mm at 1.4 mA and gm/ID = 17.9 (VGS near 0.46 V) has a positive g3, the same sign
       as Mex, so the trim settles at code 0 and IIP3 is that of Mm alone.
     - high
     - Mm is biased past its g3 zero (gm/ID near 7, VGS near 0.72 V, 1.6 mA). The first-cut
       sizes followed this. ``naklin size`` must stop when g3 of Mm is not negative at a
       corner from -40 to 85 C. The sizes that ``naklin size`` now writes put Mm below its g3
       zero instead (64 fingers at VGS 0.556 V at tt, 134 mV below it), as the wide-Mm bias
       of the architecture asks.
     - The g3 zero of sg13_lv_nmos at every corner and temperature is in
       ``design/curves/g3_zero.csv`` from ``naklin characterise`` (0.690 V and gm/ID = 7.74
       at tt, 27 C, VDS = 0.5 V, against 0.685 V and 7.8 in the review). The stop rule gave
       way to the headroom rule (M2), under which ``naklin size`` is now built and reports
       the sign of g3 of Mm at every corner without stopping on it. In ``make size`` on the
       committed sources g3 of Mm is positive at all fifteen corner points.
   * - DR2
     - GT = 2 Gm^2 Rt Rs doubles the transducer gain, so S21 is 9.7 dB at tt and about
       8.5 dB at ss_hot.
     - high
     - GT = Gm^2 Rt Rs with Gm = gm Xc / (2 Rs) and Rt near 1.3 kOhm.
     - ``tests/size.test`` holds the S21 that ``naklin size`` predicts to an ``.ac`` run of
       the block (``design/lna.spice``) at tt within 1 dB, and a gain doubled in the
       prediction fails it. The planted fault ``s21_doubled`` doubles the predicted power gain
       and is caught by that test. ``naklin size`` also runs the sparam bench of the
       specification at tt and reports it beside the model (sizing report, The benches at tt):
       12.82 dB predicted against 12.29 dB. signoff's sparam bench on the schematic gives
       12.29, 11.48 and 12.76 dB at tt, ss_hot and ff_cold in ``signoff run`` of this
       landing.
   * - DR3
     - ngspice's ``fft`` here pads 13,729 points to 16,384, so tones leak into the IM3 bins
       and a true +5 dBm intercept reads -23.7 dBm.
     - high
     - 16384 samples over exactly one 200 ns period and a direct DFT of the six bins.
     - The two-tone run (``naklin/twotone.tcl``) drives two tones of -35 dBm each behind
       50 Ohm and writes exactly 16384 samples a 200 ns period, for each of the windows that
       it averages (S1, S2). Naklin takes the tones and the IM3 products by a direct DFT in
       Tcl. ``tests/twotone_run.test`` runs a cubic amplifier of known intercept (+5.00 dBm)
       through the whole path at -35 and -40 dBm with both signs of a3 and reads IIP3 within
       0.03 dB. ``tests/twotone.test`` refuses a 199 ns window, 16383 or 16385 samples and
       frequencies off the grid. The twotone bench (``naklin trim``) uses the same path; it is
       built, but not yet a bench of ``signoff/lna.toml`` (pending ``naklin:bench:twotone``).
   * - DR4
     - The plan counted 264 two-tone runs at 5 s, against some 360 to 440 runs near 8 s.
     - high
     - Mismatch samples search two codes either side, the code table reuses evaluations,
       bias time constants stay under 5 ns.
     - Measured on lna_cg and lna_gm in the ``.ci/run`` of the first landing, on a clean
       clone: drc 8.8 s, lvs 0.6 s, pex 0.6 s, faults 2.6 s, the whole run 17 s. In a
       scratch run of ``signoff sim`` with a short transient deck on lna_gm, the nominal
       run and four mismatch samples took 8.7 s together against 5.6 s for the nominal
       alone, and their logs closed within a second of each other, so bench runs go side
       by side. In ``make size`` of this landing a two-tone run of the whole schematic lna
       at tt took 262 to 298 s of wall time, one thread each, with Mex off or held at a bias, against 64 to 73 s for the signal
       path alone in the landing before, so the DAC, the bias and the steering cells cost
       some four times the core in a transient. One run on the extracted lna_gm and lna_cg
       took 2119 s of CPU, and the three corners of the twotone bench 190 CPU minutes. The
       budget table (doc/twotone.md) sums to about 2800 CPU minutes against 120, so it is not
       met (pending ``naklin:budget:twotone``).
   * - DR5
     - LL = 4 nH cannot form the output L-match, and S22 is near -4 dB.
     - medium
     - LL near 9.7 nH, solved with Cout and the drain capacitance in ``naklin size``.
     - ``naklin size`` solves LL and Cout with the capacitance at the drain and the load of
       the steering branch (LL 9.04 nH, Cout 0.397 pF, a damped Cadd of 0.133 pF), and its
       report predicts the highest S22 in the band at each corner (-21.2, -11.0 and -9.2 dB at
       tt, ss_hot and ff_cold). signoff's sparam bench reads -16.63, -10.62 and -10.85 dB. At
       tt the two reflections differ by 0.060 in magnitude (0.087 against 0.147), which the
       sizing report gives, and which part of the block the model misses there has not been
       traced. S22 is a stretch row, and it holds at ss_hot by 0.62 dB.
   * - DR6
     - The noise source at the corner temperature reads NF about 0.45 dB wrong at ss_hot.
     - medium
     - Revised fix (M4): both ports of the noise bench are noiseless (``noisy=0``), and the
       290 K source term is added in closed form, F = 1 + inoise^2 / (4 k 290 K Rs). The first
       fix, the source held at 16.85 C by its instance temperature, is not used, because on
       this ngspice a resistor's ``temp=`` does not set its noise temperature.
     - ``tests/noise.test`` runs the bench's lines around a matched 6 dB pad at 27 C and 85 C
       against F = 1 + (L - 1) T / 290 K within 0.01 dB (6.133 and 6.726 dB), and around the
       pad behind 25 Ohm against its available-gain figure (8.074 and 8.730 dB). The planted
       faults ``noise_source_hot`` (source noisy at the corner temperature, 6.94 against
       6.73 dB at 85 C) and ``noise_factor_4`` (11.3 against 6.13 dB at 27 C) make it fail.
   * - DR7
     - At -30 dBm the fifth-order term of Mex is half the residual at the best code, so a
       single-level IIP3 reads about 10 dB high. Newton tolerance is an unproven floor.
     - medium
     - Search at -35 dBm, repeat the chosen code at -40 dBm, report the lower intercept,
       and repeat once with reltol ten times tighter and the step halved. R2-1 changes how
       the slope is used.
     - The search ranks at -35 dBm and runs the tied codes at -40 dBm, and the lower
       intercept is reported (``tests/trim.test``). The bench halves the step once more on
       the chosen code at tt and fails on a move of 0.5 dB or more; on the schematic it moved
       0.012 dB. reltol is not tightened in that run, because the issue's scratch runs showed
       the floor set by the step and not by reltol. The bench is not yet in signoff (pending
       ``naklin:bench:twotone``).
   * - DR8
     - LS halved still leaves S11 near -11 dB at tt and -12.7 dB at ff_cold, so only ss_hot
       may fail.
     - medium
     - None to the design. The sizing report predicts the LS-halved S11 at each corner, and
       a miss is listed.
     - The ``[[fault]]`` entry ``ls_halved`` (fails = "spec:s11_max"). In this sizing S11 with
       LS halved stays further from the limit than the case says: on the sizes of the leverage
       study the sizing report (LS halved) predicts -13.38, -13.42 and -12.66 dB at tt, ss_hot
       and ff_cold, and the sparam bench reads -13.64, -13.37 and -12.70 dB. The fault is not caught, and signoff cannot judge it while s11_max is open
       for the missing layout; the miss is listed (pending ``lna:faults:ls_halved``).
   * - R2-1
     - With the fifth-order term at 2% of the third-order term of Mex at -35 dBm, a code
       that leaves a +3% residual has an IM3 slope of 3.56 between -35 and -40 dBm and is
       refused, while a code with a 12% residual (slope 3.18) passes. Residuals from about
       -9% to +7% are refused, so the codes nearest the null are the ones thrown away.
     - high
     - A code is never refused for its slope. The search keeps the lower of the two
       intercepts for every code it tries, and the 3 +/- 0.3 slope check applies only to a
       code well away from the null (an edge code), where it proves the bench itself.
     - ``tests/trim.test`` (trim-slope-never-refuses): a near-null code whose slope between
       -35 and -40 dBm is 3.48 is still chosen. The twotone bench checks 3 +/- 0.3 only on an
       edge code at tt (3.078 and 3.094 on code 15 in signoff sim on the schematic).
   * - R2-2
     - The corner crossings get one run of the shortest bench, which is the DC supply bench,
       so S11, S21, NF and the trimmed IIP3 are never seen at ss -40 C, ff 85 C or with the
       passives at the opposite extreme.
     - medium
     - The crossing study runs sparam, noise, supply and the trim search once at every
       listed crossing, outside CI, and holds each figure to its binding row.
     - Not built yet (pending ``naklin:study:corner_crossings``).
   * - R2-3
     - The range row is met by maximum against attenuation mode alone (about 35 dB), even
       with a dead steering branch, and a shallow branch leaves a hole of over 20 dB in the
       gain that VCTRL cannot reach.
     - high
     - Ccouple and Msteer are budgeted so that the medium mode reaches down to the gain of
       the attenuation mode over the VCTRL span, and a check of our own on the mode-end gains
       that gainctl prints refuses a gap between them.
     - Not built yet (pending ``naklin:review:R2-3``, ``naklin:cell:lna_steer``).
   * - R2-4
     - The code table holds three codes, so a slow part at -40 C or a typical part at 85 C
       keeps the nearest code, which can be four steps off and leave a residual g3 worse
       than having no Mex.
     - high
     - ``naklin codetable`` tabulates a code for every one of the five process corners at
       -40, 27 and 85 C, and the datasheet says how the user picks the row and when the code
       must change with temperature.
     - Not built yet (pending ``naklin:view:lna_trim.csv``).
   * - R2-5
     - The supply figure is defined as the VDD pin plus IBIAS, but LL is external from the
       supply to LOAD, so the currents of Mm and Mex never pass the VDD pin and a bench that
       follows the definition reads about 0.05 mA.
     - high
     - The supply bench feeds the VDD pin and the external LL from one 1.2 V source and
       reports its whole current plus the IBIAS reference, counted once. The same holds for
       the attenuation-mode figure.
     - ``benches/supply.sp`` feeds the VDD pin and LL from the one source ``Vdd`` and
       sources IBIAS from ground, so ``idd_ma`` is the current of ``Vdd`` plus IBIAS, counted
       once, in the maximum and the attenuation mode. ``tests/bench.test`` runs the bench's own
       lines on a stand-in with known resistor currents through the VDD pin and behind LL at
       each corner, where the figure equals their sum plus IBIAS within 1e-6, and a variant
       that feeds LL from a source of its own fails. signoff gives 1.539, 1.537 and 1.549 mA
       at tt, ss_hot and ff_cold on the schematic, and 0.098, 0.084 and 0.109 mA in the
       attenuation mode.
   * - M1
     - In the first cut ``mid`` swings more than the gate of Mm, Mm keeps 84 mV of headroom
       at ss_hot, IIP3 is -1.1 dBm at tt and -3.2 dBm at ss_hot, and Mex adds at most
       0.8 dB over switching it off.
     - high
     - Mcg is made wide for 250 mV of headroom on Mm at ss_hot, with a wide Mm, Mex on VSS
       and LL near 12 nH. M9 then moves Mm well below its g3 zero.
     - The sizing report gives the headroom of Mm at every corner, and ``tests/size.test``
       holds it to an ngspice operating point at ss_hot within 30 mV (268 mV predicted,
       275 mV simulated in ``make size``, with Mcg of 36 fingers). The sizing report now
       compares the IM3 model with two-tone runs at tt, with Mex off and at three biases
       (M9). The IIP3 with Mex off beside the trimmed figure waits for the twotone bench
       (pending ``naklin:bench:twotone``).
   * - M2
     - The best sizing found puts Mm at VGS 0.646 V at tt, below its g3 zero, where g3 is
       positive, so the DR1 stop rule would refuse it.
     - medium
     - The stop rule gives way to the headroom rule and the effective third-order term of
       the input stage. The sign of g3 of Mm is reported at every corner and never stops
       the step.
     - ``tests/size.test`` on the headroom rule (249 mV fails and 251 mV passes, two
       corners of unequal headroom in both orders), and the sign and size of g3 of Mm at
       every corner in the sizing report.
   * - M3
     - With the maximum step at half the sample step the -40 dBm intercept reads 3.2 dB
       low, and a tenfold tighter reltol changes nothing, so the floor run first planned
       would pass a wrong figure.
     - medium
     - Every reported figure uses a maximum step of one eighth of the sample step, and the
       floor run halves it again. Since S2 every run uses trap with trtol = 1000 at half the
       sample step, proven against gear at a sixteenth; the floor run halves that step.
     - The twotone bench's floor run at tt (``floor_db``, 0.048 dB on code 2 in
       ``signoff sim``) and the floor proof of ``make twotone-proof`` (S2). The bench is not
       yet a ``[[bench]]`` of ``signoff/lna.toml`` (pending ``naklin:bench:twotone``).
   * - M4
     - A 50 Ohm source with ``temp=16.85`` shows the noise of 317 K at 27 C and 85 C alike,
       so the DR6 fix reads a 6 dB pad about 0.1 dB high.
     - medium
     - Noiseless ports and the 290 K source term in closed form, in place of the DR6 fix.
     - The matched-attenuator check of ``tests/noise.test`` at 27 C and 85 C (see DR6); the
       pad at 85 C reads 6.726 dB, F = 4.705.
   * - M5
     - At rfmode = 0 the gate of Mm (1.6 mA, tt) shows 47 fF and 6 Ohm against 56 fF and
       10 Ohm at rfmode = 1, and the extracted netlist carries no rfmode.
     - medium
     - Mm, Mex and Mcg take rfmode = 1 in the schematic, and the extracted difference is
       measured before the input is laid out (RV1).
     - Mm, Mex and Mcg carry rfmode = 1 in the cells, and ``naklin characterise`` writes
       Y-parameters at rfmode = 1. ``naklin size`` runs the sparam and supply benches at tt on
       the block as drawn and with rfmode = 0 (sizing report, The benches at tt): rfmode = 1
       moves S21 by -0.15 dB, the highest S11 by -1.6 dB and the highest S22 by -1.2 dB, and
       the supply not at all. The extracted gate study (``naklin/gate.tcl``, ``make
       extract``) compares the drawn Mm, as signoff extracts it, with the schematic at tt and
       ss_hot, and signoff's netlist keeps rfmode = 1 and sets pre_layout = 0 on every
       finger. The report says what that leaves out after extraction, for Release 3 to stand
       in for.
   * - M6
     - At ss_hot with rfmode = 1, Mex biases from 0.40 to 0.54 V lie within 0.1 dB of the
       best IIP3, the sweep takes 0.406 V, and S21 there is 10.75 dB against 11.23 dB at
       0.526 V.
     - medium
     - Codes within 0.1 dB of the best are tied, and the tie goes to the middle of the tied
       run.
     - ``tests/trim.test`` (trim-tie-middle): a made-up plateau of four codes, whose middle
       falls between two codes, goes to the higher of the two in either order. On the
       schematic the tied runs were codes 0 to 4 at tt and 6 to 12 at ss_hot.
   * - M7
     - The first cut gives S21 of 8.3 dB at ss_hot with LL at 9.7 nH. At 19.8 nH S21
       passes, but NF is 3.14 dB and IIP3 -5.8 dBm there.
     - high
     - The revised sizing of M1, aimed at the reserve of RV1.
     - The sizing report predicts S21 and NF with its split at every corner, and
       ``tests/size.test`` holds the predicted S21 to the ``.ac`` at tt tightly enough to
       catch a factor of 2. At ss_hot ``make size`` gives S21 of 12.09 dB predicted and
       11.48 dB on the sparam bench, NF of 2.659 dB predicted and 2.594 dB on the noise
       bench. signoff measures both on the schematic at the three sign-off corners.
   * - M8
     - Rsub of 5 kOhm against ``bcg`` tied to VSS moves IIP3 by +0.17 dB or -0.6 dB, because
       neither the device model nor Magic's extraction carries the p-well to nBuLay
       junction.
     - medium
     - The rsub bench and the Rsub study add the kit's isolbox model of the drawn p-well as
       a bench element and report what they find.
     - Not built yet: the study from 700 Ohm to 4 kOhm and the rsub bench (pending
       ``naklin:study:rsub_sweep``, ``naklin:bench:rsub``).
   * - M9
     - With Mm at its g3 zero (28 fingers, VGS 0.646 V at tt) the residual IM3 phasor with
       Mex off points near 170 degrees, which the Mex term never opposes over its bias, so
       the trim gains at most about 1.8 dB and the +5 dBm stretch row fails at ss_hot and
       ff_cold.
     - high
     - Mm is made wide at the same current, well below its g3 zero, so that the Mex term
       passes close to zero. Its width is chosen from the predicted residual phasor.
     - ``naklin size`` chooses Mm's width at the budgeted current from the IM3 model (RX2):
       32 to 96 fingers at a fixed total gate capacitance, the highest trimmed IIP3 at the
       worst sign-off corner among widths that keep the headroom floor and the NF aim. In
       ``make size`` on the committed sources that is 64 fingers, VGS 0.556 V at tt, 134 mV
       below the g3 zero. The sizing report of this landing's ``make size`` compares the
       model with two-tone runs at tt: with Mex off IIP3 is 4.58 dBm predicted and 3.48 dBm
       simulated, the phasors lie 70 to 102 degrees apart against a limit of 30, and the best
       bias 20.0 mV apart, at an end of the span run, against a limit of 20 mV (pending
       ``naklin:study:im3_model``). The IIP3 with Mex off on the
       whole LNA at every corner waits for ``naklin:bench:twotone``.
   * - M10
     - With the wide Mm, IIP3 falls 1 to 2 dB per 10 mV either side of its peak at tt, so
       the step must be near 5 mV, while the best Mex bias spreads over 220 mV across three
       corners. Fifteen such steps cover 75 mV.
     - medium
     - The window and its unequal segments are sized from the fifteen corner points (RW3,
       which withdraws the claim that the replica takes out most of the spread).
     - ``naklin/dac.tcl`` sizes the trim DAC, a string of sixteen unequal rppd segments on
       Mrep, from the best bias of Mex at every corner point. The window is the spread of
       those biases with a fifth of it on each side, bounded below by the shortest segment 0
       that can be drawn and above by the supply ceiling (RX3). The taps are placed for the
       least worst IIP3 lost. ``tests/dac.test`` covers the window (the lowest and the
       highest point in both orders, and a point outside every code, which fails naming it)
       and the taps (on made-up sharp and broad peaks the worst loss is far below that of
       fifteen equal steps). The code table and its check against all sixteen codes wait
       (pending ``naklin:tool:codetable``, ``naklin:cell:lna_dac``).
   * - M11
     - With 1 nH of bond wire in the VDD pin, an undamped 5 pF on the Mcg gate gives mu of
       0.29 at 2.19 GHz, 2 pF gives 0.90 at 3.3 GHz, and no decoupling 0.90 at 9.6 GHz.
     - high
     - The Mcg gate is decoupled by a cap_cmim in series with an rppd of 5 Ohm or more.
     - The sizing decouples the Mcg gate with 10 pF of cap_cmim and a 20 Ohm rppd, and its
       report gives the lowest mu from 1 to 10 GHz and its frequency at each sign-off corner
       with 0, 1 and 2 nH of bond wire in the VDD pin. The bond wire moves it by less than
       1e-4 in ``make size``. signoff's sparam bench measures mu from 0.1 to 10 GHz on the
       schematic at three corners (lowest 1.000086 at 0.1 GHz at ff_cold).
   * - M12
     - Mex draws 0.33 mA at its best bias at tt and 0.49 mA at ss_hot, so the wide-Mm
       sizing reaches 2.01 mA at ss_hot once the DAC is counted.
     - high
     - The sizing holds the supply to at most 1.9 mA at the best code of every corner, with
       the DAC and the mirrors, and the supply bench runs at the code the trim chose.
     - The supply table of the sizing report is now at the top code of the DAC, with the DAC
       counted, at the five process corners at -40, 27 and 85 C and at 1.2 and 1.26 V. The
       sizing bounds the DAC window by the highest bias of Mex whose supply holds 1.9 mA at
       all thirty points. At the top code ``make size`` gives 1.726 mA predicted and
       1.725 mA simulated at the worst point (ff, 85 C, 1.26 V), on the whole block. The
       supply bench runs at the code that the sizing predicts for each sign-off corner
       (1.539, 1.537 and 1.549 mA), and at the trimmed code once the twotone bench is in
       signoff (pending ``naklin:bench:twotone``).
   * - M13
     - The lowest mu from 0.1 to 10 GHz is 1.0001 at 0.1 GHz, where the DC blocks leave both
       ports nearly lossless, so a bench that rounds mu or works in single precision can
       read 0.9999 and fail the row with no oscillation behind it.
     - high
     - None to the design. The bench computes mu in double precision and prints six
       significant digits, and the reserve of 1.02 applies from 1 to 10 GHz only.
     - ``naklin/rf.tcl`` computes S-parameters and mu in double precision, with a tcltest
       on a lossy pad whose mu is known in closed form, and the sizing report gives mu at
       0.1 GHz with six significant digits. The sparam bench computes mu in ngspice's double
       vectors and prints it with ten digits, and its own lines are checked on pads of known
       mu in ``tests/bench.test``. signoff reads 1.000107, 1.000132 and 1.000086 at 0.1 GHz
       at tt, ss_hot and ff_cold.
   * - RV1
     - Schematic NF of 2.95 dB at ss_hot leaves a margin of 0.023 in F. About 0.93 Ohm more
       in the input path or 26 fF more on the gate uses it, and signoff's extracted fingers
       can carry up to 20% more gate capacitance, which alone puts NF near 3.05 dB.
     - high
     - The sizing aims at NF of at most 2.8 dB and S21 of at least 11 dB at ss_hot on the
       schematic. The drawn Mm is extracted before the input is laid out, and a stand-in
       covers only the measured difference, in the extracted netlist alone.
     - The sizing report predicts NF with its split and S21 at every corner, and runs the
       noise bench at the three sign-off corners (Noise figure). At ss_hot ``make size`` gives
       NF of 2.594 dB on the bench at the predicted code, 0.406 dB inside the limit and
       0.206 dB inside the aim, and the sparam bench gives S21 of 11.48 dB. signoff measures
       nf_max on the schematic at the three corners (worst 2.594 dB at ss_hot). The extracted
       gate study found less gate capacitance and resistance on the drawn Mm than on the
       schematic, where the plan expected more (48.8 fF and 0.34 Ohm less at tt, M5). With
       that difference in the model at ss_hot NF moves from 2.635 to 2.630 dB.
   * - RV2
     - At one eighth of the sample step and 20 to 30 s per extracted run, ranking every code
       at both levels takes about 560 runs, 1.5 to 2.3 hours on two cores against 60
       minutes for all of CI.
     - medium
     - Rank at -35 dBm with a step proven against one eighth, run both levels on the tied
       codes only, give a mismatch sample its corner's code and one either side, prove the
       floor at tt only and the settling time once. No sample or corner is dropped.
     - The bench runs one grade for ranking and report (trap at half the sample step, 20 ns
       of settle, seven weighted windows; S1, S2), so no code runs twice at -35 dBm, proves the
       floor at tt only, and a mismatch sample starts from its corner's code with one
       neighbour. A run of the schematic at tt costs 51 s of CPU against 186 s on the first
       grade, and the three corners 34 minutes against 190. The estimate of all two-tone
       consumers falls from about 2800 to about 520 CPU minutes, still over the budget
       (pending ``naklin:budget:twotone``).
   * - RV3
     - Mex at 150 uA keeps about 3 mS with Mm off, so the attenuation mode is only about
       14 dB below maximum, and a weak steering branch leaves the range row failing.
     - high
     - The range is budgeted as maximum less attenuation with Mex at its code, plus the
       steering depth of the minimum mode, for at least 27 dB at ss_hot and ff_cold.
       gainctl prints the step between modes.
     - Not built yet: the gainctl bench with the mode-end check of R2-3 (pending
       ``naklin:bench:gainctl``, ``naklin:cell:lna_steer``).
   * - RV4
     - Under the headroom rule, Mcg of 80 fingers or more let mu fall to 0.994 to 0.9999
       near 10 GHz at ss_hot in some sizings, and extraction adds capacitance on ``mid``.
     - high
     - Stability comes first. The sizing aims at mu of at least 1.02 from 1 to 10 GHz on the
       schematic, damps the decoupling of the Mcg gate and takes the smallest Mcg that gives
       the headroom.
     - ``naklin size`` takes Mcg from the headroom rule (38 fingers), and its report gives
       the lowest mu and its frequency at each sign-off corner, now on the whole block. With
       the aim of RY1 (1.02 from 2 to 10 GHz, and below 2 GHz the lower of 1.02 and
       1/abs(S22) - 0.002), ``make size`` gives 1.0306, 1.0308 and 1.0294 at tt, ss_hot and
       ff_cold from 2 to 10 GHz with the worst bond wire (0.0106, 0.0108 and 0.0094 above
       1.02), and mu stays above its bound below 2 GHz. The first sizing
       missed the old aim from 1 GHz (1.0195 at tt and 1.0148 at ff_cold, at 1 GHz, equal
       to the inverse magnitude of S22 there). Three scratch variants of the signal path at the
       three corners with 1 nH of bond wire, not committed, were run first. With Cadd
       undamped the lowest mu fell near 9.5 GHz (1.0095 to 1.0108). A series rppd of 5, 10
       or 20 Ohm on Cadd moved it to 1 GHz (1.0146 to 1.0253, S21 0.2 to 0.7 dB lower).
       Rdec of 10 or 60 Ohm in place of 20 Ohm gave 1.0099 to 1.0117 and 1.0015 to
       1.0032 near 9.5 GHz, and no Cadd at all gave 1.012 to 1.020 at 1 GHz with S21 near
       9 dB. signoff's sparam bench holds mu_min on the schematic at three corners, where the
       lowest mu from 0.1 to 10 GHz is 1.000107, 1.000132 and 1.000086 at 0.1 GHz (M13).
   * - RV5
     - Rsub carries no DC, IIP3 is near +4 dBm at every corner, and a well junction of more
       than 15 fF is below 5 kOhm at 2.14 GHz, so the strap leaves IIP3 above 0 dBm and its
       IIP3 fault entry is not caught.
     - medium
     - None to the design. The IIP3 entry is listed as a miss with this reason, and may
       stand at a release only after three recorded attempts in the Rsub study.
     - The lvs half is caught by signoff's lvs (L1). The IIP3 half and the three attempts
       wait (pending ``naklin:fault:body_strap_iip3``, ``naklin:study:rsub_sweep``).
   * - RW1
     - The claim was that the kit's KLayout LVS sets rfmode to 1 only inside a labelled
       ptap ring, so Mm, Mex and Mcg at rfmode = 1 would show property errors.
     - medium
     - None. signoff's lvs runs Magic and netgen, and the kit's netgen setup deletes rfmode
       before comparing, so the claim does not hold in this flow.
     - signoff's lvs on every landing, now on cells whose Mm, Mex and Mcg carry
       rfmode = 1.
   * - RW2
     - The 37 minutes of RV2 count the twotone bench alone. The rsub bench, the two IIP3
       faults and the code-table check add some 39 minutes at 30 s a run, and an extracted
       netlist of some 160 RF fingers and 50 more devices may run far slower than 30 s.
     - medium
     - The search predicts the null from the IM3 phasor (about four runs a corner, two a
       sample), the code-table check scans all sixteen codes at tt only, only the output
       node is saved, one extracted run is timed first, and every consumer goes in one
       budget table.
     - The search and the bench are built, and one budget table counts every consumer
       (doc/twotone.md). The broad peaks made the search far dearer than four runs a corner
       (18, 22 and 6 evaluations), and the table is not met (pending
       ``naklin:budget:twotone``, ``naklin:tool:codetable``).
   * - RW3
     - Mex draws under 20 uA at the ff_cold optimum and 0.49 mA at the ss_hot one, so about
       119 mV of spread survives any threshold tracking. With the margins the window is at
       least 166 mV, and fifteen equal steps of 11 mV cost 0.5 to 1.1 dB at tt.
     - medium
     - Unequal segments sized from the fifteen corner points, coarse at the low end and 5 to
       6 mV over the band of the sharp peaks. The replica still takes out the threshold.
     - ``naklin/dac.tcl`` sizes the window and its unequal segments from the corner points
       (M10), and the sizing report lists each point with its code and the IIP3 lost at its
       tap. The code table waits (pending ``naklin:tool:codetable``). Whether the window
       absorbs a Mex four times too wide waits for
       ``naklin:fault:mex_4x``.
   * - RW4
     - At ss_hot Mex keeps 0.49 mA in the attenuation mode, so that step is 4 to 9 dB
       rather than 14 dB, and steering sized for 13 dB of depth gives 17 to 22 dB of range.
     - high
     - The step is budgeted with the trimmed Mex current at each corner, and the minimum
       mode is sized for 18 to 23 dB of depth at ss_hot, with the on-resistance of Msteer
       checked at 1.14 V.
     - Not built yet: the gainctl bench at three corners and the mode-end check (pending
       ``naklin:bench:gainctl``, ``naklin:cell:lna_steer``).
   * - RW5
     - Mm's current rises about 0.09 mA per 0.1 V of ``mid``, so at ff, 85 C, 1.2 V it may
       reach 1.67 mA and the supply 2.0 to 2.2 mA with Mex at its code, a point that neither
       the CI corners nor the crossings ran.
     - high
     - The mirror gets a replica of Mcg on the drain of Mb so that Mm's current does not
       follow ``mid``. The sizing holds at most 1.9 mA at the best code of all fifteen
       corner points at 1.2 and 1.26 V, and ff at 85 C and 1.26 V joins the crossings.
     - lna_bias gives Mm's mirror Mrc, a replica of Mcg, on the drain of Mb, and the sizing
       report gives the supply and Mm's current of the whole block at the fifteen corner
       points at 1.2 and 1.26 V with Mex at the top code. In ``make size`` Mm's simulated
       current runs from 1.419 to 1.560 mA over those thirty points (10%), the highest at ff,
       85 C, 1.26 V, where the supply is 1.725 mA. At the sign-off corners Mm carries 1.450,
       1.461 and 1.450 mA at tt, ss_hot and ff_cold, and signoff's supply bench reads 1.539,
       1.537 and 1.549 mA there. In a scratch run of an earlier sizing, not committed, the same
       mirror moved Mm by 6% over tt, ss_hot, ff_cold and ff at 85 C and 1.26 V, and a plain
       diode mirror by 18%. The replica works in triode here, because the VGS of Mb lies
       below VDD less the threshold of Mrc, so it follows ``mid`` only in part. The layout of
       lna_bias and the crossing study wait (pending ``naklin:cell:lna_bias``,
       ``naklin:study:corner_crossings``).
   * - T1
     - With rfmode = 1 and the default trapezoidal method, a two-tone run of the signal path
       at tt with the Mex gate at 0.62 V stalls at one eighth and at one tenth of the sample
       step alike (2 ns took 0.5 s, and 10 ns had not finished after 3 minutes).
     - high
     - Every transient runs with method=gear maxord=2.
     - ``naklin/twotone.tcl``, which writes the only transient in Naklin, sets
       method=gear maxord=2, and the cubic check of DR3 runs through the same settings.
       On the signal path at tt one run took 56 s. Halving the step again moved IIP3 by
       under 0.005 dB, and a settle of 350 ns moved it by +0.05 dB. The twotone bench waits
       (pending ``naklin:bench:twotone``).
   * - T2
     - signoff's extracted lna_gm and lna_cg list 110 RF fingers, each with rfmode = 1 and
       pre_layout = 0. One two-tone run around them took 826 s, so thirty mismatch samples
       at two runs each need about 14 hours of CPU.
     - high
     - The sign-off netlist merges identical parallel fingers into one device with m = N,
       keeping pre_layout, the mean junction geometry and every wiring capacitance, and
       signoff reads it through each cell's ``extracted`` setting. A merge that drops
       pre_layout and the junction geometry puts S21 1.5 dB off.
     - Not built yet: the merge step with its tests and the recorded comparisons of the
       merged and finger-by-finger netlists (pending ``naklin:tool:merge``).
   * - T3
     - On the first sizing the best IIP3 over the Mex bias is 1.4 dB above Mex off at tt and
       0.7 dB at ss_hot. The upper IM3 product sets IIP3 at most biases, with the two
       products up to 5 dB apart, because RF leaks through Rbias into the mirror.
     - high
     - Cb, a 2 pF cap_cmim from the gate of Mb to VSS. Mm's width is chosen from the
       residual (M9).
     - Cb is in ``design/lna_bias.spice`` and in the sizing's small-signal model. In
       two-tone runs of the signal path at tt with Cb, on the committed sizes of the first
       sizing (Mm 48 fingers), the lower and upper IM3 products agreed within 0.2 to 0.4 dB
       at every Mex bias from 0.36 to 0.66 V. With Mex off IIP3 was +5.53 dBm on the lower
       product and +5.32 dBm on the upper. The IIP3 with Mex off beside the trimmed figure
       at each corner waits for the twotone bench (pending ``naklin:bench:twotone``).
   * - T4
     - At one Mex bias at tt the signal path around the extracted cells gives S21 of
       14.67 dB against 13.40 dB on the schematic, and IIP3 about 1 dB lower. pre_layout = 0
       removes the model's own wiring estimate, and Magic's capacitances take its place.
     - medium
     - None to the design. The gate of the drawn Mm is measured against the schematic
       before the input is laid out (M5, RV1).
     - The extracted gate study measures the gate of Mm as signoff extracts it (M5). It
       found less capacitance than on the schematic, where the plan expected more. The
       sparam bench on the extracted lna waits for its layout (pending ``lna:spec:s21_min``).
   * - T5
     - With the mirror gate decoupled, seven sizings (Mm 48 to 64 fingers, Mex 16 to 32,
       Mcg 38 to 80) reach +5 dBm of trimmed IIP3 at tt and ss_hot within 1.97 mA, and the
       ones whose Mcg the headroom rule put at 38 fingers are the weakest at tt (+0.4 and
       +2.4 dBm). None holds the NF aim of 2.8 dB at ss_hot (2.80 to 3.00 dB), while all but
       one hold the 3.0 dB of the specification.
     - high
     - Mcg is chosen with Mm from the residual, between the headroom floor and the stability
       ceiling. The NF aim stays, and where the sizing cannot hold it, the report says by how
       much and which part of F - 1 sets it.
     - ``doc/leverage.md`` (the run of 2026-12-25): at the committed step the study sweeps Mcg
       from the headroom floor (42 fingers) to the stability ceiling (98); Mcg of 70 and 98
       gave Mex more leverage but broke the supply at the best bias, so Mcg stays at 42, where
       the noise bench reads 2.687 dB at ss_hot, inside the aim. The sizing report gives F - 1
       by part, from the model and from the run.
   * - RX1
     - signoff runs each bench on its own per corner and sample, so sparam, noise and supply
       cannot read the code that the twotone run chose. One fixed code misjudges the supply.
       At ss_hot the tt code holds Mex near 0.31 mA instead of 0.49 mA, so a part drawing
       2.01 mA reads about 1.83 mA.
     - high
     - The committed code table holds one row for each sign-off corner at its own supply, and
       the benches read their corner's row. The code-table check holds the search's code at
       those corners equal to the row. S21 samples run at the tt row, and IIP3 samples each
       search.
     - Not built yet: the rows for the sign-off corners and the code-table check (pending
       ``naklin:tool:codetable``, ``naklin:view:lna_trim.csv``).
   * - RX2
     - With the upper residual 1.78 times the lower, the code that nulls the lower product
       leaves the upper at 0.78 of the lower residual. The larger product is least 11 mV
       higher, two codes away, so a search that stops at the predicted code and its
       neighbours is 1.9 dB short.
     - high
     - Both products are fitted as phasors from the same runs, and the prediction is the
       code that minimises the larger. The search keeps stepping while the next code is
       better by more than the tie.
     - In part. The sizing's IM3 model (``naklin/im3.tcl``, used by
       ``naklin/size_mex.tcl``) is a Volterra analysis by the method of nonlinear currents
       on the small-signal circuit at the tones, at 10 MHz and at twice each tone. It takes
       every Taylor coefficient of the drain current in VGS and VDS to third order of Mm,
       Mex, Mcg and Mb from device tables with a VDS axis (``naklin characterise``, a nested
       sweep), and gives both IM3 products as phasors referred to the fundamentals. The best
       bias of Mex at each point is where the larger product is least. ``tests/im3.test``
       holds the model to the closed form of Aparin and Larson on a degenerated device (g3
       alone, g2 alone in both signs, the conjugate at the difference frequency) and each
       VDS term to its own hand case. ``tests/size_mex.test`` checks the fit of the best
       bias from three simulated phasors with the upper product larger and with the lower
       larger. The trim search (``naklin/trim.tcl``) predicts the code from the simulated
       phasor of the lower product; ranking all sixteen codes and both products waits for the
       code table (pending ``naklin:tool:codetable``).
   * - RX3
     - Mb is one 1.39 um finger whose threshold spread of about 9 mV moves Mm by about 10%.
       With the spread of Mrep the sigma of the supply is near 0.15 mA, so about four samples
       in thirty have no code under a 2.0 mA filter in the search, and with Mex four times
       too wide no code holds anywhere.
     - high
     - The supply bounds the DAC window, whose top code holds it at all thirty points. The
       search ranks all sixteen codes, a search that fails prints a failing figure, and Mb
       is drawn with enough fingers to match.
     - In part. The supply ceiling is the highest Mex bias whose supply holds 1.9 mA at all
       thirty process, temperature and supply points with the DAC counted, and it bounds the
       window from above (M10). The search fails on a failed or missing run
       (``tests/trim.test``); ranking all sixteen codes and a failing figure where every code
       fails wait for the code table (pending ``naklin:tool:codetable``). The supply bench reads 1.539,
       1.537 and 1.549 mA at the sign-off corners. Mb in lna_bias is still one finger of
       1.545 um, the width that the mirror ratio needs at 20 uA and L = 0.13 um. Splitting
       that width into more fingers does not lower its threshold spread, which goes with the
       gate area, so the fix as written cannot be met without more reference current or
       another form of mirror, and the row stays open (pending ``naklin:review:RX3``). In the 30 mismatch
       samples at tt that signoff ran, S21 spread from 11.45 to 13.10 dB.
   * - RX4
     - Every tap lies at or above VGS of a one-finger Mrep at 10 uA, so tap 0 runs a
       24-finger Mex at about 0.24 mA at every corner, while a broad cold peak can need under
       20 uA, some 65 mV below the lowest tap.
     - high
     - Mrep has as many fingers as Mex, so tap 0 runs Mex near Is, and its threshold spread
       falls from about 8 to 1.6 mV.
     - ``naklin size`` gives Mrep as many fingers as Mex (24, or what the sizing chooses),
       and ``tests/sizes.test`` holds the netlists to ``design/sizes.tcl``.
   * - RX5
     - The kit's LU.b counts the ``bcg`` ring of lna_cg as a tie, although that ring reaches
       VSS only through Rsub, so a device of the top cell placed near lna_cg could pass with
       no VSS tie within 20 um.
     - medium
     - LU.b stays with signoff's drc. Every cell draws its own VSS ptap ring and lists it in
       the ring list, so the guard-ring check proves each tie and no device relies on the
       ``bcg`` ring.
     - The guard-ring check (L2) holds the VSS ptap ring of every built cell (``guard``
       around the nmos of lna_gm, ``rsub_tie`` around Rsub in lna_cg).
   * - RY1
     - On an ideal VDD, four early sizings with Mcg of 80 fingers read mu of 0.9988 to
       0.9999 at ss_hot near 10 GHz. The aim of 1.02 from 1 GHz bounds nothing, because at
       1 GHz mu equals the inverse magnitude of S22 of the DC-blocked output whatever Mcg is
       (1.0148 at ff_cold on the first sizing).
     - high
     - The aim is 1.02 from 2 to 10 GHz and within 0.002 of the inverse magnitude of S22
       below 2 GHz, with 0, 1 and 2 nH of bond wire at three corners. The largest Mcg that
       holds it is the ceiling of each candidate, found before ranking, and ``mcg_max``
       follows it.
     - The aim is built into the sizing report (RV4): from 2 to 10 GHz, and below 2 GHz we
       read the plan's rule as the lower of 1.02 and 1/abs(S22) - 0.002, because just below
       the band S22 is small and 1/abs(S22) large, where a literal reading could never be met. The
       leverage study finds the stability ceiling of Mcg by simulation at the committed step
       (98 fingers, ``doc/leverage.md``). The sparam bench measures mu on the schematic at
       three corners.
   * - RY2
     - At ss_hot with the mirror decoupled, the best IIP3 on the first sizing sits at
       0.395 V (S21 10.15 dB) and beats 0.525 V (S21 10.93 dB) by 0.26 dB, more than the tie.
       The search would hand 10.15 dB to the sparam bench, 0.15 dB above the row with
       1.27 dB of extraction shift still ahead.
     - medium
     - The bottom code of the window holds the S21 aim of the sizing at every corner point,
       as its top code holds the supply, so the search ranks all sixteen codes freely.
     - In part. The sizing report gives S21 at each corner's predicted code. The bound at the
       bottom code is not built yet (pending ``naklin:aim:s21_bottom_code``).
   * - RY3
     - Mex keeps its code while EN_MAIN is low. At a low code (Mex near 20 uA at ss_hot or
       ff_cold, about 0.5 mS against 14.6 mS of Mm) the attenuation step is near 29 to 32 dB,
       while the steering is sized for 18 to 23 dB of depth, so the medium mode stops some
       6 dB above the attenuation mode.
     - medium
     - The steering depth reaches below the attenuation gain at every code of the window, or
       the DAC is forced to one fixed code while EN_MAIN is low. The gap check runs at every
       sign-off row of the code table.
     - Not built yet: the gainctl bench and the mode-end check (pending
       ``naklin:review:R2-3``, ``naklin:bench:gainctl``).
   * - RY4
     - The +12.0 and +13.5 dBm quoted at tt for Mcg of 80 fingers came at 1.874 and
       1.896 mA without the 0.03 mA string. Their ss_hot peaks draw 2.000 and 2.024 mA with
       it, and inside a window bounded at all thirty points the ss_hot figures fall to about
       +6.2 and +5.4 dBm by hand.
     - medium
     - Candidates are ranked by trimmed IIP3 inside the window that the supply allows, with
       the DAC counted.
     - ``naklin size`` ranks its candidates by trimmed IIP3, with the best bias searched
       only up to the supply ceiling (RX3).
   * - RY5
     - The curves held one VDS (0.5 V). A wider Mcg mostly changes the VDS of Mm (headroom
       250 against 314 mV at ss_hot for the floor and 80 fingers), so a residual from those
       tables gives Mm the same g1, g2 and g3 at every Mcg.
     - medium
     - Mcg is chosen from a short simulated sweep of Mcg alone at a fixed current of Mm and
       the best code.
     - The leverage study sweeps Mcg in two-tone runs of the whole block at the committed
       step, from the headroom floor to the stability ceiling (42, 70 and 98 fingers,
       ``doc/leverage.md``), and the sizing takes its choice.
   * - S1
     - At tt, code 6, one run to 550 ns: once the tones start, the gate of Mm drifts up by
       about 39 uV with a time constant near 145 ns, and the IM3 bins pick up that drift with
       an error that rotates with the window's start at 10 MHz (+0.74, +0.37 and +0.19 dB at
       starts of 80, 180 and 280 ns, near zero at 50, 150, 250 and 350 ns). The 150 ns settle
       was proven at one start and sits on a zero there.
     - high
     - The settle is proven at every window start, every 6.25 ns over one beat period, on
       the committed block and on a variant with a null (RZ2). The plain mean of four windows
       25 ns apart that the review allowed held only from 220 ns at ss_hot on code 9 and from
       320 ns on the variant at ss_hot, because the rotating terms also shrink along the
       record. The bench takes that mean twice over instead: seven windows 25 ns apart
       weighted 1, 2, 3, 4, 3, 2, 1 over 16, which also cancels a linear change of those
       terms, and settles 20 ns.
     - ``make twotone-proof`` (``doc/twotone_proof.md``, the run of 2026-12-24): the weighted
       windows hold from 20 ns, the first start that the records hold, at all fourteen runs
       (worst 0.043 dB, and 128.9 dB under the tone on the variant at ss_hot).
       ``tests/twotone_run.test``: a cubic with a drifting gain read from every start over one
       beat period (weighted 0.035 dB, four windows 0.13 dB, one window 1.30 dB);
       ``tests/twotone.test``: a term that grows linearly, which cancels only in the weighted
       mean.
   * - S2
     - Gear at half the sample step moved the upper IM3 product by 0.29 to 0.39 dB whether the
       points were put on the grid linearly, by cubic interpolation or by an integral on the
       raw points, because its error control chose uneven steps. At the full sample step both
       products read 28 dB high.
     - high
     - Every two-tone run uses ``method=trap trtol=1000`` at half the sample step. The run
       checks that every raw step inside the record is the maximum step, and reads the
       method and trtol back from its deck. The floor proof (the step halved once more) stays.
     - ``make twotone-proof`` (``doc/twotone_proof.md``, the run of 2026-12-24): on the
       weighted windows at every start from 20 to 120 ns, trap at half the step lies within
       0.062 dB of gear at a sixteenth at tt (codes 2, 6 and 10), 0.046 dB of gear at an
       eighth at ss_hot (code 9) and 0.011 dB at ff_cold (code 0), and at least 130 dB under
       the tone on the variant and on the deeper products; the step halved once more moves
       IM3 by at most 0.063 dB, but 0.41 dB on the variant at -40 dBm, where its products lie
       112 to 118 dB under the tones. ``tests/twotone_run.test``: a pulse edge inside the record
       fails the run as not uniform, and a deck without method or trtol, or with another
       method, fails.
   * - RZ2
     - The settle, the step grade and the timing came from a block whose IM3 lies 79 dB under
       the tones. At a deep null (+16.7 dBm) it lies about 103 dB under while the drift stays,
       so the same absolute error weighs 16 to 24 dB more.
     - high
     - Every proof runs again on a scratch variant with a null (CGS 0.44 pF, LS 1.93 nH,
       LG 7.87 nH, ``vdac`` from a DC source, never the committed design), at its best bias,
       at tt and ss_hot, at -35 and -40 dBm. A product less than 85 dB under its tone is held
       within 0.1 dB of its reference, a deeper one by its error vector, at least 125 dB under
       the tone.
     - ``make twotone-proof``: the variant's best bias is 0.5255 V at tt (+17.73 dBm, the
       products 106 dB under the tones) and 0.5320 V at ss_hot (+7.88 dBm, 86 dB under);
       its settle and method proofs are in ``doc/twotone_proof.md``. ``tests/proof.test``
       holds both rules just inside and just past their limits, and the variant copy.
   * - S3
     - On the committed sizes the trim had nothing to trim: with the gate of Mex swept from 0.30
       to 0.65 V the IM3 phase stayed within 169 to 206 degrees at tt, the best was 0.3 dB over
       Mex off at tt and 1.0 dB under it at ss_hot, and the IM3 model that placed the window was
       71 to 103 degrees off. Moving only LG, LS and CGS to a hand sizing's gave a deep null.
     - high
     - ``naklin leverage`` (``make leverage-study``) chooses CGS, the S21 that the drain network
       keeps at ss_hot, Mcg, Mex's width and the DAC window from two-tone runs of the whole
       block at tt and ss_hot, each candidate built by the size step's closed form, and
       ``naklin size`` writes exactly the candidate it ran (RZ4). Our runs found the null needs
       the drain network as well as the gate drive: with the drain solved for the closed form's
       12 dB no gate drive from 0.225 to 0.52 pF gained 1 dB at both corners, and the hand
       input on the closed form's drain (LL 14.2 nH, no Cadd) lost its null (+7.1 dBm at best
       against +17.5 dBm on the committed drain, scratch runs of this issue). Trading drain gain
       brings the null back, and the S21 that it costs is what limits it. The committed step
       (CGS 0.32 pF, the drain kept at 10.5 dB predicted, Mcg 42, Mex 24) has Mex worth 1.58 dB
       at tt and 0.92 dB at ss_hot, +8.81 and +4.72 dBm, against 0.3 and -1.0 dB before.
     - ``doc/leverage.md`` (the run of 2026-12-25). The aim of 3 dB of Mex at tt is missed and
       stays listed (``naklin:study:trim_gain``). The model now checks direction only, and is 57
       to 75 degrees off the runs of the committed block (sizing report, ``naklin:study:im3_model``).
   * - RZ3
     - Every sizing with a null read 2.80 to 3.00 dB of NF at ss_hot, so a filter at the 2.8 dB
       aim keeps only steps without a null.
     - high
     - A step counts only where Mex gains at least 1 dB over Mex off at tt and at ss_hot. Of
       those, the study takes the highest trimmed IIP3 at the worse corner that meets S21 of
       10 dB at ss_hot (the specification's limit) and 11.1 dB at tt (that limit and the spread
       of the 30 mismatch samples, which broke s21_mc on a first choice), the supply of 1.9 mA at
       the best bias, the mu aim with 0 to 2 nH of bond wire, and NF of 3.0 dB less the
       extraction shift measured on lna_gm (-0.016 dB) and 0.05 dB for the input routing. Where
       no step that counts meets them, it commits the best step whose only refusal is Mex's
       gain and says so, as it did in this run. The aims of 11 dB and 2.8 dB are reported as
       shortfalls: 10.53 dB and 2.706 dB at ss_hot at the committed step.
     - ``tests/leverage.test``: the best step under the bounds wins in both orders, each bound
       refuses a higher step and is named, a step with 0.9 dB of Mex gain does not count, the
       worse corner ranks whichever it is, the fallback commit names its rule, and a missing,
       garbled or doubled sweep line fails.
       The judgement table of ``doc/leverage.md``.
   * - RZ4
     - The null needs the gate drive within about 1 dB, the closed form was 1.4 dB off in Xc on
       the first cut, and Mm's and Mex's widths came from a model 71 to 103 degrees off, so the
       written block could land outside the null and nothing compared it with what a study ran.
     - medium
     - The study commits its choices and the chosen candidate's device values in
       ``design/leverage.tcl``. ``naklin size`` builds from the choices by its closed form and
       stops, naming each value, where what it would write differs. Mm's width comes from its
       current, and no width from the IM3 model.
     - ``tests/leverage_run.test``: the study's file with one finger more on Mcg stops ``naklin
       size`` and names Mcg.nf. signoff's rebuilt check holds ``design/sizes.tcl`` to what
       ``make size`` writes.
   * - RZ5
     - The settle rule was stated in two places, one of them still saying it was proven once
       at 150 ns. Two windows 50 ns apart cancel the near tone's 10 MHz term and leave the far
       tone's 20 MHz term whole.
     - medium
     - The settle and the averaging are stated once, in ``doc/twotone.md`` (The method and
       the settle), and the bench takes four starts 25 ns apart, twice over (S1).
     - The table of starts in ``doc/twotone_proof.md``: two windows 50 ns apart held only
       from 126 to 526 ns on the committed block and nowhere inside the record on the variant
       at ss_hot at -35 dBm. ``tests/twotone.test``: two windows cancel a term 10 MHz away and
       not one 20 MHz away.

Layout faults of the first cells
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The CG body strapped to VSS bypasses Rsub.
     - high
     - None needed. The planted fault ``tests/faults/body_strap.patch`` shorts bcg to VSS
       in the layout of lna_cg.
     - signoff's lvs check catches it (``[[fault]] body_strap``). Its IIP3 half waits for
       the twotone bench (pending ``naklin:fault:body_strap_iip3``).
   * - L2
     - A guard ring drawn with a gap, or one of two rings on the same net deleted, leaves the
       netlist unchanged, so extraction and LVS cannot see it (architecture, Layout).
     - medium
     - ``make check-guard`` reads every built GDS into Magic and confirms that each ring of
       ``layout/rings.tcl`` is present and closed around what it guards. A new cell adds its
       rings there.
     - ``tests/guard.test`` on generated layouts (a gap of 0.01 um, halves that touch only at
       corners, a ring 2.99 and 3.01 um away against 3 um, a shape outside or under the ring,
       a slanted edge, damaged files and ring lists), and the planted fault ``guard_ring_deleted``, which
       signoff's faults check catches (the check prints ``lna_cg: ring nwell_tie is
       missing``).
   * - L3
     - The plan asks for our own scripts to measure LU.b and the wide-line spacing rules again.
       signoff's drc already runs the kit's KLayout deck, whose logs show LU.b in its front-end
       pass and M1.e, M1.f, M2.e to M5.f and TM2.bR in its back-end pass, and the project
       never writes a check that signoff makes.
     - low
     - None. No own script is written for these rules.
     - signoff's drc on every cell. Magic's DRC in the build also reports LU.b, and a cell
       with its ptap ring deleted does not build.
   * - L4
     - On the extracted lna_gm and lna_cg, S11 fails at ss, 85 C with bcs resistors and
       capacitors (passives against transistors).
     - high
     - None yet; the crossing study is not built.
     - Pending ``lna:spec:s11_max`` and ``naklin:study:corner_crossings``.
