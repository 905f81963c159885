# OP1dB attempts

The OP1dB row (at least 7 dBm into 50 ohm at every corner) is the hardest of the binding rows.
The attempts below are development staircases of the RF path (in_resonator, pa_core,
out_xfmr) on the schematic. Each used six levels of 30 cycles, a DFT over the last 10, an ideal
40 uA feed into the replica and an ideal V_PP at one of the tap voltages. The networks were
synthesised for each size from the simulated gate and drain admittances. Figures are gain (dB),
OP1dB (dBm) and AM-PM (deg). The signed-off figures come from the staircase bench in CI, not
from these runs.

## Attempt 1: first cut

CS 175 um, HV 1000 um, compensation PMOS 448 um, R 110 ohm differential, alpha 0.75.

| Corner | Gain | OP1dB | AM-PM |
|---|---|---|---|
| tt | 11.3 | 3.7 | 2.7 |
| ss_hot | 10.5 | -2.2 | 1.7 |
| ff_cold | 11.8 | 8.8 | 2.9 |

The common-source device is in triode at the current peak: the cascode node idles at 0.42 V
at tt (0.31 V at ss_hot) and falls to 0.15 V.

## Attempt 2: literal cascode, resized

HV 1000 to 3000 um, CS 175 to 350 um, R 70 to 280 ohm differential, alpha 0 to 0.75, cascode
gate at VDD.

| Size | tt gain | tt OP1dB | ss_hot gain | ss_hot OP1dB |
|---|---|---|---|---|
| CS 220, HV 1000, R 180, alpha 0.25 | 12.2 | 4.9 | 11.3 | -0.2 |
| CS 262, HV 1000, R 140, alpha 0.25 | 10.3 | 5.5 | 9.4 | -0.6 |
| CS 350, HV 1000 | 7.8 | 6.0 | 7.0 | -0.1 |
| CS 175, HV 3000 | 5.4 | 0.5 | | -5.4 |

A wider HV device lowers gain faster than it raises the cascode node. At ss_hot the drain keeps
0.8 V of room at compression, so the stage is current-limited by the common-source triode.

## Attempt 3: bootstrapped cascode gate

Each VCAS capacitor (29 pF) returned to its own common-source gate, networks re-tuned.

| Corner | Gain | OP1dB | AM-PM |
|---|---|---|---|
| tt | 3.3 | 8.7 | 14.7 |
| ss_hot | 2.4 | 7.4 | 14.2 |
| ss_cold | 4.7 | 8.6 | 15.5 |
| ff_cold | 3.7 | 9.4 | 14.7 |

The HV gate-drain capacitance (0.31 pF at 1000 um) couples the output to the input through the
bootstrapped gate, which limits |y21/y12| of the core to 8.7 to 9.4 dB. Reciprocal networks
can't raise that, so gain stays below 10 dB with mu above 1. The bootstrap was rejected.

## Attempt 4: smaller compensation PMOS, common-source 175 to 400 um

Compensation PMOS from 117 um up to 2.6 times the common-source width, R 100 to 220 ohm
differential, alpha 0.25 to 0.75. At 300 um of common-source device the old PMOS ratio costs
2.4 dB of gain, but from 350 um up most of the gate loss is in the common-source device
itself.

| Size | tt gain | tt OP1dB | ss_hot gain | ss_hot OP1dB |
|---|---|---|---|---|
| CS 350, PMOS 400, R 180, alpha 0.25 | 11.5 | 6.0 | 10.5 | 1.2 |
| CS 400 | 10.5 | 6.4 | | |

With an ideal cascode gate source at 1.45 V (a check only, since the gate must come from VDD)
the best of these reached 7.15 dBm at tt, and at 1.6 V it fell to 5.8 dBm because the drain ran
out of swing first.

## Attempt 5: wide common-source device near weak inversion

Common-source 350 to 700 um at 4 mA per side, PMOS 0.6 to 2.5 times its width, R 100 to 220
ohm differential, and 260 fF neutralising capacitors from each gate to the opposite cascode
node. OP1dB at tt stayed between 5.5 and 6.6 dBm across the whole set; only the gain moved.

| Size | tt gain | tt OP1dB |
|---|---|---|
| CS 400, PMOS 241, neutralised, R 160, alpha 0.25 | 12.1 | 6.2 |
| CS 450, not neutralised | 10.3 | 6.4 |
| CS 700, not neutralised | 6.7 | 6.6 |

At OP1dB the drain is at 0.48 V (the HV knee, near VDD less the HV threshold) while the
cascode node is at 0.07 V, so the swing and the current run out together.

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
