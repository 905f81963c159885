# OP1dB attempt 1: first cut

The OP1dB row (at least 7 dBm into 50 ohm at every corner) is the hardest of the binding rows.
The runs of this attempt are development staircases of the RF path (in_resonator, pa_core,
out_xfmr) on the schematic. Each used six levels of 30 cycles, a DFT over the last 10, an ideal
40 uA feed into the replica and an ideal V_PP at one of the tap voltages. The networks were
synthesised for each size from the simulated gate and drain admittances. Figures are gain (dB),
OP1dB (dBm) and AM-PM (deg). The signed-off figures come from the staircase bench in CI, not
from these runs.

CS 175 um, HV 1000 um, compensation PMOS 448 um, R 110 ohm differential, alpha 0.75.

| Corner | Gain | OP1dB | AM-PM |
|---|---|---|---|
| tt | 11.3 | 3.7 | 2.7 |
| ss_hot | 10.5 | -2.2 | 1.7 |
| ff_cold | 11.8 | 8.8 | 2.9 |

The common-source device is in triode at the current peak: the cascode node idles at 0.42 V
at tt (0.31 V at ss_hot) and falls to 0.15 V.
