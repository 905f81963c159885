# Replica drain against the main common-source drains

The bias replica in pa_core copies one common-source finger of each half, so the trim's idle
current holds only while the replica's drain sits where the main drains sit. Both sit under an
HV cascode whose gate is at VCASP, but the replica's cascode had its drain on GREP, the gate of the
replica, so it ran in triode and held the replica drain (REP) just under GREP. The main drains
(CASP, CASN) follow the supply through their cascodes. The records here run the fast, hot,
high-supply crossing (ff transistors with fast passives, 1.35 V, 85 C), where the two part most.

## Before the change (commit 614dd69)

```
make layout
signoff sim bench/crossings.toml trim --corner ff_hot_high --out build/replica_drain/trim
signoff sim bench/crossings.toml core_ratio --corner ff_hot_high,sf,fs --out build/replica_drain/core_ratio
```

Extracted pa_core, bias_dac and vpp_gen, the other blocks as schematics.

| Figure | ff_hot_high | Limit |
|---|---|---|
| Trim at 27 C and 1.275 V: bias code, sensed code, V_PP code at the corner | 5, 1, 7 | |
| Idle current at 27 C and 1.275 V, bias code 5 (mA) | 8.150 | |
| Idle current at the corner, ISENSE held at 0 V as in the trim bench (mA) | 8.989 | |
| trim_iq, quiescent current error (%) | **12.36** | at most 10 |
| replica_ratio, one half against 8 times the replica (%) | **11.05** | at most 5 |

The trim bench holds ISENSE at 0 V, as the tester does, so its idle current at the corner
includes 0.183 mA of sense current at V_PP code 7. With ISENSE open, as in use, the idle current
is 8.81 mA, 10.1 % over 8 mA. replica_ratio reads 1.82 % at sf and 0.92 % at fs in the same run.

Operating points of the whole circuit at the trimmed codes (schematic, 20 ns idle transient,
ISENSE open in the last column's current):

| Corner | GREP (V) | REP (V) | CASP (V) | Idle current without sense (mA) |
|---|---|---|---|---|
| tt, 1.275 V, 27 C | 0.485 | 0.414 | 0.406 | 7.756 |
| ff, 1.275 V, 27 C (tester) | 0.432 | 0.404 | 0.463 | 8.130 |
| ff, 1.35 V, -40 C (ff_cold) | 0.468 | 0.444 | 0.511 | 8.177 |
| ff, 1.35 V, 85 C (ff_hot_high) | 0.400 | 0.382 | 0.534 | 8.806 |
| ss, 1.2 V, -40 C (ss_cold) | 0.582 | 0.291 | 0.263 | 7.965 |

From the tester condition to ff_hot_high the idle current rises by 8.3 % at a held code, while
REP stays 0.15 V under CASP. The replica's cascode cannot leave triode while its drain is on GREP,
because GREP is below CASP at this corner.

## After the change (commit 9e2234e)

The DAC current now enters the replica cascode's drain (REPD, a port of pa_core), and GREP taps
a divider in bias_dac of eight equal rppd units (three from REPD to GREP, five from GREP to VSS),
so REPD sits at 1.6 times GREP and the replica cascode stays near saturation.

```
make crossings
```

Extracted pa_core, bias_dac and vpp_gen, the other blocks as schematics, with the V_PP table
regenerated on this circuit (`make vpp-table`). The whole record is runs/crossings.md.

| Figure | ff_hot_high | sf | fs | Limit |
|---|---|---|---|---|
| Trim: bias code, sensed code, V_PP code at the corner | 6, 1, 0 | 7, 2, 2 | 7, 3, 3 | |
| Idle current at 27 C and 1.275 V, trimmed code (mA) | 7.769 | 8.090 | 8.241 | |
| Idle current at the corner, ISENSE held at 0 V (mA) | 8.057 | 8.082 | 8.236 | |
| trim_iq, quiescent current error (%) | 0.72 | 1.03 | 2.95 | at most 10 |
| replica_ratio (%) | 0.73 | 2.74 | 2.39 | at most 5 |

Before the table was regenerated, the same circuit applied V_PP code 7 at ff_hot_high, where the
sense PMOS passes 0.18 mA into the held ISENSE pin, and the trim bench read 2.91 %.

Rise of the idle current from the tester condition (27 C, 1.275 V, same process and code) to each
corner, ISENSE open, on the schematic netlists (20 ns idle transient of the whole circuit):

| Process, supply, temperature | Before | After | REP less CASP after (mV) | VDD less REPD after (mV) |
|---|---|---|---|---|
| ss, 1.2 V, 85 C | -1.28 % | -1.32 % | +41 | 382 |
| ss, 1.2 V, -40 C | -1.87 % | -4.08 % | +34 | 280 |
| ff, 1.35 V, -40 C | +0.57 % | +0.47 % | +24 | 617 |
| ff, 1.35 V, 85 C | +8.31 % | +4.19 % | +2 | 733 |
| ff, 1.2 V, 85 C | -0.82 % | -0.48 % | +31 | 577 |

Divider ratios from 1.4 to 1.7 and three or five replica cascode fingers were tried on the same
schematic. A larger ratio keeps the replica cascode further from triode at ff, 1.35 V, 85 C but
takes the DAC's headroom at ss, 1.2 V, -40 C (1.7: +3.0 % and -5.6 %), and a smaller one the
reverse (1.4: +5.7 % and -2.6 %, both with a 90 kohm bleed). At 1.6 the two ends balance. Of the rise left at ff with 1.35 V
and 85 C, about 2 % is the DAC's own: the reference sink's 1 Mohm and the output resistance of the
DAC's sources, whose drains see 0.13 V more. A bleed of 90 kohm instead of 22.5 kohm gave the
same rises within 0.5 %, but the gates then charged through 54 kohm, and 1 us after EN rose at
ss_cold the idle current was still 40 % short; with 13.5 and 22.5 kohm the enable bench reads
t_on 0.69 us there.
