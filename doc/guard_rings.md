# Guard rings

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
