# Centring attempt 2: tap and winding at tt, neutralisation free

The series and shunt tap, the gate winding (halves coupled at 0.8) and the neutralising
capacitor were searched together (Nelder-Mead, 120 evaluations) for the least S11 on the worse
of the two views at tt, with a penalty for stand-in gain under 11 dB. The neutralising
capacitor was held at 5 um a side or more.

Run with the development probe described in the README, at tt only, on the extracted core of
commit 3cfa3e4 and its stand-in.

| Part | Value |
|---|---|
| Series tap | 43.78 um (2.88 pF) |
| Shunt tap | 10.75 um (0.18 pF) |
| Gate winding, each half | 2.683 nH, coupled at 0.8 |
| Neutralising capacitor | 5.0 um (38 fF), at its bound |

| View | S11 (dB) | S21 (dB) |
|---|---|---|
| Extracted | -9.88 | 16.34 |
| Stand-in | -9.89 | 10.20 |

S11 centres at -9.9 dB on both views at tt, but only by cutting the neutralisation to a third,
and the stand-in is left with 10.2 dB of gain at tt. The stand-in gains 0.8 dB less at ss_hot
than at tt on the committed network, so this point misses 10 dB there. We dropped it and went on
with all four corners and a bound on gain.
