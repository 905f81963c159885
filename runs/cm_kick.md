# Common-mode kick at ff_cold

This record is of the first description of pa_core (one multi-finger instance per device, before the layout) and was not rerun on the present design.

`signoff sim signoff/amiphase.toml cm_kick --corner ff_cold`, schematic, with the codes that the
ff_cold trim picks (bias 5, V_PP 2). A 5 mA, 50 ps current pulse goes into both drains in phase
at 1 ns and into both gates at 4 ns. The common-mode voltage is read over 0.5 ns windows just
after each kick and 2.3 ns later.

| Node pair | Peak to peak after the kick | 2.3 ns later |
|---|---|---|
| Drains (OUTP, OUTN) | 187 mV | 2.2 mV |
| Gates (INP, INN) | 36 mV | 4.7 mV |

The common mode rings down at both nodes, so the stage is stable in common mode at the fast
cold corner with its trimmed codes. The common-mode impedance bench (stability_cm) holds the
same behaviour at every corner in CI.
