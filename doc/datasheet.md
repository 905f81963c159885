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
drive the current rises in class AB. The output network presents about 80 ohm (drain_z bench) to each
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
| tt | 5 | 7.80 | 2 | 2 |
| ss_hot | 6 | 8.02 | 4 | 4 |
| ss_cold | 6 | 8.05 | 4 | 7 |
| ff_cold | 4 | 7.81 | 1 | 0 |

## Electrical characteristics

Every figure below is from the CI run of commit 97d6b36 (`bash .ci/run`, which runs `signoff
run` on signoff/amiphase.toml). Transistor figures are simulated on the extracted layout of
pa_core with the other blocks as schematics. Model figures come from amiphase/model.py, whose
tables are simulated on the same view in the same run. The corners are tt (1.275 V, 27 C), ss_hot
(1.2 V, 85 C), ss_cold (1.2 V, -40 C) and ff_cold (1.35 V, -40 C), with the passives moved with
the process. Figures in bold miss the specification.

| Parameter | Limit | Source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| OP1dB into 50 ohm (dBm) | at least 7 | transistors | 9.67 | **4.70** | **4.94** | 11.63 |
| Small-signal gain (dB) | at least 10 | transistors | 16.16 | 15.67 | 17.76 | 16.72 |
| PAE at OP1dB (%) | at least 15 | transistors | 37.4 | 19.2 | 20.9 | 45.1 |
| AM-PM to OP1dB, after trim (deg) | at most 5 | transistors | 2.82 | 0.55 | 0.38 | 4.28 |
| mu, least from 0.1 to 10 GHz | above 1 | transistors | 1.0018 | 1.0022 | 1.0022 | 1.0015 |
| S11 at 2.44 GHz (dB) | at most -7 | transistors | -7.59 | -7.87 | -9.19 | -7.56 |
| S11 at 2.44 GHz, kit's pre-layout estimate restored (dB) | at most -7 | transistors | -9.45 | -8.39 | -7.14 | -9.11 |
| S21 at 2.44 GHz, kit's pre-layout estimate restored (dB) | at least 10 | transistors | 11.54 | 10.35 | 11.62 | 12.57 |
| DC power at OP1dB (mW) | at most 35 at tt | transistors | 24.2 | 14.9 | 14.8 | 31.5 |
| Quiescent current error after trim (%) | at most 10 | transistors | 2.5 | 0.2 | 0.6 | 2.4 |
| Psat, top staircase level (dBm) | stretch, at least 10 | transistors | 10.26 | **7.56** | **8.63** | 11.66 |
| AM-PM after trim (deg) | stretch, at most 3 | model | 2.29 | 0.36 | 0.38 | **4.12** |
| Peak thick-oxide voltage (V) | stretch, at most 3.3 | transistors | 1.68 | 1.44 | 1.57 | 1.85 |
| Peak thin-oxide voltage (V) | stretch, at most 1.65 | transistors | 0.88 | 0.93 | 1.01 | 0.84 |
| Output noise floor (dBm/Hz) | reported | transistors, .noise | -153.7 | -153.6 | -153.6 | -154.1 |
| Output noise floor (dBm/Hz) | reported | model | -154.2 | -154.0 | -154.0 | -154.6 |

The idle current imbalance between the halves is at most 4.1 % over 30 fixed-seed mismatch
samples at tt (limit 10 %). The least real part of the common-mode impedance at the gates,
cascode nodes and drains is 0.33 ohm (ss_cold), so no common-mode resonance is undamped. One half's
idle current matches 8 times the replica's within 3.93 % at every corner on the extracted core
(limit 5 %, signoff/pa_core.toml in the same run).

## AM-PM and its compensation

The model prints AM-PM with the trimmed V_PP code, with the code left at its reset value 0
(untrimmed), and with each compensation PMOS replaced by a fixed capacitance equal to its
small-signal value at the bias point (uncompensated, so that the tuning is unchanged).

