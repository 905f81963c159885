# Budgets

## CPU time per bench at tt

`signoff sim signoff/amiphase.toml BENCH --corner tt -j 1` (and `signoff sim
signoff/pa_core.toml core_ratio --corner tt -j 1`), each under /usr/bin/time, on the extracted
pa_core with the other blocks as schematics, one ngspice thread, side by side on this machine's
eight cores. The staircase and trim rows are from commit 8529451, the others from 440ecac,
whose trim used 1 ns transients.

| Bench | User CPU | Note |
|---|---|---|
| staircase | 177 s | trim (four or five bias codes by bisection, eight sense codes, 2 ns transients) and the six-level transient in one ngspice run; budget 180 s |
| trim | 35 s | the same trim, then the idle current at the corner |
| sparam | 62 s | trim, then .sp at f0, 0.1 to 10 GHz, and again at bias code 15 |
| noise | 26 s | trim, then .noise at f0 |
| stability_cm | 80 s | trim, then three common-mode AC sweeps |
| balance | 74 s | 30 mismatch samples of a 4 ns idle transient |
| core_ratio | 4 s | pa_core alone, 1 ns idle transient (signoff/pa_core.toml) |

The staircase holds its 3 CPU-minute budget at tt on the extracted core with 72 RF instances,
with 3 s to spare. At ss_cold it took 209 s in a development run with eight benches sharing the
machine, so the budget is not held at every corner; the staircase's own cpu_s figure is printed
by every run. The whole of .ci/run took 6 min 28 s on eight cores.

## Idle current and codes

From the CI run of commit 8529451 (trim bench, extracted pa_core). The bias trim read codes 7,
3, 5 and 6 at tt (7.81 mA at code 5 at the tester condition), and the V_PP sense crossed 1 uA
(0.1 of IREF) at code 2. At ff_cold codes 4 and 5 read 7.77 and 8.27 mA at the tester condition,
2.9 % under and 3.3 % over the target.

| Corner | Bias code | Idle current at the corner | Sensed code | V_PP code applied |
|---|---|---|---|---|
| tt | 5 | 7.80 mA | 2 | 3 |
| ss_hot | 6 | 8.02 mA | 4 | 5 |
| ss_cold | 6 | 8.05 mA | 4 | 7 |
| ff_cold | 4 | 7.82 mA | 1 | 3 |

## Drain impedances against contour.py

`python3 -m amiphase.contour --resistance 80 --alpha 0.25` gives the targets. The drain_z bench
(`signoff sim signoff/amiphase.toml drain_z --corner tt,ss_cold`, extracted pa_core) biases the
core with an ideal 500 uA into the replica and V_PP at 0.87 V.

| Impedance | Target (ohm) | tt (ohm) | ss_cold (ohm) |
|---|---|---|---|
| Z1 at 2.44 GHz, differential drive | 80 + j20.0 | 77.2 + j23.5 | 80.6 + j13.8 |
| Z2 at 4.88 GHz, common-mode drive | 0 - j23.6 | 0.9 - j24.1 | 0.7 - j21.8 |

## Tap voltages (F3)

vpp_gen is unchanged since the first description, and these figures are from its vpp_taps
bench on the schematic then.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, 1.275 V (V) | 0.700 | 0.775 | 0.850 | 0.925 | 1.000 | 1.075 | 1.150 | 1.225 |
| ss_cold, 1.2 V (V) | 0.659 | 0.729 | 0.800 | 0.871 | 0.941 | 1.012 | 1.082 | 1.153 |

The top tap reaches 1.153 V at 1.2 V, above the 1.15 V that the slow cold part needs.
