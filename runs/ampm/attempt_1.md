# AM-PM attempt 1: V_PP code and bias code

`make vpp-ampm` ran the staircase at every V_PP code at ff_cold with the trimmed bias code 4
(commit 8529451), and once more with bias code 5 (commit 380e08d). Extracted core, AM-PM in
degrees (runs/vpp_ampm.md).

| Bias code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 4 (7.77 mA at 27 C) | 9.01 | 7.38 | 7.33 | 8.33 | 9.45 | 10.46 | 11.29 | 11.65 |
| 5 (8.27 mA at 27 C) | 8.10 | 6.49 | 5.97 | 6.81 | 7.93 | 8.94 | 9.79 | 10.18 |

No V_PP code meets the row. Six percent more idle current takes 1.4 degrees off, but the trim
must pick the code nearest 8 mA, and at ff code 4 is nearer (2.9 against 3.3 %).
