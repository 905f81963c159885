# amiphase-driver datasheet

amiphase-driver is the 2.44 GHz power-amplifier driver of a wireless microcontroller's radio, on
IHP SG13G2. It is a differential class-J cascode with an sg13_lv common-source device and an
sg13_hv common-gate device on each side, and runs from the radio's 1.2 to 1.35 V PA regulator
over -40 to 85 C. A PMOS on each gate, with its source, drain and well at V_PP, cancels the rise
of the NMOS gate capacitance with the drive, so the output phase holds while the stage
compresses. A two-bit attenuator ahead of the stage sets the drive in 3 dB steps. The bias, V_PP
and attenuator codes are static pins.

## Block diagram

```
          attenuator       in_resonator             pa_core (drawn)                      out_xfmr
 RFIN ──► 0/3/6/9 dB ──►  50 ohm to diff ──INP/INN──► CS lv ─► CG hv ──OUTP/OUTN──►  class-J load ──► RFOUT
            ▲              (lumped, Q 10)      │  PMOS comp on each gate  │ VCASP/N     (lumped, Q 10)
 ATT[1:0] ──┘                                  │  cascoded bias replica   │             centre tap ◄─ 2f0 trap ◄─ VDD
                                               │  V_PP sense PMOS ──► ISENSE
                                  GREP ◄───────┘                casc_bias (rppd, cmim per gate)
                                   ▲                            vpp_gen (rppd string, 3-bit taps) ──► VPP
                 IREF ──► bias_dac (4-bit, rppd feed to INP/INN)          ▲
                 BIAS[3:0] ──┘                                  VPPSEL[2:0]
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 50 ohm, AC coupled, 0 V DC | RF drive from the modulator |
| RFOUT | output | 50 ohm | RF output to the antenna path |
| VDD | supply | 1.2 to 1.35 V | PA regulator, feeds the output centre tap and every bias block |
| VSS | ground | 0 V | |
| IREF | input | 10 uA sunk | bias reference from the radio |
| BIAS[3:0] | input | CMOS, VDD referred | gate bias code, set by the trim |
| VPPSEL[2:0] | input | CMOS, VDD referred | V_PP tap code, from the V_PP table for the present supply and temperature |
| ATT[1:0] | input | CMOS, VDD referred | attenuator code (ATT0 is the 3 dB bit, ATT1 the 6 dB bit), 0 for full power |
| ISENSE | output | current into a pin held near 0 V | V_PP sense current, read by the trim and left open in use |

Every code pin is static. The complements of the code bits come from inverters inside the IP,
so it has no clock and no logic that acts during transmission.

## Operation

The stage idles at 8 mA, 4 mA a side, with the common-source devices near weak inversion. Under
drive the current rises in class AB. The output network presents Z1 = 80 (1 + j0.25) ohm to each
drain at 2.44 GHz, and a reactive second harmonic set by the drain capacitors and the trap in
the centre-tap feed. The cascode gates sit at VDD through casc_bias. The gate capacitance of the
common-source device rises as the gate swings into strong inversion, while the compensation PMOS
on the same gate loses capacitance over the swing by an amount that V_PP sets.

The attenuator is a 50 ohm pi section per bit, each with a bypass switch across its series arm.
In its 0 dB state it costs 0.45 dB of gain at tt, and every row of the electrical
characteristics is measured in that state.

## Trim

The tester trims each part at 27 C and 1.275 V:

1. With IREF at 10 uA, the bias DAC is searched by bisection for the idle current nearest 8 mA,
   and the neighbouring codes are checked. That code is BIAS[3:0].
2. With that bias code, VPPSEL steps up from 0. The first code at which ISENSE passes 1 uA is the
   sensed code, which tracks Vth,n + |Vth,p| of the part.
3. The bias code and the sensed code are stored with the part.

In use the radio applies the stored bias code. For VPPSEL it applies the entry of the V_PP table
(amiphase/vpp_table.csv) for the sensed code at its present supply and temperature. The table is
generated from the model by `make vpp-table`, and holds the code of least model AM-PM for every
process, supply (1.2, 1.275, 1.35 V) and temperature (-40, 27, 85 C) of its grid.

| Corner | Bias code | Idle current at the corner (mA) | Sensed code | V_PP code applied |
|---|---|---|---|---|
| tt | 5 | 7.79 | 2 | 3 |
| ss_hot | 6 | 8.02 | 4 | 5 |
| ss_cold | 6 | 8.03 | 4 | 6 |
| ff_cold | 4 | 7.80 | 1 | 1 |

## Electrical characteristics

Every figure below is from the CI run of commit 7bfdf52 (`bash .ci/run`, which runs `signoff
run` on signoff/amiphase.toml). Transistor figures are simulated on the extracted layout of
pa_core with the other blocks as schematics. Model figures come from amiphase/model.py, whose
tables are simulated on the same view in the same run. The corners are tt (1.275 V, 27 C), ss_hot
(1.2 V, 85 C), ss_cold (1.2 V, -40 C) and ff_cold (1.35 V, -40 C), with the passives moved with
the process. Figures in bold miss the specification.

| Parameter | Limit | Source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| OP1dB into 50 ohm (dBm) | at least 7 | transistors | 9.18 | **3.33** | **3.69** | 11.35 |
| Small-signal gain (dB) | at least 10 | transistors | 18.29 | 18.00 | 19.31 | 18.37 |
| PAE at OP1dB (%) | at least 15 | transistors | 35.9 | 15.6 | 17.2 | 44.3 |
| AM-PM to OP1dB, after trim (deg) | at most 5 | transistors | 2.58 | 1.07 | 1.54 | 4.79 |
| mu, least from 0.1 to 10 GHz | above 1 | transistors | 1.0018 | 1.0022 | 1.0022 | 1.0015 |
| S11 at 2.44 GHz (dB) | at most -7 | transistors | -18.3 | -35.7 | -17.9 | -12.3 |
| DC power at OP1dB (mW) | at most 35 at tt | transistors | 22.8 | 13.7 | 13.7 | 30.3 |
| Quiescent current error after trim (%) | at most 10 | transistors | 2.6 | 0.2 | 0.4 | 2.5 |
| Psat, top staircase level (dBm) | stretch, at least 10 | transistors | 10.54 | **7.87** | **8.75** | 11.89 |
| AM-PM after trim (deg) | stretch, at most 3 | model | 2.96 | 0.44 | 1.31 | **3.84** |
| Peak thick-oxide voltage (V) | at most 3.3 | transistors | 1.71 | 1.46 | 1.58 | 1.88 |
| Peak thin-oxide voltage (V) | at most 1.65 | transistors | 0.94 | 0.98 | 1.03 | 0.88 |
| Output noise floor (dBm/Hz) | reported | transistors, .noise | -150.9 | -150.6 | -151.3 | -151.6 |
| Output noise floor (dBm/Hz) | reported | model | -151.5 | -151.1 | -151.6 | -152.2 |

The idle current imbalance between the halves is at most 3.5 % over 30 fixed-seed mismatch
samples at tt (limit 10 %). The least real part of the common-mode impedance at the gates,
cascode nodes and drains is 0.33 ohm (ss_hot), so no common-mode resonance is undamped. One half's
idle current matches 8 times the replica's within 3.93 % at every corner on the extracted core
(limit 5 %, signoff/pa_core.toml in the CI run of commit 7bfdf52).

## AM-PM and its compensation

The model prints AM-PM with the trimmed V_PP code, with the code left at its reset value 0
(untrimmed), and with each compensation PMOS replaced by a fixed capacitance equal to its
small-signal value at the bias point (uncompensated, so that the tuning is unchanged).

| AM-PM to OP1dB, model (deg) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trimmed | 2.96 | 0.44 | 1.31 | 3.84 |
| Untrimmed (V_PP code 0) | 3.95 | 0.63 | 0.76 | 4.70 |
| Uncompensated | 4.48 | 0.90 | 0.75 | 6.11 |

The compensation with its trim takes 1.5 degrees off at tt and 2.3 degrees at ff_cold in the
model. On the transistors, the gates' common mode at 2f0 is returned to VSS through the centre
tap of the gate winding, and without that path AM-PM at ff_cold was 7.91 degrees
(runs/ampm/attempt_5.md). The AM-PM sweep over the V_PP codes in runs/vpp_ampm.md is of the
design before the centre tap and was not rerun.

At tt the model agrees with the transistor staircase within 0.35 dB of gain and 0.66 degrees of
AM-PM over the six staircase levels (limits 0.5 dB and 1.5 degrees, agreement bench).

## Power control

| ATT[1:0] | Nominal (dB) | tt (dB) | Largest step error, any corner (dB) |
|---|---|---|---|
| 0 | 0 | reference | |
| 1 | 3 | 3.00 | 0.07 |
| 2 | 6 | 5.99 | 0.07 |
| 3 | 9 | 8.99 | 0.13 |

S11 is at most -12.3 dB (ff_cold) and mu at least 1.0015 in every state at every corner (the
mu sweep of the attenuator bench takes every third frequency of the sparam bench). From the
model, the attenuator states change AM-PM by less than 0.2 degrees at every corner, so it is
2.96 to 3.05 degrees at tt and 3.84 to 3.88 degrees at ff_cold.

## Figures not met

Every row of signoff/pending is listed, with what the sign-off run printed for it. Stretch rows
(Psat, the model's AM-PM and the peak device voltages) are printed and gate nothing.

<!-- BEGIN NOT MET: generated by make datasheet (amiphase/datasheet.py) from signoff/pending and the run's report -->
<!-- END NOT MET -->

## Curves

The plots are generated by `make datasheet`, from the make target's own runs at commit a8964ad,
before the gate centre tap and the 1 pF drain caps, and were not regenerated since.
The transistor points are staircase levels on the extracted core, and the lines are the model.

![Output power and gain at tt](datasheet/pout_gain.png)

![PAE at tt](datasheet/pae.png)

![AM-PM at tt, trimmed, untrimmed and uncompensated](datasheet/ampm.png)

![OP1dB against supply and temperature at the tt process, model](datasheet/op1db_supply_temp.png)

![S11 and mu against frequency at the four corners](datasheet/s11_mu.png)

## Layout

pa_core is drawn by layout/pa_core.py from the kit's PCells, 153 um by 158 um. The halves are
interleaved column by column about one centroid, with the replica and the sense device in the
centre, each between dummies, and p-tap rings around each half, the replica and the PMOS
n-well. It is clean in the kit's KLayout DRC and matches its schematic in LVS.

![pa_core layout](pa_core_layout.png)
