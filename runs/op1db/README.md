# OP1dB attempts

The records attempt_1.md to attempt_5.md hold one attempt each, as recorded. The section below is the close of those five attempts.

## Committed design

Attempt 5's first row, integrated with the bias blocks, trimmed and measured by the staircase
bench in the CI run of commit 5c5e7ce (`bash .ci/run`, schematic).

| Corner | Gain | OP1dB | PAE | AM-PM | Psat |
|---|---|---|---|---|---|
| tt | 12.27 | 5.79 | 19.5 | 0.84 | 8.23 |
| ss_hot | 11.81 | 0.41 | 8.6 | 1.68 | 5.00 |
| ss_cold | 13.38 | 1.57 | 11.3 | 2.44 | 6.26 |
| ff_cold | 11.91 | 9.35 | 29.3 | 2.80 | 10.04 |

Five attempts leave OP1dB short of 7 dBm at tt and the slow corners. The stage is limited by the
stack itself at this supply: with the cascode gate at VDD, the common-source device enters
triode at the current peak at the same drive where the drain reaches the HV knee. The row stays
open in signoff/pending with these figures.
