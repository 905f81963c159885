# AM-PM attempt 3: more compensation

The compensation PMOS was raised from 8 to 12 fingers of 20 um a side, nearer the first sizing
rule (2 Wn Ln Cox,n = 3 Wp Lp Cox,p gives 213 um against 320 um of common source). Run as in
attempt 2 (edited copy of the extracted netlist of commit 31bf4ee, staircase transient at
ff_cold, bias code 4), with the committed input network.

| V_PP code | Gain (dB) | OP1dB (dBm) | AM-PM (deg) |
|---|---|---|---|
| 2 | 16.91 | 11.73 | 6.79 |
| 3 | | | compression not reached by the top level |

The added gate capacitance detunes the input, and the gate still leads by 0.2 degrees with the
drive at the best code. More PMOS alone does not bring the row under 5 degrees.
