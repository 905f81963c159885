# Budgets at tt

Each figure is from the schematic, made by `signoff sim signoff/amiphase.toml BENCH --corner CORNER`
on the committed netlists unless a line says otherwise.

## CPU time per bench at tt

Measured with /usr/bin/time around the command, one ngspice thread.

| Bench | User CPU | Note |
|---|---|---|
| staircase | 85 s | trim (24 short transients) and the six-level transient in one ngspice run; budget 120 s |
| trim | 28 s | the same trim, then the idle current at the corner |
| sparam | 19 s | trim, then .sp at f0, 0.1 to 10 GHz, and again at bias code 15 |
| noise | 24 s | trim, then .noise at f0 |
| stability_cm | 25 s | trim, then three common-mode AC sweeps |
| balance | 42 s | 30 mismatch samples of a 4 ns idle transient, run in parallel |

The staircase fits its 2-minute budget since the tap selector of vpp_gen became a binary tree
of transmission gates (40 transistors instead of 108). A 10 ns stretch of the staircase took
7.1 s before and 3.8 s after. The trim is about a third of the staircase; a transient of 1 ns
per code would halve it.

## Idle current and codes

At tt the trim picks bias code 7: 8.205 mA at 27 C, and 8.20 mA at the corner (2.5 % error).
The V_PP sense crosses 1 uA (0.1 of IREF) at code 3, and the table applies code 3 at 27 C.

## Drain impedances against contour.py

`python3 -m amiphase.contour --resistance 80 --alpha 0.25` gives the targets. The drain_z bench
biases the core with an ideal 40 uA into the replica and V_PP at 0.87 V.

| Impedance | Target (ohm) | OUTP (ohm) | OUTN (ohm) |
|---|---|---|---|
| Z1 at 2.44 GHz, differential drive | 80 + j20.0 | 73.8 + j24.4 | 73.8 + j24.4 |
| Z2 at 4.88 GHz, common-mode drive | 0 - j23.6 | 4.4 - j24.1 | 4.4 - j24.1 |

## Tap voltages (F3)

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, 1.275 V (V) | 0.700 | 0.775 | 0.850 | 0.925 | 1.000 | 1.075 | 1.150 | 1.225 |
| ss_cold, 1.2 V (V) | 0.659 | 0.729 | 0.800 | 0.871 | 0.941 | 1.012 | 1.082 | 1.153 |

The top tap reaches 1.153 V at 1.2 V, above the 1.15 V that the slow cold part needs.

## Trim at each corner

From the CI run of commit 5c5e7ce (`bash .ci/run`, trim and staircase benches, schematic).

| Corner | Bias code | Idle current at the corner | Sensed code | V_PP code applied |
|---|---|---|---|---|
| tt | 7 | 8.20 mA | 3 | 3 |
| ss_hot | 7 | 8.08 mA | 6 | 5 |
| ss_cold | 7 | 8.12 mA | 6 | 7 |
| ff_cold | 5 | 7.55 mA | 1 | 2 |
