# OP1dB attempt 2: literal cascode, resized

The OP1dB row (at least 7 dBm into 50 ohm at every corner) is the hardest of the binding rows.
The runs of this attempt are development staircases of the RF path (in_resonator, pa_core,
out_xfmr) on the schematic. Each used six levels of 30 cycles, a DFT over the last 10, an ideal
40 uA feed into the replica and an ideal V_PP at one of the tap voltages. The networks were
synthesised for each size from the simulated gate and drain admittances. Figures are gain (dB),
OP1dB (dBm) and AM-PM (deg). The signed-off figures come from the staircase bench in CI, not
from these runs.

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
