# OP1dB attempt 4: smaller compensation PMOS, common-source 175 to 400 um

The OP1dB row (at least 7 dBm into 50 ohm at every corner) is the hardest of the binding rows.
The runs of this attempt are development staircases of the RF path (in_resonator, pa_core,
out_xfmr) on the schematic. Each used six levels of 30 cycles, a DFT over the last 10, an ideal
40 uA feed into the replica and an ideal V_PP at one of the tap voltages. The networks were
synthesised for each size from the simulated gate and drain admittances. Figures are gain (dB),
OP1dB (dBm) and AM-PM (deg). The signed-off figures come from the staircase bench in CI, not
from these runs.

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
