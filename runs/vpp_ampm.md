# AM-PM against the V_PP code

`make vpp-ampm` (`signoff sim signoff/amiphase.toml vpp_ampm --corner tt,ss_cold,ff_cold`)
trims each corner as the staircase bench does, then runs the six-level staircase once for every
V_PP code with the trimmed bias code, and prints the AM-PM of each. The same sweep at the tester
condition (tt, 27 C, 1.275 V) is made by `make vpp-table`, which takes its least-AM-PM code.
AM-PM in degrees.

## Extracted core (signed-off view)

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Applied | Best |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.23 | 6.43 | 5.23 | **4.85** | 5.45 | 6.62 | 7.82 | 8.90 | 3 | 3 |
| ss_cold | 1.83 | 1.85 | 1.86 | 1.86 | 1.76 | 1.14 | 0.17 | **0.16** | 7 | 7 |
| ff_cold | 9.01 | 7.38 | **7.33** | 8.33 | 9.45 | 10.46 | 11.29 | 11.65 | 3 | 2 |
| ff_cold, bias code 5 | 8.10 | 6.49 | **5.97** | 6.81 | 7.93 | 8.94 | 9.79 | 10.18 | 3 | 2 |

The tt row is the tester-condition sweep of `make vpp-table` at commit 380e08d, which is the tt
corner's own condition (bias code 5). The ss_cold row is from `signoff sim signoff/amiphase.toml
vpp_ampm --corner ss_cold` at commit 3e14f69 (bias code 6). The ff_cold rows are from `signoff
sim signoff/amiphase.toml vpp_ampm --corner ff_cold`: the first at commit 8529451 with the
trim's bias code 4, the second at commit 380e08d, whose shorter trim transients picked bias code
5. The applied code is the one the committed table gives for the corner.

The compensation moves AM-PM by 4.0 degrees at tt, 1.7 degrees at ss_cold and 4.3 degrees at
ff_cold over the codes, so it works on the signed-off view. At tt and ss_cold the applied code
is the best one. At ff_cold no code meets the 5 degree row (least 7.33 degrees at code 2 with
the trimmed bias, 5.97 with the next bias code up), and the table applies code 3, 1.0 degree
above the best. The table's temperature and supply shift comes from the sense crossing of the
typical part; at ff_cold it moves one tap further than the least AM-PM does.

## Schematic

The schematic keeps the kit's pre-layout estimate, so with the networks tuned on the extracted
core it is detuned (runs/extracted_vs_schematic.md), and its staircase at tt and ff_cold does not
reach 1 dB of compression by the top level; those sweeps stopped with "compression not
bracketed". The sweeps that ran:

| Run | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Applied |
|---|---|---|---|---|---|---|---|---|---|
| tt, networks tuned on the schematic, 260 fF neutralisation | 5.54 | 4.37 | 3.01 | **2.93** | 3.91 | 5.20 | 6.53 | 7.62 | 2 |
| ss_cold, committed networks | 3.84 | 3.85 | 3.85 | 3.85 | 3.75 | 3.27 | **2.38** | 2.48 | 5 |

The applied codes in this table are those of the table committed at the time of each run.
