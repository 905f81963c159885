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
