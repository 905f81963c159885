# amiphase-driver

amiphase-driver is the 2.44 GHz differential class-J power-amplifier driver of a wireless
microcontroller's radio, on IHP SG13G2, in transistor-level ngspice SPICE. A PMOS on each gate
cancels the step in the NMOS gate capacitance, so the output phase holds while the stage
compresses. It runs from the radio's 1.2 to 1.35 V PA regulator over -40 to 85 C, and a
tester-style trim sets its bias and V_PP codes, which are pins.

```
          in_resonator             pa_core                              out_xfmr
 RFIN ──►  50 ohm to diff ──INP/INN──► CS lv ─► CG hv ──OUTP/OUTN──►  class-J load ──► RFOUT (50 ohm)
           (lumped, Q 10)      │  PMOS comp on each gate  │ VCASP/N     (lumped, Q 10)
                               │  cascoded bias replica   │             centre tap ◄─ 2f0 trap ◄─ VDD
                               │  V_PP sense PMOS ──► ISENSE
                  GREP ◄───────┘                casc_bias (rppd, cmim per gate)
                   ▲                            vpp_gen (rppd string, 3-bit taps) ──► VPP
 IREF ──► bias_dac (4-bit, rppd feed to INP/INN)          ▲
 BIAS[3:0] ──┘                                  VPPSEL[2:0]
```

## Results

RESULTS_TABLE

## Running it

Two commands do all the set-up on a machine of the project's kind (ngspice 45 with its shared
library, the IHP SG13G2 kit under PDK_ROOT, and signoff on the PATH):

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, then trims and runs the six-level staircase of the whole circuit at tt, and prints its figures |
| `make test` | installs the Python packages, runs pytest, then `signoff run` on every configuration in signoff/ |

CI runs `bash .ci/run`, which installs the system packages and calls `make test`.

signoff is a required tool. It judges every row of the specification on the project's benches
at tt, ss_hot, ss_cold and ff_cold, and its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of
figures not yet met and parts not yet built.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| RFIN | input | 50 ohm, AC coupled | RF input from the modulator |
| RFOUT | output | 50 ohm | RF output to the antenna path |
| VDD | supply | 1.2 to 1.35 V | PA regulator, feeds the output centre tap and every bias block |
| VSS | ground | 0 V | |
| IREF | input | 10 uA sunk | bias reference |
| BIAS[3:0] | input | CMOS, VDD referred | gate bias code |
| VPPSEL[2:0] | input | CMOS, VDD referred | V_PP tap code |
| ISENSE | output | current, pin held near 0 V | V_PP sense current for the trim, open in normal use |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one block a file, and the IP top amiphase.spice with its wire loads |
| bench/ | ngspice decks (sparam, noise, balance, stability_cm and design benches) |
| amiphase/ | measurement, contour script, trim and the staircase command |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | pytest, with the synthetic cases the tests write in tests/cases/ |
| doc/ | design review table and design failures |
| runs/ | recorded runs outside CI, each with the command that made it |
