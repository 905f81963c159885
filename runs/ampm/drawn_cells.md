# AM-PM at ff_cold on the three drawn cells

With bias_dac and vpp_gen drawn, the DAC's units shortened for the power-down and the V_PP table
regenerated, the trim at ff_cold picks bias code 5 for 4 and the table applies V_PP code 2 for 0.
AM-PM at ff_cold went from 4.16 to 4.79 deg (sign-off runs of commits 8015448 and b062525). We
reran the ff_cold margin cases on commit b062525, with pa_core, bias_dac and vpp_gen extracted and
the other blocks as schematics. The ss_hot cases and the termination and attenuator cases of
`make margins` were not rerun.

```
signoff sim signoff/amiphase.toml staircase --corner ff_cold --samples 10 -j 5 --out build/ff_mismatch
signoff sim signoff/amiphase.toml staircase_bias_down staircase_bias_down_raised staircase_bias_up \
    --corner ff_cold -j 3 --out build/ff_bias
```

The V_PP steps came from a copy of signoff/amiphase.toml under build/ with two more benches,
`python3 -m amiphase.staircase --vpp-step -1` and `--vpp-step 1`, run the same way.

## Codes one step off

| Case | Bias code | V_PP code | OP1dB (dBm) | Gain (dB) | PAE (%) | AM-PM (deg) |
|---|---|---|---|---|---|---|
| Trimmed | 5 | 2 | 11.28 | 17.09 | 43.4 | 4.79 |
| Bias code -1 | 4 | 2 | 11.49 | 16.58 | 44.2 | 4.38 |
| Bias code -1, levels 3 dB up | 4 | 2 | 11.49 | 16.58 | 44.2 | 4.38 |
| Bias code +1 | 6 | 2 | 11.15 | 17.57 | 42.8 | **5.31** |
| V_PP code -1 | 5 | 1 | 11.29 | 17.04 | 43.4 | **5.01** |
| V_PP code +1 | 5 | 3 | 11.26 | 17.16 | 43.3 | 3.97 |

The transistors read less AM-PM at V_PP code 3 than at the table's code 2, which the model picks
(3.46 against 4.92 deg in the model at ff, 1.35 V, -40 C, amiphase/vpp_table_runs.csv). A part one
bias code above its trim, or one V_PP code below the table's, misses 5 deg at ff_cold.

## Mismatch

Ten fixed-seed samples, each trimmed as on the tester.

| Sample | Bias code | V_PP code | OP1dB (dBm) | Gain (dB) | PAE (%) | AM-PM (deg) |
|---|---|---|---|---|---|---|
| 1 | 4 | 2 | 11.42 | 16.72 | 44.0 | 4.49 |
| 2 | 5 | 2 | 11.30 | 17.04 | 43.4 | 4.70 |
| 3 | 5 | 2 | 11.36 | 16.91 | 43.7 | 4.66 |
| 4 | 4 | 2 | 11.39 | 16.80 | 43.8 | 4.54 |
| 5 | 5 | 2 | 11.40 | 16.78 | 43.8 | 4.42 |
| 6 | 5 | 2 | 11.33 | 17.00 | 43.6 | 4.76 |
| 7 | 5 | 2 | 11.43 | 16.74 | 44.0 | 4.50 |
| 8 | 4 | 2 | 11.37 | 16.86 | 43.7 | 4.55 |
| 9 | 5 | 2 | 11.36 | 16.89 | 43.6 | 4.56 |
| 10 | 5 | 2 | 11.29 | 17.09 | 43.4 | 4.87 |

Every sample holds 5 deg, the worst at 4.87 deg, 0.13 deg inside the limit.

## After the replica level shift (commit 9e2234e)

The replica's level shift and its bleed moved the trim at ff_cold to bias code 6, and the
regenerated V_PP table applies code 0 there. AM-PM at ff_cold reads 4.15 deg in the sign-off
run. The same cases were run again, with pa_core, bias_dac and vpp_gen extracted and the other
blocks as schematics. The ss_hot cases and the termination and attenuator cases of `make margins`
were not rerun.

```
signoff sim signoff/amiphase.toml staircase --corner ff_cold --samples 10 -j 4 --out build/ff_mismatch
signoff sim signoff/amiphase.toml staircase_bias_down staircase_bias_up staircase_vpp_up --corner ff_cold -j 3 --out build/ff_bias
signoff sim signoff/amiphase.toml staircase_bias_down_raised --corner ff_cold --out build/ff_bias_raised
```

| Case | Bias code | V_PP code | OP1dB (dBm) | Gain (dB) | PAE (%) | AM-PM (deg) |
|---|---|---|---|---|---|---|
| Trimmed | 6 | 0 | 11.44 | 16.62 | 44.0 | 4.15 |
| Bias code -1 | 5 | 0 | | | | compression not bracketed (largest gain drop 0.61 dB) |
| Bias code -1, levels 3 dB up | 5 | 0 | 11.55 | 16.07 | 44.3 | **5.15** |
| Bias code +1 | 7 | 0 | 11.23 | 17.12 | 43.2 | 4.36 |
| V_PP code +1 | 6 | 1 | 11.45 | 16.64 | 44.1 | 4.79 |

Code 0 is the lowest V_PP code, so there is no step below it. A part one bias code under its trim
misses 5 deg at ff_cold, as on the earlier design before the drawn cells.

| Sample | Bias code | V_PP code | OP1dB (dBm) | Gain (dB) | PAE (%) | AM-PM (deg) |
|---|---|---|---|---|---|---|
| 1 | 6 | 0 | 11.36 | 16.79 | 43.7 | 4.24 |
| 2 | 7 | 0 | 11.33 | 16.85 | 43.6 | 4.20 |
| 3 | 7 | 0 | 11.27 | 17.04 | 43.3 | 4.40 |
| 4 | 6 | 0 | 11.42 | 16.65 | 44.0 | 4.19 |
| 5 | 7 | 0 | 11.40 | 16.68 | 43.9 | 4.13 |
| 6 | 7 | 0 | 11.25 | 17.09 | 43.2 | 4.39 |
| 7 | 7 | 0 | 11.38 | 16.75 | 43.8 | 4.22 |
| 8 | 6 | 0 | 11.35 | 16.82 | 43.7 | 4.22 |
| 9 | 7 | 0 | 11.38 | 16.73 | 43.8 | 4.16 |
| 10 | 6 | 0 | 11.43 | 16.66 | 44.0 | 4.22 |

Every sample holds 5 deg, the worst at 4.40 deg.
