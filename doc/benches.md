# Benches

The benches of the specification are plain ngspice decks in `benches/`, which signoff runs once
for each corner and mismatch sample. signoff puts the kit's corner lines, `.temp`, `.param vdd`
and the cells in front of a deck, so a deck holds neither models nor cells. Each bench feeds
the block from `{vdd}`, models LG, LS and LL as a lumped L with the series R of Q = 10 at
2.14 GHz, and prints its figures as `name = number`.

| bench | analysis | mode | prints |
|---|---|---|---|
| `sparam.sp` | `.ac`, one run driving each 50 Ohm port | maximum gain | `s21_db` at 2.14 GHz, `s11_db_max` and `s22_db_max` over 2.11 to 2.17 GHz (61 points), `mu_min` over 0.1 to 10 GHz (50 points a decade) and `mu_min_ghz`, `trim_code` |
| `noise.sp` | `.noise` at 2.14 GHz from port 1 to port 2, noiseless ports | maximum gain | `nf_db`, `trim_code` |
| `supply.sp` | `.op` twice | maximum gain, then attenuation | `idd_ma`, `idd_atten_ma`, `trim_code` |

Each bench has one marked block, from `* device under test` to `* end of device under test`,
which holds the supply, IBIAS, the mode and trim sources, the instance of lna and the three
inductors, and meets the rest of the deck only at the two port nodes. The three benches carry the
same block, and `tests/bench.test` holds them equal. The inductor values and IBIAS are literal
`.param` values, which the same test holds to `design/sizes.tcl`.

With a port EMF of 1 V behind 50 Ohm, S11 = 2 V1 - 1 and S21 = 2 V2 with port 1 driven, and
the same with the ports swapped. mu is the Edwards-Sinsky factor of the load side,
mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|) with D = S11 S22 - S12 S21, printed with
ten digits, because below 1 GHz the DC-blocked ports hold mu near 1.0001.

The supply bench feeds the VDD pin and LL from the one source `Vdd`. IBIAS is sourced from
ground, not from `Vdd`, so `idd_ma` is the current of `Vdd` plus IBIAS, which counts the
reference once.

## Noise figure

NF is defined against a source at 290 K, but signoff runs the bench at the corner temperature,
and on this ngspice a resistor's `temp=` does not set its noise temperature (a 50 Ohm resistor
with `temp=16.85` shows the noise of 317 K at 27 C and at 85 C alike). So both port resistors
are noiseless (`noisy=0`), `inoise` holds the block's own noise referred to the source EMF, and
the source is added back in closed form:

    F = 1 + inoise^2 / (4 k 290 K Rs)

The load resistor is noiseless too, as the definition of F leaves the load's noise out.

## Trim code

Until the trim search lands, each bench sets the code that the sizing report predicts for its
corner (`value(CODE_tt)`, `value(CODE_ss_hot)` and `value(CODE_ff_cold)` of
`design/sizes.tcl`) on TRIM0 to TRIM3. A deck does not know its corner by name,
so it picks the code by the supply, which differs at each sign-off corner. The TRIM pins are
plain voltage sources whose values the deck works out when it is read. A first version decoded
the bits in B sources with `floor()`, and two of the thirty mismatch samples at tt then found no
operating point (gmin and source stepping failed), while plain sources converge in all thirty.

## Checks of the benches

`tests/bench.test` takes the lines of a bench outside its marked block unchanged and puts a
stand-in of known response in place of the block.

| stand-in | figures | against |
|---|---|---|
| matched pi pad, 150.48 and 37.35 Ohm | S21, S11, S22, mu | -5.99978 dB, S11 and S22 below -40 dB, mu 3.98081 (closed form) |
| the same pad with 25 Ohm in series at port 2 | S21, S11 and S22 maxima, mu | the closed form from ABCD matrices within 0.01 dB; S11 and S22 differ by 12 dB |
| the same, with the bench's port nodes swapped | S11 and S22 maxima, mu | must fail the closed form |
| pads with an inductor in the series arm, or a capacitor at port 2 | where the maxima and mu_min fall | the closed form at the band edges and at 0.1 or 10 GHz |
| resistors through the VDD pin and behind LL, and a branch that only EN_MAIN connects | `idd_ma`, `idd_atten_ma` at each corner | the sum of the currents plus IBIAS within 1e-6 |
| the same, with LL fed from a source of its own | both figures | must fail |

The 150 and 37.5 Ohm pad, whose S21 is exactly -6.02 dB and mu exactly 4, has S11 of exactly
zero, which the bench's `db()` refuses, so the checks use the pad of 150.48 and 37.35 Ohm.

`tests/noise.test` runs the lines of `noise.sp` around resistive stand-ins at 27 C and at 85 C.
A passive two-port all at temperature T, fed from 50 Ohm at 290 K, has
F = 1 + (T / 290 K) (1 / Ga - 1), with Ga its available gain, which for a matched pad of loss
L is F = 1 + (L - 1) T / 290 K.

| stand-in | against | at 27 C | at 85 C |
|---|---|---|---|
| matched 6 dB pi pad, 150 and 37.5 Ohm (L = 4) | 1 + (L - 1) T / 290 K within 0.01 dB | 6.133 dB | 6.726 dB (F = 4.705) |
| the same pad behind 25 Ohm at port 1 | the available-gain form within 0.01 dB, and more than 0.1 dB off the matched pad | 8.074 dB | 8.730 dB |

Two planted faults in `tests/faults/` change the bench's lines and must make the pad check
fail: `noise_source_hot` leaves the source resistor noisy at the corner temperature and takes
F = inoise^2 / (4 k 290 K Rs) (6.94 dB at 85 C against 6.73), and `noise_factor_4` drops the
4 of 4 k T Rs (11.3 dB at 27 C against 6.13).

The sizing runs the sparam and supply benches at tt on the block as drawn and with rfmode = 0,
the noise bench at the three sign-off corners, and the sparam bench with LS halved at the three
corners, and holds their figures against its model in the sizing report (The benches at tt,
Noise figure, LS halved).
