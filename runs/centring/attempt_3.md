# Centring attempt 3: tap, winding, balun coupling and neutralisation at every corner

The search of attempt 2 was widened to the four corners and both views at once, and its aim
changed to the larger of the two shortfalls, S11 against -7 dB and the stand-in's S21 against
10 dB. The gate winding was described by its differential inductance with the common-mode
leakage of each half held at 0.62 nH, because the gate's common-mode termination, which sets
AM-PM at ff_cold, was tuned with that leakage. The coupling of the gate winding to the primary
was freed as well. The search (Nelder-Mead, 150 evaluations) started from a 1.73 pF series tap,
0.49 pF shunt tap and 8 nH differential winding.

Run with the development probe described in the README at tt, ss_hot, ss_cold and ff_cold, on
the extracted core of commit 3cfa3e4 and its stand-in. mu is the least value from 1 to 10 GHz
on 100 points, at the trimmed bias code only.

| Part | Value |
|---|---|
| Series tap | 31.82 um (1.52 pF) |
| Shunt tap | 23.09 um (0.80 pF) |
| Gate winding | 7.53 nH differential, halves of 2.193 nH coupled at 0.716 |
| Coupling to the primary | 0.674 |
| Neutralising capacitor | 9.445 um (135 fF) |

| Corner | S11 extracted | S21 extracted | mu extracted | S11 stand-in | S21 stand-in | mu stand-in |
|---|---|---|---|---|---|---|
| tt | -7.43 | 16.27 | 1.050 at 2.91 GHz | -8.98 | 11.59 | 1.086 |
| ss_hot | -7.58 | 15.83 | 1.036 at 2.82 GHz | -7.83 | 10.38 | 1.092 |
| ss_cold | -8.30 | 17.79 | 1.039 at 2.82 GHz | -7.38 | 12.03 | 1.092 |
| ff_cold | -7.39 | 16.76 | 1.068 at 3.00 GHz | -9.00 | 12.67 | 1.079 |

S11 and dB figures are at 2.44 GHz. The stand-in's least mu lies at the 1 GHz end of this
sweep.

Every row holds, with 0.38 dB on S11 and 0.38 dB on the stand-in's gain. The larger
neutralising capacitor takes the extracted core's mu near 2.8 GHz from 1.063 (at 9 um, same
network) to 1.036 at ss_hot, for 0.13 dB of stand-in gain. It would also need the layout to be
redrawn. We kept the network and went back to the 125 fF capacitor (attempt 4).
