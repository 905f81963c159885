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

Every figure below is from the schematic, in the CI runs of commits 5c5e7ce and fe1488b (`bash .ci/run`,
which calls `signoff run signoff/amiphase.toml`), which gave the same figures. Each column is one corner of the locked
limits, and every corner trims its codes as a tester does at 27 C and applies the V_PP table's
code for its own temperature.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| OP1dB into 50 ohm (dBm) | at least 7 | **5.79** | **0.41** | **1.57** | 9.35 |
| Small-signal gain (dB) | at least 10 | 12.27 | 11.81 | 13.38 | 11.91 |
| PAE at OP1dB (%) | at least 15 | 19.5 | **8.6** | **11.3** | 29.3 |
| AM-PM to OP1dB, after trim (deg) | at most 5 | 0.84 | 1.68 | 2.44 | 2.80 |
| mu, least from 0.1 to 10 GHz | above 1 | 1.00055 | 1.00067 | 1.00067 | 1.00045 |
| S11 at 2.44 GHz (dB) | at most -7 | -26.2 | -23.6 | -31.8 | -15.1 |
| DC power at OP1dB (mW) | at most 35 at tt | 18.1 | | | |
| Quiescent current error after trim (%) | at most 10 | 2.5 | 1.0 | 1.5 | 5.7 |
| Psat, top level (dBm) | stretch, at least 10 | 8.23 | 5.00 | 6.26 | 10.04 |
| Peak thick-oxide voltage (V) | stretch, at most 3.3 | | | | 1.73 |
| Peak thin-oxide voltage (V) | stretch, at most 1.65 | | | | 0.96 |
| Output noise floor (dBm/Hz) | reported | -156.9 | -156.6 | -157.1 | -158.1 |
| Common-mode real part, least (ohm) | project row, above 0 | 1.02 | 0.85 | 0.90 | 1.25 |
| Bias code, V_PP code applied | | 7, 3 | 7, 5 | 7, 7 | 5, 2 |

The idle current imbalance between the halves is at most 6.7 % over 30 mismatch samples at tt
(limit 10 %). Figures in bold miss their limit and stand in signoff/pending. OP1dB is short of
7 dBm at tt and at the slow corners: with the cascode gate at VDD the common-source device
enters triode at the current peak at about the drive where the drain reaches the HV knee. Five
recorded attempts are in runs/op1db/. The model and its agreement rows, the drawn
core, the planted faults, the attenuator and the datasheet are not built yet, and are listed
in signoff/pending too.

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
