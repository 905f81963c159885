# Centring attempt 6: drain capacitors as well (not taken)

The stand-in's cascode devices carry 0.38 pF a side more gate-drain capacitance on the drain
node than the extracted core (runs/device_capacitance.md), which detunes the output network. At
tt on the network of commit 3cfa3e4, switching the estimate on for the cascode devices alone
took S21 from 18.31 to 15.63 dB (same probe). This try freed the output network's drain capacitors
(XCDRAINP and XCDRAINN, 1 pF) together with the input network, with the neutralising capacitor
at 9 um.

Run with the development probe described in the README at tt, ss_hot, ss_cold and ff_cold, on
the extracted core of commit 40c541c and its stand-in. mu is the least value from 1 to 10 GHz
on 100 points.

| Part | Value |
|---|---|
| Series tap | 33.61 um (1.70 pF) |
| Shunt tap | 22.83 um (0.79 pF) |
| Gate winding | 7.59 nH differential, 0.62 nH common-mode leakage a half |
| Coupling to the primary | 0.680 |
| Drain capacitors | 22.57 um (0.77 pF) |

| Corner | S11 extracted | S21 extracted | mu extracted | S11 stand-in | S21 stand-in | mu stand-in |
|---|---|---|---|---|---|---|
| tt | -7.74 | 15.84 | 1.044 at 3.00 GHz | -9.24 | 12.38 | 1.086 |
| ss_hot | -7.77 | 15.70 | 1.028 at 2.91 GHz | -8.21 | 11.39 | 1.091 |
| ss_cold | -8.43 | 17.64 | 1.031 at 2.91 GHz | -7.73 | 13.06 | 1.091 |
| ff_cold | -7.88 | 16.14 | 1.062 at 3.18 GHz | -9.21 | 13.24 | 1.079 |

Centring the drain capacitors by 0.23 pF, about 60 % of the difference, adds 1.1 dB to the
stand-in's worst gain and 0.2 dB to the worst S11. It takes the extracted core's mu near
2.9 GHz from 1.063 to 1.028 at ss_hot. The drain capacitors also set the second-harmonic
termination on the class-J contour, and at 1 pF they were chosen for AM-PM at ff_cold (AM-PM
attempt 5). The staircase was not run on this point, so its AM-PM and PAE are not known. It is
left as an open option for a change of the output network.
