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
