# Budgets

## CPU time per bench

The cpu_s figure that each command bench prints, from the CI run of commit 7bfdf52 (`bash
.ci/run` on eight cores, every bench on the extracted pa_core with the other blocks as
schematics, one ngspice thread each, several benches side by side). The balance and core_ratio
rows are the earlier single runs under /usr/bin/time at commit 440ecac.

| Bench | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| staircase | 171.8 s | 152.7 s | 189.8 s | 181.3 s | 180 s |
| model | 47.1 s | 47.3 s | 47.8 s | 50.3 s | 60 s |
| agreement | 177.7 s | | | | 240 s at tt |
| attenuator | 64.9 s | 65.2 s | 66.5 s | 58.8 s | 120 s |
| balance | 74 s | | | | |
| core_ratio | 4 s | | | | |

The staircase includes the trim (four or five bias codes by bisection, eight sense codes, 2 ns
transients) and the six-level transient in one ngspice run. It held its 3 CPU-minute budget at tt
with 3 s to spare before the attenuator went into the RF path (177 s at commit 8529451); the
attenuator's switches and junctions added about 17 s at tt, and the slow and fast corners run
longer. In the CI run of commit 7bfdf52 it held the budget at tt and ss_hot and took 189.8 s at
ss_cold and 181.3 s at ff_cold, so the budget is not held at every corner. The model held its
minute at every corner there. The whole of .ci/run, with both configurations and the three
planted faults, took 12 min 6 s of wall time in that run.

The redrawn core of commit a9ec922 puts a dummy either side of the replica and the sense
device, two devices more in the extracted netlist than before. Single staircase runs at tt on
one machine beside other jobs (`signoff sim signoff/amiphase.toml staircase --corner tt --out
build/st_tt`) took 172.7 CPU-s on commit 562d219 and 177.5 CPU-s on commit a9ec922. An uncommitted
development version with two dummies a side, six devices more, took 191 CPU-s in the same kind of
run, over the budget at tt, so the units keep one dummy a side.

## Idle current and codes

From the CI run of commit 5ce694b (trim bench, extracted pa_core; the V_PP codes are those of the
table generated from the model). The bias trim read codes 7,
3, 5 and 6 at tt (7.81 mA at code 5 at the tester condition), and the V_PP sense crossed 1 uA
(0.1 of IREF) at code 2. At ff_cold codes 4 and 5 read 7.77 and 8.27 mA at the tester condition,
2.9 % under and 3.3 % over the target.

| Corner | Bias code | Idle current at the corner | Sensed code | V_PP code applied |
|---|---|---|---|---|
| tt | 5 | 7.80 mA | 2 | 3 |
| ss_hot | 6 | 8.02 mA | 4 | 4 |
| ss_cold | 6 | 8.04 mA | 4 | 6 |
| ff_cold | 4 | 7.81 mA | 1 | 1 |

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
