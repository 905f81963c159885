# AM-PM attempt 2: the cascode node

The cascode node carries the phase advance (README.md), so its pole was moved. Both runs edit a copy of
the extracted netlist of commit 31bf4ee, then run the staircase transient of
amiphase/staircase.py at ff_cold with bias code 4 and V_PP code 3, measured by
amiphase/measure.py. The networks are the committed ones.

| Edit | Gain (dB) | OP1dB (dBm) | AM-PM (deg) | Cascode node / gate, -40 to -10 dBm |
|---|---|---|---|---|
| none | 18.23 | 11.79 | 8.33 | 163.0 to 169.9 |
| cascode 12 fingers a side instead of 20 | 17.53 | 11.10 | 8.00 | 164.6 to 172.0 |
| 6 nH between the cascode nodes | 17.86 | 12.20 | 7.20 | -171.5 to -164.2 |

A narrower cascode or an inductor that resonates the node moves the node's phase by 25 degrees
but leaves its change with drive at about 7 degrees, so the advance does not come from the node's
pole with the cascode's transconductance. It follows the expanding current of the
common-source device.
