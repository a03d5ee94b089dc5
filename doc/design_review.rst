Design review
=============

This table holds every fault found in the design, with the case that shows it, its
severity, the fix and what covers it. DR1 to DR8 come from the review of the first plan
(Design review of the first plan). R2-1 to R2-5 are the cases of the second review of the
plan, found by reading the plan and the specification. Where the part that a case concerns
is not built yet, its rule is written here and the case stands in ``signoff/pending`` until
the part lands.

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
       corner from -40 to 85 C. The trial sizes now in ``design/sizes.tcl`` (Mm of 56 fingers)
       put Mm well below its g3 zero instead, as the wide-Mm bias of the architecture asks.
     - The g3 zero of sg13_lv_nmos at every corner and temperature is in
       ``design/curves/g3_zero.csv`` from ``naklin characterise`` (0.690 V and gm/ID = 7.74
       at tt, 27 C, VDS = 0.5 V, against 0.685 V and 7.8 in the review). The stop rule was
       replaced by the headroom rule in the second review (M2), and the size step that
       reports the sign of g3 of Mm is not built yet (pending ``naklin:tool:size``).
   * - DR2
     - GT = 2 Gm^2 Rt Rs doubles the transducer gain, so S21 is 9.7 dB at tt and about
       8.5 dB at ss_hot.
     - high
     - GT = Gm^2 Rt Rs with Gm = gm Xc / (2 Rs) and Rt near 1.3 kOhm.
     - Not built yet: the gain formula of ``naklin size`` against the sparam bench
       (pending ``naklin:tool:size``, ``naklin:bench:sparam``).
   * - DR3
     - ngspice's ``fft`` here pads 13,729 points to 16,384, so tones leak into the IM3 bins
       and a true +5 dBm intercept reads -23.7 dBm.
     - high
     - 16384 samples over exactly one 200 ns period and a direct DFT of the six bins.
     - Not built yet: the cubic-amplifier tcltest and the refused window (pending
       ``naklin:bench:twotone``).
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
       by side. The extracted
       two-tone run is timed with the twotone bench (pending ``naklin:bench:twotone``).
   * - DR5
     - LL = 4 nH cannot form the output L-match, and S22 is near -4 dB.
     - medium
     - LL near 9.7 nH, solved with Cout and the drain capacitance in ``naklin size``.
     - Not built yet: the sizing report's S21 and S22 against the sparam bench.
   * - DR6
     - The noise source at the corner temperature reads NF about 0.45 dB wrong at ss_hot.
     - medium
     - The source resistor of the noise bench is held at 16.85 C by its instance temperature.
     - Not built yet: the matched-attenuator check at 27 C and 85 C (pending
       ``naklin:bench:noise``).
   * - DR7
     - At -30 dBm the fifth-order term of Mex is half the residual at the best code, so a
       single-level IIP3 reads about 10 dB high. Newton tolerance is an unproven floor.
     - medium
     - Search at -35 dBm, repeat the chosen code at -40 dBm, report the lower intercept,
       and repeat once with reltol ten times tighter and the step halved. R2-1 changes how
       the slope is used.
     - Not built yet (pending ``naklin:bench:twotone``).
   * - DR8
     - LS halved still leaves S11 near -11 dB at tt and -12.7 dB at ff_cold, so only ss_hot
       may fail.
     - medium
     - None to the design. The sizing report predicts the LS-halved S11 at each corner, and
       a miss is listed.
     - Not built yet (pending ``naklin:fault:ls_halved``).
   * - R2-1
     - With the fifth-order term at 2% of the third-order term of Mex at -35 dBm, a code
       that leaves a +3% residual has an IM3 slope of 3.56 between -35 and -40 dBm and is
       refused, while a code with a 12% residual (slope 3.18) passes. Residuals from about
       -9% to +7% are refused, so the codes nearest the null are the ones thrown away.
     - high
     - A code is never refused for its slope. The search keeps the lower of the two
       intercepts for every code it tries, and the 3 +/- 0.3 slope check applies only to a
       code well away from the null (an edge code), where it proves the bench itself.
     - Not built yet: the trim search and its tcltests, with a near-null case whose slope
       lies outside 3 +/- 0.3 that must still be chosen (pending ``naklin:review:R2-1``).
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
     - Not built yet (pending ``naklin:bench:supply``).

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
