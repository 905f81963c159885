# Centring attempt 1: gate winding alone

The first try kept the capacitive tap (1.02 pF series, 91 fF shunt) and the neutralising
capacitors (125 fF), and shortened the gate winding so that it resonates the gates between the
two views. Each half kept its coupling of 0.8 and its loss for Q 10, so the common-mode leakage
shrank with it.

Run with the development probe described in the README, at tt, on the extracted core of commit
3cfa3e4 and on its stand-in with the kit's pre-layout estimate (pre_layout = 1).

| Gate winding, each half (nH) | S11 extracted (dB) | S21 extracted (dB) | S11 stand-in (dB) | S21 stand-in (dB) |
|---|---|---|---|---|
| 3.118 (committed) | -18.34 | 18.31 | -2.83 | 7.51 |
| 2.8 | -8.63 | 17.41 | -3.98 | 9.09 |
| 2.7 | -6.79 | 16.84 | -4.58 | 9.61 |
| 2.6 | -5.47 | 16.18 | -5.36 | 10.13 |
| 2.5 | -4.51 | 15.45 | -6.40 | 10.61 |
| 2.4 | -3.79 | 14.70 | -7.74 | 11.03 |

The two views cross near 2.6 nH at -5.4 dB, so the winding alone can't hold S11 under -7 dB on
both. The gates differ in conductance as well as in capacitance (about 1 mS a side, which the
tap has to split), and the stand-in has 6 dB less gain at the same match.

A grid over the winding (2.5 to 2.8 nH), the neutralising capacitor (9 to 13 um a side), the
series tap (22 to 28 um) and the shunt tap (5 to 10 um), 144 points at tt with the same probe,
found no point with both S11 under -6.4 dB. Its best points sat at the largest series tap of
the grid.
