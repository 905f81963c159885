# OP1dB attempt 5: wide common-source device near weak inversion

The OP1dB row (at least 7 dBm into 50 ohm at every corner) is the hardest of the binding rows.
The runs of this attempt are development staircases of the RF path (in_resonator, pa_core,
out_xfmr) on the schematic. Each used six levels of 30 cycles, a DFT over the last 10, an ideal
40 uA feed into the replica and an ideal V_PP at one of the tap voltages. The networks were
synthesised for each size from the simulated gate and drain admittances. Figures are gain (dB),
OP1dB (dBm) and AM-PM (deg). The signed-off figures come from the staircase bench in CI, not
from these runs.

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
