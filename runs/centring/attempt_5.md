# Centring attempt 5: neutralising capacitor on the centred network

With the network of attempt 4, the neutralising capacitor was stepped on the kit's grid. The
common-source gate-drain capacitance is 97 fF a side on the extracted core and 149 fF on the
stand-in, both with the wiring (runs/device_capacitance.md), so its centre is near 123 fF.

Run with the development probe described in the README at tt, ss_hot, ss_cold and ff_cold, on
the extracted core of commit 40c541c (the extraction keeps its 9 um capacitor and the probe
edits its size in a copy) and on its stand-in. mu is the least value from 0.5 to 10 GHz on 96
points, at the trimmed bias code.

| Side (um) | C (fF) | Worst S11, view and corner (dB) | Stand-in S21 at ss_hot (dB) | Least mu, extracted, ss_hot |
|---|---|---|---|---|
| 8.0 | 97 | -7.83, extracted ff_cold | 9.97 | 1.039 at 0.5 GHz |
| 8.5 | 110 | -7.69, extracted ff_cold | 10.10 | 1.039 at 0.5 GHz |
| 9.0 | 123 | -7.54, extracted ff_cold | 10.25 | 1.039 at 0.5 GHz |
| 9.5 | 137 | -7.35, stand-in ss_cold | 10.40 | 1.032 at 2.8 GHz |
| 10.0 | 152 | -7.01, stand-in ss_cold | 10.56 | 0.990 at 2.8 GHz |

Each 0.5 um adds about 0.15 dB of stand-in gain and takes about 0.15 dB off the worst S11. At
10 um the extracted core's mu falls under 1 near 2.8 GHz at ss_hot (0.990) and ss_cold (0.997),
while the stand-in's least mu stays at 1.039 at 0.5 GHz. The extracted view sets the upper
bound and the stand-in's gain the lower one. 9 um sits at the centre of the two views'
gate-drain capacitance and between both bounds, so it stays. At 9 um the extracted core's local
least mu near 2.9 GHz is 1.063 at ss_hot (attempt 3's probe, 1 to 10 GHz).
