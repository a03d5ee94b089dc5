# Benches

The benches of the specification are plain ngspice decks in `benches/`, which signoff runs once
for each corner and mismatch sample. signoff puts the kit's corner lines, `.temp`, `.param vdd`
and the cells in front of a deck, so a deck holds neither models nor cells. Each bench feeds
the block from `{vdd}`, models LG, LS and LL as a lumped L with the series R of Q = 10 at
2.14 GHz, and prints its figures as `name = number`.

| bench | analysis | mode | prints |
|---|---|---|---|
| `sparam.sp` | `.ac`, one run driving each 50 Ohm port | maximum gain | `s21_db` at 2.14 GHz, `s11_db_max` and `s22_db_max` over 2.11 to 2.17 GHz (61 points), `mu_min` over 0.1 to 10 GHz (50 points a decade) and `mu_min_ghz`, `trim_code` |
| `supply.sp` | `.op` twice | maximum gain, then attenuation | `idd_ma`, `idd_atten_ma`, `trim_code` |

Each bench has one marked block, from `* device under test` to `* end of device under test`,
which holds the supply, IBIAS, the mode and trim sources, the instance of lna and the three
inductors, and meets the rest of the deck only at the two port nodes. The two benches carry the
same block, and `tests/bench.test` holds them equal. The inductor values and IBIAS are literal
`.param` values, which the same test holds to `design/sizes.tcl`.

With a port EMF of 1 V behind 50 Ohm, S11 = 2 V1 - 1 and S21 = 2 V2 with port 1 driven, and
the same with the ports swapped. mu is the Edwards-Sinsky factor of the load side,
mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|) with D = S11 S22 - S12 S21, printed with
ten digits, because below 1 GHz the DC-blocked ports hold mu near 1.0001.

The supply bench feeds the VDD pin and LL from the one source `Vdd`. IBIAS is sourced from
ground, not from `Vdd`, so `idd_ma` is the current of `Vdd` plus IBIAS, which counts the
reference once.

## Trim code

Until the trim search lands, each bench sets the code that the sizing report predicts for its
corner (tt 8, ss_hot 5, ff_cold 4) on TRIM0 to TRIM3. A deck does not know its corner by name,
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

The sizing runs both benches at tt on the block as drawn and with rfmode = 0, and holds their
figures against its model in the sizing report (The benches at tt).