| AM-PM to OP1dB, model (deg) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trimmed | 2.29 | 0.36 | 0.38 | 4.12 |
| Untrimmed (V_PP code 0) | 3.08 | 0.78 | 0.56 | 4.12 |
| Uncompensated | 3.17 | 0.79 | 0.58 | 4.30 |

In the model the compensation with its trim takes 0.9 degrees off at tt and 0.2 degrees at
ff_cold, where the table applies code 0. On the transistors AM-PM over the eight V_PP codes
spans 2.74 to 4.88 degrees at tt and 4.01 to 6.00 degrees at ff_cold, and the applied code lies
within 0.27 degrees of the least (runs/vpp_ampm.md). The gates' common mode at 2f0 is returned
to VSS through the centre tap of the gate winding, and without that path AM-PM at ff_cold was
7.91 degrees (runs/ampm/attempt_5.md).

At tt the model agrees with the transistor staircase within 0.31 dB of gain and 1.02 degrees of
AM-PM over the six staircase levels (limits 0.5 dB and 1.5 degrees, agreement bench). Its supply
current is 9.7 % low at the top level, and its PAE at OP1dB agrees within 0.1 points.

## Power control

| ATT[1:0] | Nominal (dB) | tt (dB) | Largest step error, any corner (dB) |
|---|---|---|---|
| 0 | 0 | reference | |
| 1 | 3 | 3.05 | 0.26 |
| 2 | 6 | 6.01 | 0.20 |
| 3 | 9 | 9.06 | 0.38 |

S11 is at most -7.56 dB (ff_cold, 0 dB state) and mu at least 1.0015 in every state at every
corner (the mu sweep of the attenuator bench takes every third frequency of the sparam bench).
From the model on its 1 dB sweep, the attenuator states change AM-PM by less than 0.1 degrees at
every corner, so it is 2.29 to 2.38 degrees at tt and 3.99 to 4.03 degrees at ff_cold.

## Figures not met

