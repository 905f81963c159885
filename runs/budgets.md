# Budgets

## CPU time per bench

The cpu_s figure that each command bench prints, from the sign-off run of commit c55ba00
(`signoff run signoff/amiphase.toml -j 6` on the eight cores), every bench on the extracted
pa_core, bias_dac and vpp_gen with the other blocks as schematics, one ngspice thread each. The
balance and core_ratio rows are the earlier single runs under /usr/bin/time at commit 440ecac.

| Bench | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| staircase | 281.3 s | 291.8 s | 290.0 s | 285.2 s | 180 s |
| model | 86.5 s | 90.1 s | 84.0 s | 91.5 s | 60 s |
| agreement | 345.6 s | | | | 240 s at tt |
| attenuator | 124.1 s | 116.5 s | 111.0 s | 126.4 s | 120 s |
| enable | 187.0 s | 186.0 s | 179.2 s | 172.9 s | |
| balance | 74 s | | | | |
| core_ratio | 4 s | | | | |

No command bench holds its budget in this run. Commit c55ba00 only adds substrate ties to
pa_core, and its extracted netlist (`signoff extract signoff/pa_core.toml pa_core`) holds the
same 87 devices and 64 capacitors as at commit 0d51d77, with only their values moved. The
sign-off run of commit 9e2234e, on the same netlist but for those values, took 148.3 to 152.0 s
(staircase), 50.5 to 55.8 s (model), 167.4 s (agreement), 58.2 to 67.3 s (attenuator) and
88.2 to 92.2 s (enable), every bench inside its budget. Every bench took 1.6 to 2.1 times as
long in the run of commit c55ba00 on this machine (a Xeon at 2.0 GHz), and its spec group 979 s
against 528 s. In the sign-off run of commit 35554a0, on the circuit
before the replica's level shift (ten more extracted devices since), the staircase took 179.1 to
183.8 s and the model 54.3 to 61.4 s, so the staircase missed its budget at ss_hot, ss_cold and
ff_cold and the model its minute at tt and ff_cold (staircase_cpu in signoff/pending). The same circuit took 138.6
to 143.2 s (staircase) and 45.7 to 56.4 s (model) in the sign-off run of commit b062525, an hour
earlier on the same machine, and a single staircase at tt took 172.7 s on commit 35554a0
beside the run's fault checks. In the CI run of commit 8b8b1ff (`bash .ci/run` on a clean clone, every
configuration in turn) the staircase took 196.3, 197.2, 198.3 and 204.9 s and the model 60.6 to
61.2 s at tt, ss_hot, ss_cold and ff_cold. The figure moves by a third with the machine's load. Against
104 to 112 s in the sign-off run of commit 8015448, with bias_dac and vpp_gen as schematics,
drawing the two blocks added about 35 s. The extraction writes every finger as its own device,
and each costs about 0.4 CPU-s of a staircase: bias_dac drawn with 0.5 um mirror fingers
extracted to 932 devices and took 460 to 510 s at tt, so its units were put ten to a 5 um finger
(143 devices, runs/enable.md, and 153 since the replica's level shift). vpp_gen extracts to as many devices as its schematic holds, and
moved the staircase at tt from 116.9 to 123.6 s in single runs on commit 487ad22.

## Staircase

The staircase bench trims the part at the tester condition and then runs the six levels, in one
ngspice run. Its budget is 3 CPU-minutes per corner with the trim, on the extracted core. In
the CI run of commit 7bfdf52 it took 171.8, 152.7, 189.8 and 181.3 s at tt, ss_hot, ss_cold and
ff_cold, so it did not hold the budget at ss_cold and ff_cold. Every run below simulates pa_core
from its extracted layout and the other blocks as schematics.

### Where the time went

Single runs at commit 77d5ed5, `signoff sim signoff/amiphase.toml staircase --corner CORNER --out
build/st_CORNER`, with ngspice's rusage read after each analysis (a local build that only added
the printing). The ss_hot and ff_cold runs went side by side with other work on the eight cores,
so their CPU seconds are up to a fifth high (ss_hot 186.5 s here against 152.7 s in CI). The trim
column includes loading the deck.

| Corner | cpu_s | Trim | Six-level transient | Time points | Newton iterations |
|---|---|---|---|---|---|
| tt | 163.8 s | 31.5 s, 12 transients | 132.1 s | 23114 | 69396 |
| ss_hot | 186.5 s | 31.4 s, 12 transients | 154.9 s | 22121 | 66624 |
| ss_cold | 181.3 s | 29.1 s, 12 transients | 151.9 s | 28185 | 84177 |
| ff_cold | 201.6 s | 44.2 s, 13 transients | 157.2 s | 25588 | 76896 |

- The six-level transient took four fifths of the time. At ss_cold ngspice spent 90 s of its
  152 s loading the devices and 10 s solving the matrix.
- Truncation-error control set the step, 2.6 ps on average at ss_cold against the 5.1 ps limit.
  It shrank as the drive rose, from 2513 points in the lowest level to 8345 in the top one.
- Every node and device state was saved, 4062 vectors a point. Saving only the 13 that are read
  cut a 12 ns piece of the staircase by about 10 %. In the 2 ns idle transients it made no
  difference.
- Each 2 ns idle transient of the trim took about 2.1 s. About 200 of its 350 to 450 points fall
  in the first 0.5 ns, where the RF devices' non-quasi-static nodes, which the operating point
  leaves unset, kick the circuit.

