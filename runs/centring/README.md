# Input match and neutralisation centred between the two views

The signed-off view of pa_core is its extraction, whose devices drop the kit's estimate of the
capacitance next to each gate (pre_layout = 0). The kit's pre-layout view of the same devices
has 0.24 pF more gate capacitance a side and 0.38 pF more on each drain
(runs/device_capacitance.md), and about 1 mS more gate conductance (gate_cv in
runs/finger_view.md). Silicon lies between the two, so the input network and
the neutralisation are centred between the extracted core and its stand-in, the extracted
netlist with pre_layout = 1 restored on its devices (bench sparam_prelayout, rows s11_prelayout,
gain_prelayout and mu_prelayout).

## Committed network

Attempt 4: a 1.52 pF series and 0.80 pF shunt tap, a 7.53 nH differential gate winding
(halves of 2.193 nH coupled at 0.716, common-mode leakage 0.62 nH a half), 0.674 coupling to the
primary, and the 125 fF neutralising capacitors as before. Figures from the sparam and
sparam_prelayout benches (commit 40c541c) and the staircase on the extracted core.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S11, extracted (dB) | at most -7 | -7.67 | -7.97 | -8.70 | -7.53 |
| S11, stand-in (dB) | at most -7 | -9.26 | -8.23 | -7.66 | -9.09 |
| S21, extracted (dB) | | 16.15 | 15.67 | 17.66 | 16.67 |
| S21, stand-in (dB) | at least 10 | 11.46 | 10.25 | 11.89 | 12.55 |
| mu, 0.1 to 10 GHz, both views | above 1 | 1.0018 | 1.0022 | 1.0022 | 1.0015 |
| AM-PM to OP1dB, extracted (deg) | at most 5 | 3.17 | 0.85 | not run | 4.14 |
| PAE at OP1dB, extracted (%) | at least 15 | 37.4 | 19.1 | not run | 45.1 |

S11, gain and mu hold on both views at every corner, with 0.5 dB to spare on S11 and 0.25 dB on the
stand-in's gain. Neither reaches its aim (-10 dB and 12 dB). AM-PM at ff_cold and PAE at
OP1dB at ss_hot gained margin, because the lower gain moves compression out.

## Why the margins are thin

- The two views' gates differ in conductance as well as capacitance, so no tap matches both.
  Each view can be matched to better than -12 dB alone, and the centred tap lands about halfway.
- The stand-in's gain is short at ss_hot. Matched for itself alone there, it reaches 10.9 dB
  (probe: 56.5 um series tap, 5.0 um shunt tap, halves of 2.387 nH at 0.8, 9.65 um
  neutralisation, S11 -12.0 dB). Most of the rest is the cascode's gate-drain capacitance on the
  drain node, which only the output network can centre (attempt 6).
- The neutralising capacitor is bounded above by the extracted core's mu near 2.8 GHz and below
  by the stand-in's gain (attempt 5). 9 um lies at the centre of the two views' gate-drain
  capacitance.

## Attempts

| Record | Change | Result |
|---|---|---|
| attempt_1.md | gate winding alone | the views cross at -5.4 dB S11 at tt |
| attempt_2.md | tap, winding and neutralisation at tt | -9.9 dB on both at tt, stand-in gain 10.2 dB at tt with 38 fF of neutralisation |
| attempt_3.md | tap, winding, balun coupling and neutralisation at every corner | rows hold, extracted mu near 2.8 GHz down to 1.036 with 135 fF |
| attempt_4.md | attempt 3 with 125 fF, kept | rows hold, staircase and other benches recorded |
| attempt_5.md | neutralising capacitor from 8 to 10 um | 9 um kept, 10 um takes the extracted mu under 1 |
| attempt_6.md | drain capacitors centred too | 1.1 dB more stand-in gain, not taken |

## Development probe

Attempts 1 to 3, 5 and 6 and the searches behind them used a probe outside the project: the
sparam bench's testbench file with the bias and V_PP codes fixed at each corner's trimmed codes
(tt 5 and 3, ss_hot 6 and 5, ss_cold 6 and 6, ff_cold 4 and 1), the network values as
parameters set by alterparam, and one ngspice run for each view, the stand-in from the same
cells file with pre_layout switched. On the committed network of commit 3cfa3e4 it gives the
bench's figures at tt (-18.34 and 18.31 dB extracted, -2.83 and 7.51 dB stand-in). The searches
were Nelder-Mead over the parts named in each record.

## Not run

- The staircase at ss_cold, and every bench at the crossings.
- The stability_cm kick (cm_kick) and the noise bench on the new network.
- The planted faults, `make vpp-table` (the V_PP table is the model's, from the previous
  network), the datasheet plots and a whole `signoff run`.
- Neutralisation at plus and minus 15 % on the committed network beyond the steps of attempt 5.
