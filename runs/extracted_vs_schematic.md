# Extracted core against the schematic

The drawn pa_core was extracted by signoff (Magic, capacitance only, RF devices finger by
finger with rfmode = 1 and pre_layout = 0) and compared with netlist/pa_core.spice, both in the
whole circuit at tt with the committed networks, bias code 5 and V_PP code 2.

## Small signal at 2.44 GHz

From the development probe that the networks were tuned with (the whole circuit with the IP
top, .sp at 2.44 GHz, tt):

| View of pa_core | S21 (dB) | S11 (dB) | S12 (dB) |
|---|---|---|---|
| Schematic, kit's pre-layout estimate (pre_layout = 1) | 11.53 | -4.53 | -48.95 |
| Schematic with pre_layout = 0 | 17.52 | -6.40 | -49.39 |
| Extracted devices, wiring capacitors removed | 17.55 | -6.39 | -49.36 |
| Extracted, as signed off | 18.58 | -23.58 | -44.95 |

The extracted devices alone agree with the schematic described the same way within 0.03 dB,
so the finger-by-finger description, the junction areas and the device sizes carry over. Of the
7 dB between the views, 6 dB is the kit's pre-layout estimate, which the extraction drops (it
adds about 15 % of gate capacitance through the charge length of each finger and detunes the
gate resonator), and 1 dB is the layout's own wiring. The largest wiring capacitances are each
cascode node to ground (296 fF), each drain to its own cascode node (78 fF, about 51 fF of it
inside the kit's cascode cells), and 12 fF between the gate buses. The networks are tuned on the
extracted view, which is the one signed off, so the schematic with pre_layout = 1 is detuned by
design and its S11 misses.

## Staircase at tt

`signoff sim signoff/amiphase.toml staircase --corner tt` (extracted) and the same with
`--schematic`. Gain in dB and phase change in degrees from the lowest level.

| Input (dBm) | -40 | -16 | -13 | -10 | -7 | -4 |
|---|---|---|---|---|---|---|
| Schematic gain | 11.43 | 11.50 | 11.60 | 11.72 | 11.72 | 11.11 |
| Schematic phase | 0 | +1.33 | +2.53 | +4.45 | +6.69 | +7.72 |
| Extracted gain | 18.57 | 18.69 | 18.79 | 18.43 | 17.01 | 14.83 |
| Extracted phase | 0 | +3.51 | +5.23 | +4.64 | +0.82 | -3.68 |

On the schematic the stage does not reach 1 dB of compression by -4 dBm, so the staircase bench
refuses it (compression not bracketed); its gain is 7.1 dB lower for the reason above. The
difference is far above 0.5 dB and 1 degree, and it is traced to the pre-layout estimate and the
wiring, not to a fault of the layout: LVS matches, and the extracted devices alone reproduce the
schematic described without the estimate.

## Port-to-device resistance, P against N

The outputs were redrawn as mirror images, and one extraction with resistance records how
closely the two sides now agree. It is a one-off on a copy of signoff/pa_core.toml with
parasitics = "rc" in its cell; the sign-off itself extracts capacitance only. The script
layout/port_resistance.py reduces Magic's resistor network of each net to the resistance from
the starting node to every device terminal on it, with the rest of the net open. The replica's
cascode gates share VCASP and are left out, so that the two sides compare.

```
mkdir -p build/rc
sed 's/^layout = "build\/gds\/pa_core.gds"/&\nparasitics = "rc"/' signoff/pa_core.toml > build/rc/pa_core_rc.toml
signoff extract build/rc/pa_core_rc.toml pa_core
python3 layout/port_resistance.py build/extracted/pa_core.spice
```

Extracted layout at commit a9ec922, and the same commands on commit 562d219 for the layout
before the redraw. Resistance in ohm, mean and worst over the device terminals that Magic gives
each net.

| Path | P mean | N mean | P worst | N worst | N against P | Before, P / N mean |
|---|---|---|---|---|---|---|
| OUTP, OUTN to the cascode drains | 2.215 | 2.249 | 2.592 | 2.637 | +1.5 % | 2.240 / 3.456 (+54.3 %) |
| VCASP, VCASN to the cascode gates | 6.743 | 6.760 | 7.679 | 7.698 | +0.3 % | 9.400 / 9.496 |
| INP, INN to the common-source gates | 14.205 | 14.505 | 16.048 | 16.387 | +2.1 % | 15.043 / 15.596 |
| INP, INN to the compensation gates | 16.406 | 15.742 | 18.837 | 18.166 | -4.1 % | 21.719 / 20.938 |
| INP, INN to the neutralising capacitor's top plate | 18.900 | 18.508 | 18.900 | 18.508 | -2.1 % | 39.050 / 38.823 |
| Cascode node, from the capacitor's bottom plate to the devices | 13.329 | 13.339 | 27.350 | 27.403 | +0.1 % | 13.302 / 13.311 |

Every path now agrees within 4.1 % between the sides. Before the redraw OUTN crossed under
OUTP on a narrow TopMetal1 bridge and was labelled at the end away from two of its three
columns. Now each output has its own TopMetal2 track, labelled at its outer end, and the
routes differ only in the 5 um that the OUTN risers climb further to the upper track. The gate
paths fell because every gate stub and riser now has two cuts at each via level and the
capacitor's top-plate stack a 2 x 2 array (Magic counts 9 ohm for each Via1 to Via4 cut).
