# The RF devices described finger by finger

The sign-off extracts the drawn core and simulates every RF transistor finger as its own
instance (ng = 1) with the RF view of the kit's model (rfmode = 1). The schematic now describes
the devices the same way, keeping the kit's pre-layout estimate (pre_layout = 1), so that the
networks are tuned on the view that is signed off.

## Gate admittance and gain

Gate admittance of one side at 2.44 GHz with the gate at 0.5 V (near the idle bias), from the
gate_cv bench (`signoff sim signoff/amiphase.toml gate_cv --corner tt --schematic`, and without
`--schematic` for the extracted core), and the stage gain at tt.

| Description | Gate C (fF) | Gate G (mS) | Gain (dB) |
|---|---|---|---|
| As committed before: CS 400 um as one instance of 114 fingers, cascode 1 mm of 200, PMOS 241.5 um of 69 | 1067.6 | 4.57 | 12.27 (staircase), 12.28 (S21) |
| Same widths, one instance a finger: CS 10 x 40 um, cascode 10 x 100 um, PMOS 6 x 40 um, networks as before | 1358.3 | 4.40 | 10.61 (staircase) |
| The same, networks retuned | | | 11.00 (staircase), 11.04 (S21, input matched) |
| As built: CS 8 x 40 um, cascode 20 x 50 um, PMOS 8 x 20 um, schematic | 914.7 | 2.18 | 11.43 (staircase, networks tuned on the extracted core) |
| As built, extracted core | 710.4 | 1.15 | 18.52 (staircase, CI run of commit 380e08d) |

The single-finger instances carry about 27 % more gate capacitance (the RF model adds 40 nm to
the charge length of a device with fewer than three fingers), which detuned the input
resonator. Of the gate conductance at 0.5 V, 1.6 mS came from the 40 um PMOS fingers, whose gate
poly has 20 ohm/sq on the RF view. Narrower PMOS fingers and fewer, shorter common-source
fingers raised the gain, and the cascode had to be split into narrow fingers for the reason in
runs/op1db/attempt_6.md. The extracted core drops the kit's pre-layout estimate, which takes
away a fifth of the gate capacitance and half of the gate conductance, so the networks were
tuned last on the extracted core (runs/extracted_vs_schematic.md).

## Instances and CPU time

| Description | RF instances per core | Staircase with trim, tt (CPU s) |
|---|---|---|
| As committed before | 6 | 50 |
| 10 x 40, 10 x 100, 6 x 40 um | 52 | 135 (full trim), 102 (bisected trim) |
| As built, extracted | 72 | 177 |

The CPU times are from `signoff sim signoff/amiphase.toml staircase --corner tt` on this
machine, one ngspice thread.
