# OP1dB attempt 6: the cascode chosen again on the finger-by-finger view

The sign-off simulates the drawn core finger by finger (one instance a finger, ng = 1), so the
schematic now describes every RF device that way. On that view the gate resistance of each
finger is modelled, and the gain of the stage moved by several dB (runs/finger_view.md). The
width and the fingering of the sg13_hv cascode were chosen again on it. Every run below is a
development run on the schematic at the corner named, with the input network rematched and the
output network set to Z1 = 80 (1 + j0.25) ohm per drain for each size, the bias trimmed as the
staircase bench does, and the staircase's six levels of 30 cycles measured by amiphase/measure.py.
The signed-off figures come from CI, not from these runs.

## Cascode width, 100 um fingers

Common source 10 fingers of 40 um, compensation 6 fingers of 40 um. Small-signal gain at tt
(S21 at 2.44 GHz with the input matched):

| Cascode | Fingers | Gain (dB) |
|---|---|---|
| 0.6 mm | 6 x 100 um | 11.9 |
| 1.0 mm | 10 x 100 um | 11.0 |
| 1.5 mm | 15 x 100 um | 8.5 |
| 2.0 mm | 20 x 100 um | 6.5 |

A wider cascode loses gain much faster here than on the lumped view (0.86 current gain at
1 mm there), and 1.5 mm already misses the 10 dB gain row at tt. The width stays at 1 mm.

## Cascode fingering at 1 mm

Common source 8 fingers of 40 um, compensation 10 fingers of 20 um. The HV gate poly has
20 ohm/sq on the RF view, so wide cascode fingers put tens of ohms in series with the cascode
gate. The cascode node then carries signal (0.11 to 0.46 V at -18 dBm input at ss_hot with 125 um
fingers) and the common-source device leaves saturation early.

| Cascode fingers | tt gain | tt OP1dB | ss_hot OP1dB | ss_cold OP1dB | ff_cold OP1dB | ff_cold AM-PM |
|---|---|---|---|---|---|---|
| 8 x 125 um | 14.2 | about -3 | below -5 | below -5 | 1.0 | 1.9 |
| 16 x 62.5 um | 15.1 | 5.45 | -0.93 | -0.40 | 9.27 | 5.47 |
| 20 x 50 um | 15.4 | 7.03 | 0.14 | 0.74 | 10.33 | 6.24 |
| 24 x 41.7 um | 16.1 | 7.55 | 0.81 | 1.45 | above 10.7 | about 6 |

Gain in dB, OP1dB in dBm, AM-PM in degrees. With 125 um fingers the lowest level was not 20 dB
under compression at the slow corners, so those OP1dB figures are bounds read from the levels.

## Compensation and neutralisation against AM-PM

The narrow cascode fingers bring OP1dB at tt to 7 dBm, but AM-PM at ff_cold then passes 5
degrees. With 24 cascode fingers of 41.7 um, at ff_cold and tt:

| Compensation PMOS | Neutralising cap | tt OP1dB | tt AM-PM | ff_cold AM-PM |
|---|---|---|---|---|
| 10 x 20 um | 13.11 um square | 7.55 | 2.77 | about 6 |
| 12 x 20 um | 13.11 um square | 7.20 | 3.14 | 6.21 |
| 8 x 20 um | 13.11 um square | 7.85 | 2.65 | 5.82 |
| 6 x 20 um | 13.11 um square | 8.04 | 2.77 | 6.39 |
| 10 x 20 um | 14.6 um square | 5.93 | 1.85 | 5.47 |
| 8 x 20 um | 14.6 um square | 6.71 | 1.08 | 4.54 |

The V_PP code moves ff_cold AM-PM between 5.8 and 7.7 degrees with 10 PMOS fingers (codes 0 to
3), so the code alone does not bring it under 5. Only the larger neutralising capacitor with the
smaller PMOS meets the AM-PM row at ff_cold, and it costs about 1 dB of OP1dB at tt.

## On the extracted core

The drawn core dropped the kit's pre-layout estimate and added its own wiring, and the 260 fF
neutralisation over-cancelled there (mu under 1 near 2.7 GHz), so it was cut to 125 fF and the
networks were tuned on the extracted core. The CI run of commit 8529451 gives, on the extracted
core, OP1dB 9.38 dBm at tt, 3.09 at ss_hot, 3.55 at ss_cold and 11.79 at ff_cold, with gain of
18.2 to 19.6 dB, PAE at OP1dB of 15.1 % or more, and AM-PM of 4.85 degrees at tt and 8.33 at
ff_cold (6.81 in the CI run of commit 380e08d, whose shorter trim transients picked the next bias
code up at ff_cold).

## Result

The design keeps 1 mm of cascode as 20 fingers of 50 um (fewer instances than 24, for CPU time)
and 8 compensation fingers of 20 um. On the extracted core the main-function row at tt and PAE at
OP1dB are now met at every corner. OP1dB stays far short of 7 dBm at the slow corners, where the
cascode node idles near 0.26 to 0.29 V and falls to 0.1 V at -12 dBm input, and the op1db row
stays out of reach with the figures of the CI run in signoff/pending.
