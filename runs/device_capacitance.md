# Device capacitance on the two views

The extraction simulates every RF finger with pre_layout = 0, which drops the kit's estimate of
the capacitance next to the gate, and adds back only the wiring that Magic sees. The tables
below compare one finger of each RF device on the kit's pre-layout view, on the extracted
device view, and on the extracted device view with its share of the drawn wiring.

## Method

bench/device_cap.sp holds one finger of each device twice, once with pre_layout = 1 and once
with pre_layout = 0, all with rfmode = 1. The bias is the idle point of the core at tt with the
trimmed codes (bias code 5, V_PP code 3): gate 0.486 V, cascode node 0.406 V, cascode gate and
drain at VDD (1.275 V), V_PP 0.886 V. The gate and cascode node voltages were read at the end
of a 2 ns idle transient of the sparam testbench at those codes. Each capacitance is the
imaginary part of an admittance at 2.44 GHz divided by omega, in three AC runs:

- gate driven, gate current: Cgg, the whole gate capacitance
- drain driven, gate current: Cgd
- source driven, gate current: Cgs

Cgd and Cgs are taken from the gate current so that the channel current, which lags the gate
through the RF view's gate resistance, stays out of them. Taken from the drain current instead,
the common-source finger shows 62.9 fF of "Cgd" and a negative Cgs.

The deck simulates the kit's devices alone, outside the core. Command, at commit 3cfa3e4:
`signoff sim signoff/amiphase.toml device_cap --corner tt --out build/device_cap`

The wiring is summed from build/extracted/pa_core.spice of the same commit (`make layout`,
then `signoff extract signoff/pa_core.toml pa_core`) over the capacitors between the named
nets, and divided by the fingers of one side (8 common-source, 20 cascode, 8 compensation).
Wiring capacitors add in parallel to the device, so the last column is the sum of the two
before it.

## Per finger (fF, tt)

| Finger | Quantity | pre_layout = 1 | pre_layout = 0 | Extracted wiring | pre_layout = 0 with wiring |
|---|---|---|---|---|---|
| sg13_lv_nmos 40/0.13 (common source) | Cgs | 35.13 | 24.49 | 5.35 (INP to VSS, 42.80 / 8) | 29.84 |
| | Cgd | 17.98 | 11.49 | 0.65 (INP to CASP, 5.17 / 8) | 12.13 |
| | Cgg | 55.03 | 37.45 | 8.77 (all of INP, 70.14 / 8) | 46.21 |
| sg13_hv_nmos 50/0.45 (cascode) | Cgs | 66.73 | 51.20 | 1.30 (VCASP to CASP, 26.09 / 20) | 52.50 |
| | Cgd | 28.91 | 9.90 | 1.30 (VCASP to OUTP, 25.92 / 20) | 11.20 |
| | Cgg | 101.44 | 67.36 | 8.51 (all of VCASP, 170.28 / 20) | 75.88 |
| sg13_lv_pmos 20/0.13 (compensation) | Cgg | 30.28 | 17.56 | in the INP total above | 17.56 |

The INP total includes 12.08 fF to INN, 6.41 fF to VPP and 3.11 fF to the opposite cascode node
(CASN), which adds to the neutralising capacitor.

## Per side

The stand-in bench (sparam_prelayout) simulates the devices with pre_layout = 1 and the
extracted wiring. The signed-off view has the devices with pre_layout = 0 and the same wiring.

| Quantity (fF) | Devices, pre_layout = 1 | Devices, pre_layout = 0 | Wiring | Difference of the devices |
|---|---|---|---|---|
| Gate, common source and compensation | 682.5 | 440.0 | 70.1 | 242.5 |
| Common-source gate to own cascode node | 143.8 | 91.9 | 5.2 | 51.9 |
| Cascode gate to drain, on the drain node | 578.2 | 198.0 | 25.9 | 380.2 |

The pre-layout estimate is far larger than the 9 nm of overlap length alone (about 0.12 fF/um
a side, 40 fF on 320 um). On sg13_lv_nmos and sg13_lv_pmos it also lengthens the charge length
(dlq, by 20 nm and 30 nm), which raises Cgs with Cgd, and with rfmode = 1 it adds the cfrw
fringe term. On sg13_hv_nmos the overlap changes by only 10 nm, so the fringe term makes most of
it, and Cgd nearly triples. The wiring that Magic adds on the gate (70.1 fF) makes up only 29 %
of what the estimate adds there, and 10 % of it between the gate and the drain. Neither view is the silicon. The stand-in counts the kit's
fringe estimate and Magic's wiring where both see the gate poly beside the contacts, and the
extracted view has none of the fringe between a gate and its own contacts.

The neutralising capacitor (9 x 9 um, 122.9 fF at typical by the kit's cap_cmim model, plus
3.1 fF of wiring to the opposite cascode node) already lies between the common-source
gate-drain capacitance of the two views (97.1 and 149.0 fF a side with the wiring). The
cascode's gate-drain difference lands on the drain, where it detunes the output network by
0.38 pF a side on the stand-in.
