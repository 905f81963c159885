# AM-PM attempt 5: second-harmonic terminations

The earlier attempts left the gates without a common-mode path: the gate winding ran from INP
to INN with no centre tap, so the gates' common mode at 2f0 saw only the device capacitance.
That second harmonic mixes with the fundamental in the common-source devices, whose current
expands with the drive at ff_cold, and moves the phase of the fundamental.

Every run below edits a copy of the extracted netlist of commit 8e35c38 (attenuator in its 0 dB
state) and runs the staircase transient of amiphase/staircase.py at fixed codes, measured by
amiphase/measure.py. ff_cold runs take bias code 4, tt bias code 5, ss_hot and ss_cold bias
code 6. The common-mode 2f0 amplitude is the DFT of (INP + INN) / 2 at 4.88 GHz over the
measured cycles of the level with -10 dBm input.

## Gate centre tap

The gate winding was split into two halves of 3.118 nH coupled at 0.8, which keeps its 11.2 nH
and its loss, and the centre tap was returned to VSS through the branch in the first column.
Ideal R and C, ff_cold, V_PP code 1 unless stated.

| Centre-tap branch | Gate common mode at 2f0 (mV) | AM-PM (deg) |
|---|---|---|
| none (committed) | 20.6 | 7.91 |
| 3.41 pF, series resonance with the 0.31 nH leakage | 3.8 | 5.95 |
| 2 pF | | 6.32 |
| 5 pF | | 5.69 |
| 7 pF | | 5.47 |
| 10 pF | 8.8 | 5.27 |
| 14 pF | | 5.49 |
| 20 pF | 11.3 | 5.71 |
| 20 pF with 0.3, 0.6 and 1.0 nH in series | | 8.29, 7.15, 6.20 |
| 10 pF with 3, 8 and 20 ohm in series | | 5.36, 5.23, 5.39 |
| 10 pF with 8 ohm, V_PP code 2 | | 4.74 |
| 7, 14 pF with 8 ohm, V_PP code 2 | | 4.87, 4.83 |
| 10 pF with 8 ohm as kit devices (rsil, two cap_cmim), V_PP codes 1, 2, 3 | | 5.24, 4.77, 5.54 |

The branch of kit devices also gave 2.69 degrees at tt (V_PP code 3, against 4.58), and PAE at
OP1dB rose from 14.9 to 16.8 % at ss_hot (V_PP code 4) and from 16.3 to 18.3 % at ss_cold
(V_PP code 6).

## Other terminations, with the gate centre tap

| Edit | AM-PM at V_PP code 1 | at code 2 |
|---|---|---|
| ideal common-mode trap at the cascode nodes (coupled 5 nH pair, 21 pF) | 8.74 | 8.20 |
| cascode-gate plates between VCASP and VCASN, no plate to VSS | 4.97 | 5.07 |
| neutralising caps 10 um instead of 9 um | 5.85 | 5.21 |
| compensation PMOS 12 fingers a side | compression not bracketed | compression not bracketed |
| output series cap 45 um (Z1 85 + j18 ohm) | 5.48 | 4.96 |
| centre-tap trap cap 29 and 32 um (Z2 -j22.1 and -j20.1 ohm) | 5.38, 5.54 | 4.79, 4.94 |
| drain caps 1.2 times the area (1 pF, Z1 84 + j7, Z2 -j21.2 ohm) | 4.79 | 4.47 |
| drain caps 1.3 and 1.4 times | 4.71, 4.71 | 4.40, 4.39 |
| drain caps 1.2 times, output series cap 70 and 80 um | 5.04, 5.11 | 4.71, 4.78 |

The cascode node's own common-mode 2f0 works against the phase advance, so shorting it makes AM-PM
worse. The larger drain caps help through the drain capacitance itself, since neither Z1 nor Z2
alone gives the same change. At ss_hot (V_PP code 5) PAE at OP1dB is 16.7 % with the committed
drain caps, 15.6 % at 1.2 times and 14.7 % at 1.3 times, so 1.2 times is the most the PAE row
allows. With 1.2 times, tt gives 2.58 degrees and ss_cold (V_PP code 7) 1.20 degrees.

## Result

The gate centre tap (10 pF and 8 ohm through the halves' leakage inductance) and drain caps of
1 pF went into netlist/in_resonator.spice and netlist/out_xfmr.spice. The figures that the
signed-off view gives with the regenerated V_PP table are in the README, from CI.
