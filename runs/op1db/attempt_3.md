# OP1dB attempt 3: bootstrapped cascode gate

The OP1dB row (at least 7 dBm into 50 ohm at every corner) is the hardest of the binding rows.
The runs of this attempt are development staircases of the RF path (in_resonator, pa_core,
out_xfmr) on the schematic. Each used six levels of 30 cycles, a DFT over the last 10, an ideal
40 uA feed into the replica and an ideal V_PP at one of the tap voltages. The networks were
synthesised for each size from the simulated gate and drain admittances. Figures are gain (dB),
OP1dB (dBm) and AM-PM (deg). The signed-off figures come from the staircase bench in CI, not
from these runs.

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
