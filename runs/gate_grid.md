# Gate-curve grid

The model simulates the compensated gate at each of the eight V_PP taps, with the cascode node
at idle, and takes the compensation PMOS as the difference from the gate of the core without it
on the same grid. The grid step is 0.04 V over the common-source table's gate range (gate bias
plus and minus 0.96 V). Halving the step moves no figure by more than 0.05 deg.

Runs at tt on the tree of commit 77d5ed5, model bench on the extracted pa_core with the other
blocks as schematics:

```
signoff sim signoff/amiphase.toml model --corner tt --out build/model_tt
signoff sim signoff/amiphase.toml model_fine --corner tt --out build/model_fine_tt
```

| Model figure (deg) | 0.04 V | 0.02 V | Change |
|---|---|---|---|
| AM-PM, V_PP code 0 | 3.9370 | 3.9368 | 0.0002 |
| AM-PM, V_PP code 1 | 3.3267 | 3.3295 | 0.0028 |
| AM-PM, V_PP code 2 | 2.2866 | 2.2857 | 0.0009 |
| AM-PM, V_PP code 3 (applied) | 2.9571 | 2.9505 | 0.0066 |
| AM-PM, V_PP code 4 | 5.3466 | 5.3540 | 0.0074 |
| AM-PM, V_PP code 5 | 5.7848 | 5.7846 | 0.0002 |
| AM-PM, V_PP code 6 | 5.2483 | 5.2470 | 0.0013 |
| AM-PM, V_PP code 7 | 4.8868 | 4.8867 | 0.0001 |
| AM-PM, uncompensated | 4.2231 | 4.2231 | 0.0000 |
| AM-PM, each attenuator state, largest change | | | 0.0076 |

The largest change is 0.0076 deg, against the 0.05 deg allowed. OP1dB and gain moved by less
than 0.001 dB. The bench took 48.1 CPU-s at 0.04 V and 53.0 CPU-s at 0.02 V.

Before, the gate was simulated at the applied code only on a 0.16 V grid, and every other code
was made by shifting that curve by the tap difference and resampling it. At tt that gave 3.95,
3.74, 3.09, 2.99, 4.68, 6.40, 6.03 and 4.93 deg over codes 0 to 7 (CI run of commit 7bfdf52).
The shape over the codes, with its least near codes 2 and 3 and a fall again at codes 6 and 7,
stays with the gate simulated at every tap, so it is the model's own and not the resampling.
