# AM-PM attempt 4: narrower common-source fingers

Narrower common-source fingers raise the overdrive at the same 8 mA, so the current expands less
with the drive. The fingers of all 16 common-source devices and of the replica were narrowed in
a copy of the extracted netlist of commit 31bf4ee (areas and perimeters scaled), and the input
network was rematched at tt for each width (S11 under -55 dB). The replica ratio stays 1:8,
so the bias codes are the trimmed ones (4 at ff_cold, 5 at tt, 6 at ss_hot). Staircase
transient as in attempt 2.

| Finger | tt AM-PM (V_PP 3) | tt OP1dB | ff_cold AM-PM (V_PP 2) | ff_cold AM-PM (V_PP 3) | ss_hot OP1dB (V_PP 5) |
|---|---|---|---|---|---|
| 40 um (committed) | 4.85 | 9.38 | 7.33 | 8.33 | 3.09 |
| 30 um | 2.29 | 8.51 | 5.43 | 6.30 | |
| 27.5 um | 1.31 | 7.95 | 4.70 | 5.56 | about -4, compression at -21.9 dBm input |
| 25 um | 0.91 | 7.21 | 3.82 | 4.68 | about -4, compression at -23.8 dBm input |
| 20 um | 2.31 | 5.79 | 3.63 | 2.27 | |

Also run: six fingers of 40 um a side with the input rematched gave 1.95 degrees at tt and 5.36
at ff_cold. Narrower fingers meet the row at ff_cold only from 27.5 um down, and there the
common-source device leaves saturation at ss_hot 7.5 to 9.4 dB earlier (input
compression at -21.9 and -23.8 dBm against -14.4 dBm), because its larger overdrive
eats the 0.26 V that the cascode node leaves it with the cascode gate at VDD. The staircase
there stops, since its lowest level is no longer 20 dB under compression. The committed 40 um
fingers stay.
