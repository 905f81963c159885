# V_PP code against the C(V) alignment point

This record is of the first description of pa_core (one multi-finger instance per device, before the layout) and was not rerun on the present design.

`signoff sim signoff/amiphase.toml vpp_alignment --corner CORNER`, schematic. The bench trims
as the staircase does, reads the tap voltages and the gate bias of the whole circuit at the
corner, and then finds the tap whose gate C(V) (pa_core alone, gate swept 0.55 V either side of
its bias) has the least spread.

| Corner | Applied code (V) | Flattest code (V) | Spread at applied | Spread at flattest |
|---|---|---|---|---|
| tt | 3 (0.913) | 3 (0.913) | 26.27 % | 26.27 % |
| ss_hot | 5 (0.996) | 4 (0.936) | 23.17 % | 23.17 % |
| ss_cold | 7 (1.147) | 6 (1.081) | 24.70 % | 24.60 % |
| ff_cold | 2 (0.882) | 3 (0.930) | 29.55 % | 29.55 % |

At tt the two agree. At the other corners the applied code is one tap from the flattest, where
the spread differs by 0.1 percentage points or less, because the minimum is flat with the
compensation PMOS at 0.6 times the common-source width. The half-tap agreement that F2 asks
for is therefore met at tt only by index, and the sf and fs corners have not been run.