### What was changed

Commits 4b05020 and 41b28eb changed the bench, not the circuit, the levels or the measurement.

- The six levels run on the trapezoidal rule with the step held at 1/80 of a carrier cycle
  (trtol raised to 1000), and only the vectors that are read are saved.
- The idle transients of the trim last 3 ns with a 50 ps step limit and trtol at 30, stay on Gear,
  and the supply and sense currents are time averages over the last ns of the same transient.
- The bias search holds V_PP code 4, as the testbench did before, and its transient at the chosen
  bias code also gives the sense current at code 4, so the sense sweep simulates seven codes.
  Every code is still read, and the bisection with its check of the neighbours is unchanged.

With these the trim runs 11 or 12 transients of about 165 points, and the six-level transient
about 14470 points. Single runs at commit 41b28eb, `signoff sim signoff/amiphase.toml staircase
--corner CORNER --out build/trap_CORNER`, two side by side with other work on the machine, so the
CPU seconds may be a few per cent high:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cpu_s (budget 180 s) | 99.9 s | 100.4 s | 108.1 s | 105.5 s |
| cpu_trim_s | 18.9 s | 18.1 s | 16.9 s | 18.4 s |
| Bias code, V_PP code | 5, 3 | 6, 5 | 6, 6 | 4, 1 |
| OP1dB (dBm) | 9.17 | 3.37 | 3.67 | 11.34 |
| Small-signal gain (dB) | 18.31 | 18.03 | 19.36 | 18.39 |
| PAE at OP1dB (%) | 35.8 | 15.7 | 17.2 | 44.2 |
| AM-PM to OP1dB (deg) | 2.26 | 1.25 | 2.02 | **5.01** |
| Psat (dBm) | 10.54 | 7.86 | 8.74 | 11.89 |
| Peak thick-oxide voltage (V) | 1.71 | 1.46 | 1.58 | 1.88 |

Against the CI run of 7bfdf52 every code is the same. Gain and OP1dB move by at most 0.05 dB,
PAE at OP1dB by at most 0.1 point and Psat by 0.01 dB. AM-PM moves by -0.31, +0.19, +0.48 and
+0.22 deg (CI 2.58, 1.07, 1.54 and 4.79 deg), and at ff_cold it no longer meets its 5 deg limit.
The earlier figures carried the error of the step control, as the next section shows. The trim bench, `signoff sim
signoff/amiphase.toml trim --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/trim4` at
41b28eb, gives an idle current error of 2.50, 0.27, 0.50 and 2.41 % at the four corners (CI of
7bfdf52 2.6, 0.2, 0.4 and 2.5 %).

### Time step

The design bench staircase_fine runs the same bench on a quarter of the step (`signoff sim
signoff/amiphase.toml staircase_fine --corner CORNER --out build/tfine_CORNER`, commit 41b28eb).
Step control as it was (commit 77d5ed5, Gear, truncation-error control with an 80-step limit)
is in the first row.

| Step | Gain, tt (dB) | OP1dB, tt (dBm) | AM-PM, tt (deg) | AM-PM, ss_cold (deg) | AM-PM, ff_cold (deg) |
|---|---|---|---|---|---|
| Gear, step from truncation error, at most 1/80 cycle | 18.2910 | 9.1817 | 2.5787 | 1.5448 | 4.7876 |
| Trapezoidal, held at 1/80 cycle (the bench) | 18.3090 | 9.1661 | 2.2649 | 2.0209 | 5.0067 |
| Trapezoidal, held at 1/320 cycle | 18.3089 | 9.1765 | 2.2587 | 2.0403 | 5.0505 |

The bench moves from the finer step by 0.0001 dB of gain, 0.010 dB of OP1dB and 0.006 deg of
AM-PM at tt. At ss_cold it moves by 0.008 dB, 0.018 dB and 0.019 deg, and at ff_cold by
0.0000 dB, 0.008 dB and 0.044 deg. The old step control moved AM-PM by 0.32, 0.50 and 0.26 deg
at tt, ss_cold and ff_cold, because the step shrank with the drive and each level carried its
own phase error. At tt the top level's phase against the lowest read -4.26 deg against -5.81 deg
on the finer step. Gear on a held step (the staircase and staircase_fine
benches at commit 4b05020, and a development run at 1/160 cycle with the codes held) gave 4.92,
5.00 and 5.04 deg at ff_cold at 1/100, 1/160 and 1/320 cycle. Its damping of the networks reads
AM-PM low there, and both rules tend to about 5.05 deg at ff_cold.

### Idle transient

Development runs with the trim's own transient at every bias code (V_PP code 4) and every V_PP
code at the trimmed bias code, at the tester condition, found no failed transient at any corner.
Against a 20 ns transient averaged over its last 5 ns:

| Corner (process at 27 C, 1.275 V) | Codes | 2 ns, mean of the last ns | 3 ns, time average of the last ns |
|---|---|---|---|
| tt | 4, 5, 6 | -0.10 to -0.11 % | -0.009 to -0.010 % |
| ss | 5, 6, 7 | -0.07 % | -0.007 to -0.012 % |
| ff | 3, 4, 5 | -0.08 % | -0.004 to -0.005 % |

Between the two transients the sense current within a decade of the 1 uA threshold moved by
less than 0.04 %. The smallest readings, two to four decades under it, moved by up to 15 % of
themselves, which cannot move the crossing.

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