Every row of signoff/pending is listed, with what the sign-off run printed for it. Stretch rows
(Psat, the model's AM-PM and the peak device voltages) are printed and gate nothing.

<!-- BEGIN NOT MET: generated by make datasheet (amiphase/datasheet.py) from signoff/pending and the run's report -->
| Item | In the sign-off run | Reason and best figure |
|---|---|---|
| amiphase:spec:model_supply | fail: 9.7387 % (at most 5) at tt | 9.74 % at tt against 5 (sign-off run of commit bd02dc7, agreement bench): the model's supply current is low under drive, 10 % at the top staircase level, because the harmonic balance's dynamic admittance terms carry a DC part at the cascode (doc/failures.md); the model's PAE at OP1dB agrees within 0.08 points |
| amiphase:spec:op1db | fail: 4.698 dBm (at least 7) at ss_hot; 4 values from 4.698 to 11.625, 2 outside | out of reach: worst 4.70 dBm at ss_hot (4.94 ss_cold, 9.67 tt, 11.63 ff_cold, sign-off run of commit bd02dc7) against 7. With the cascode gate at VDD the slow corners idle the cascode node near 0.29 V and it falls to 0.1 V under drive, so the common-source device leaves saturation at the current peak; six recorded attempts in runs/op1db/ |
| ampm_model_stretch | project row, not judged by signoff | stretch row ampm_model: 4.12 deg at ff_cold against 3 (2.29 tt, 0.36 ss_hot, 0.38 ss_cold, sign-off run of commit bd02dc7); printed, gates nothing |
| psat_stretch | project row, not judged by signoff | stretch row psat: 7.56 dBm at ss_hot, 8.63 ss_cold against 10 (10.26 tt, 11.66 ff_cold, sign-off run of commit bd02dc7); printed, gates nothing |
| vpp_alignment | project row, not judged by signoff | at the sf and fs crossings the applied V_PP code lies 5 and 4 taps from the tap of flattest gate C(V), against half a tap (make crossings on commit bd02dc7, runs/crossings.md); the table targets the least AM-PM, which on the RF device view lies several taps from the flattest C(V) |
| crossing_s11 | project row, not judged by signoff | S11 at 2.44 GHz misses -7 dB at two crossings: -6.99 dB at ff_hot (ff, 1.2 V, 85 C) and -6.59 dB at ss_rc_fast (ss with fast passives, 1.2 V, 85 C) (make crossings on commit bd02dc7, runs/crossings.md); the input network is centred between the extracted core and the kit's pre-layout estimate, which leaves 0.56 dB of S11 margin at the locked corners (runs/centring/) |
| vpp_table_temperature_order | project row, not judged by signoff | listed test miss (tests/test_trim_table.py): the V_PP table from the model (make vpp-table on commit bd02dc7) gives a higher code at 85 C than at 27 C at 1.35 V for sensed codes 0 and 1 (6 against 0, and 7 against 1), where the model's AM-PM at the fast process, 1.35 V and 85 C spans only 0.63 deg over the eight codes and is least at code 7, so hotter parts do not always get a V_PP code no higher than colder ones |
| lvs_finger_geometry | project row, not judged by signoff | tool: LVS (netgen through signoff) compares each net's total W and L with parallel fingers merged, not the finger width, the finger count or rfmode; a replica written as 4 x 10 um against a drawn 1 x 40 um passed. layout/pa_core.py reads w, l, ng and rfmode of every MOS and w and l of every cap_cmim from netlist/pa_core.spice and stops on a difference |
| metal_nofill | project row, not judged by signoff | tool: signoff's extraction (Magic with the kit's technology) reads the metal no-fill layers (Metal1.nofill 8/23 to TopMetal2.nofill 134/23) as obstructions that shield the wiring from the substrate. Over pa_core they took the extracted wiring from 1338 to 241 fF with DRC and LVS still passing, and Activ.nofill and GatPoly.nofill over the devices opened every gate in LVS. pa_core carries NoMetFiller (160/0) for the metals, which the kit's Metal and TopMetal fill scripts honour, and Activ.nofill and GatPoly.nofill with holes around the other layer's own shapes |
| prelayout_view | project row, not judged by signoff | tool: signoff simulates the extracted pa_core with pre_layout = 0, which drops the kit's estimate of the capacitance next to each gate, and Magic adds back only the wiring it sees. Per finger at tt (bench device_cap, commit 3cfa3e4) the estimate is 17.6 fF of gate capacitance on a 40/0.13 um sg13_lv_nmos (55.0 against 37.4 fF) and 19.0 fF of gate-drain capacitance on a 50/0.45 um sg13_hv_nmos (28.9 against 9.9 fF), against 8.8 fF and 1.3 fF of extracted wiring (runs/device_capacitance.md). The rows s11_prelayout, gain_prelayout and mu_prelayout stand in, on the extracted netlist with pre_layout = 1 restored: worst -7.14 dB (ss_cold), 10.35 dB (ss_hot) and 1.0015 (ff_cold) in the sign-off run of commit bd02dc7 |
| amiphase:faults:output_cap_decimal | fail: no item of spec:gain went from pass to fail (error gain: 3 of 4 runs gave no value: at tt, the command of bench staircase exited with 1: staircase failed: lowest level -40.00 dBm lies 6.47 dB under the input compression point -33.53 dBm, less than 20 dB; see build/signoff/amiphase/faults/output_cap_decimal/run/spec/staircase/tt/command.log); see build/signoff/amiphase/faults/output_cap_decimal | not caught: with the output series capacitor a hundredth of its size the stage compresses at -33.5 dBm input at tt, 6.47 dB over the lowest staircase level, so the staircase refuses three of the four corners and spec:gain has no value there (sign-off run of commit bd02dc7). The fault primary_loss_q1 is caught by spec:function_tt instead |
<!-- END NOT MET -->

## Curves

The plots are generated by `make datasheet` (SIGNOFF_RUN set to the run folder of the CI run of
commit 97d6b36). The staircase, model and S-parameter curves come from that run, and the OP1dB
grid from the make target's own model runs on the same tree; each plot's footer names its run.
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
