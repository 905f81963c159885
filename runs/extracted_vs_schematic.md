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
