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
