# S-parameters and stability

`naklin/rf.tcl` measures a two-port in one ngspice run. The deck places the circuit between
two port nodes, each behind a plain 50 Ohm resistor from a source of 1 V, and runs every `.ac`
analysis twice, first with port 1 driven and then, after `alter` has moved the drive, with
port 2 driven. The complex port voltages of each analysis are appended to `ports.txt` with
16 digits. With port 1 driven, S11 = 2 V1 - 1 and S21 = 2 V2, and the same holds with the
ports swapped. Naklin gives the S-parameters, their magnitudes in dB and the Edwards-Sinsky
factors mu (load side) and mu' (source side) at every frequency, in double precision and
never rounded. Both ports sit at 0 V DC through their 50 Ohm, so a circuit must block any
other DC level at a port itself.

A frequency spec lists sweeps and single frequencies, for example `dec 40 0.1g 10g 2.14g`.
Each single frequency gets a one-point analysis of its own unless a sweep already holds it.

| proc | returns |
|---|---|
| `naklin::rf::job folder title circuit ports spec temp` | an ngspice job, for a circuit given as its `.lib` or `.include` lines and instance, and `ports` as two node names |
| `naklin::rf::measure jobs ?workers? ?kit?` | one dict per job, in order, with `folder`, `file`, `frequency`, `s11`, `s21`, `s12`, `s22` (each `{re im}`), `s11_db`, `s21_db`, `s12_db`, `s22_db`, `mu` and `mu_prime` |
| `naklin::rf::mu_min result from to ?key?` | the lowest mu from `from` to `to` and its frequency |
| `naklin::rf::mu_at result frequency ?key?` | mu at a swept frequency, and an error where none was swept |

A missing `ports.txt`, a line cut short, a field that is not a number, a frequency that does
not rise or appears twice, and runs on different frequencies all stop the measurement with
the file named. `tests/rf.test` checks the whole path on networks of known response, swept
from 0.1 to 10 GHz:

| network | figure | closed form | tool |
|---|---|---|---|
| pi pad, 150.48 and 37.35 Ohm | S21, S11 | -5.99978 dB | -5.99978 dB, -110.8 dB |
| pi pad, 150 and 37.5 Ohm, at 27 and 85 C | S21, S11 | -6.02060 dB, S11 = 0 | -6.02060 dB, S11 = 0 |
| L pad, 10 Ohm series, 10 kOhm shunt | mu, mu' | 1.01005, 1.01004 | the same within 1e-9 |
| L pad, 1 MOhm series, 1 MOhm shunt | mu, mu' | 1.00010, 1.00005 | the same within 1e-9 |
| series 1 pF | mu, mu' | 1 | 1 within 3e-13 |
| shunt conductance of -1 mS | mu, mu' | 0.904762 | 0.904762 |

The second L pad has |S11| and |S22| near 1, as the LNA has below 1 GHz. There a comparison
at six digits passes S-parameters held in single precision or to six digits, so the test
holds the tool to 1e-9 of the hand value.
