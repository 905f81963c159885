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
                                   ▲                            vpp_gen (drawn; rppd string, 3-bit taps) ──► VPP
                 IREF ──► bias_dac (drawn; 4-bit, rppd feed to INP/INN)   ▲    ▲
                 BIAS[3:0] ──┘   ▲                              VPPSEL[2:0]    EN
                                 EN (power-down: mirror off, gates to VSS, string open)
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
| EN | input | CMOS, VDD referred | high for transmit, low for power-down |

Every code pin is static, and EN switches only between transmit slots. The complements of the code bits come from inverters inside the IP,
so it has no clock and no logic that acts during transmission.

## Operation

The stage idles at 8 mA, 4 mA a side, with the common-source devices near weak inversion. Under
drive the current rises in class AB. The output network presents about 80 ohm (drain_z bench) to each
drain at 2.44 GHz, and a reactive second harmonic set by the drain capacitors and the trap in
the centre-tap feed. The cascode gates sit at VDD through casc_bias. The gate capacitance of the
common-source device rises as the gate swings into strong inversion, while the compensation PMOS
on the same gate loses capacitance over the swing by an amount that V_PP sets.

VDD carries up to about 25 mA of DC and envelope current, so the IP holds its own decoupling: 47
pF of damped cap_cmim at the centre-tap feed and 7.8 pF at each bias block. Every figure here is
simulated with VDD fed through a model of the PA regulator, 1.34 ohm above a 3 MHz loop with 40
pF at its output and 1 nH of routing to the pin (runs/supply.md). The regulator's droop under
drive costs about 0.15 dB of OP1dB against an ideal supply.

EN low powers the IP down between transmit slots. The bias DAC's reference is opened at the IREF
pin and its mirror line pulled to VDD, GREP is pulled to VSS, so the RF gates discharge through
their 10 kohm feeds, and the V_PP string is opened at its top. No other path from VDD carries
current once the core is off. The supply current falls under 10 uA within 0.12 us of EN falling,
and after EN rises the idle current comes within 5 % of its settled value in at most 0.69 us
(ss_cold), in the enable bench of the sign-off run of commit c55ba00 on the extracted pa_core,
bias_dac and vpp_gen. The trimmed codes stay applied through the off period. With fast
transistors at 85 C and 1.35 V the supply current with EN low exceeds 1 uA, because the cascode
gates stay at VDD and the common-source devices leak.

![Supply current through power-down at the four corners](datasheet/enable.png)

Currents under 1 nA are drawn on the plot's floor, among them the short reversal while the
decoupling gives back its charge after EN falls.

The attenuator is a 50 ohm pi section per bit, each with a bypass switch across its series arm.
In its 0 dB state it cost 0.45 dB of gain at tt in the CI run of commit 5ce694b, on the design of
that time, and every row of the electrical
characteristics is measured in that state.

## Trim

The tester trims each part at 27 C and 1.275 V:

1. With IREF at 10 uA, the bias DAC is searched by bisection for the idle current nearest 8 mA,
   and the neighbouring codes are checked. That code is BIAS[3:0].
2. With that bias code, VPPSEL steps up from 0. The first code at which ISENSE passes 1 uA is the
   sensed code, which tracks Vth,n + |Vth,p| of the part.
3. The bias code and the sensed code are stored with the part.

The DAC's current enters the replica's cascode drain, and the replica's gate (GREP) taps a
divider that holds that drain at 1.6 times GREP, so the replica's drain follows the main
common-source drains over supply and temperature and the trimmed idle current holds away from
the tester condition. With fast transistors and passives at 1.35 V and 85 C it is 0.7 % over 8 mA
(trim bench, runs/replica_drain/).

In use the radio applies the stored bias code. For VPPSEL it applies the entry of the V_PP table
(amiphase/vpp_table.csv) for the sensed code at its present supply and temperature. The table is
generated from the model by `make vpp-table`, and holds the code of least model AM-PM for every
process, supply (1.2, 1.275, 1.35 V) and temperature (-40, 27, 85 C) of its grid.

The codes and idle currents below are from the trim bench of the sign-off run of commit c55ba00,
on the extracted pa_core, bias_dac and vpp_gen.

| Corner | Bias code | Idle current at the corner (mA) | Sensed code | V_PP code applied |
|---|---|---|---|---|
| tt | 7 | 8.17 | 2 | 2 |
| ss_hot | 7 | 7.94 | 4 | 4 |
| ss_cold | 7 | 7.71 | 4 | 6 |
| ff_cold | 6 | 7.79 | 1 | 0 |

## Electrical characteristics

Every figure below is from the sign-off run of commit c55ba00 (`signoff run
signoff/amiphase.toml`), with VDD fed through the regulator model of bench/pins.inc. Transistor
figures are simulated on the extracted layouts of pa_core, bias_dac and vpp_gen with the other
blocks as schematics. Model figures come from amiphase/model.py, whose
tables are simulated on the same view in the same run. The corners are tt (1.275 V, 27 C), ss_hot
(1.2 V, 85 C), ss_cold (1.2 V, -40 C) and ff_cold (1.35 V, -40 C), with the passives moved with
the process. Figures in bold miss the specification.

| Parameter | Limit | Source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| OP1dB into 50 ohm (dBm) | at least 7 | transistors | 9.41 | **4.62** | **5.05** | 11.44 |
| Small-signal gain (dB) | at least 10 | transistors | 16.42 | 15.42 | 17.27 | 16.62 |
| PAE at OP1dB (%) | at least 15 | transistors | 36.2 | 19.0 | 21.5 | 44.0 |
| AM-PM to OP1dB, after trim (deg) | at most 5 | transistors | 2.29 | 0.96 | 0.33 | 4.14 |
| mu, least from 0.1 to 10 GHz | above 1 | transistors | 1.094 | 1.086 | 1.087 | 1.101 |
| mu, least from 0.5 to 10 GHz | at least 1.05 | transistors | 1.094 | 1.086 | 1.087 | 1.101 |
| S11 at 2.44 GHz (dB) | at most -7 | transistors | -7.95 | -8.28 | -9.19 | -7.74 |
| S11 at 2.44 GHz, kit's pre-layout estimate restored (dB) | at most -7 | transistors | -9.60 | -8.85 | -7.87 | -9.17 |
| S21 at 2.44 GHz, kit's pre-layout estimate restored (dB) | at least 10 | transistors | 11.76 | 10.11 | 11.41 | 12.42 |
| DC power at OP1dB (mW) | at most 35 at tt | transistors | 23.5 | 14.8 | 14.8 | 30.9 |
| Quiescent current error after trim (%) | at most 10 | transistors | 2.1 | 0.8 | 3.6 | 2.6 |
| Supply current with EN low (uA) | at most 1 | transistors | 0.092 | 0.094 | 0.013 | 0.122 |
| EN rising to idle current within 5 % (us) | at most 2 | transistors | 0.47 | 0.62 | 0.69 | 0.38 |
| EN falling to supply current under 10 uA (us) | at most 2 | transistors | 0.089 | 0.111 | 0.064 | 0.064 |
| Isolation with EN low, S21 on less S21 off (dB) | at least 20 | transistors | 63.2 | 59.1 | 60.9 | 68.3 |
| Psat, top staircase level (dBm) | stretch, at least 10 | transistors | 10.17 | **7.42** | **8.45** | 11.51 |
| AM-PM after trim (deg) | stretch, at most 3 | model | 1.96 | 0.50 | 0.33 | **4.03** |
| Peak thick-oxide voltage up to -4 dBm available (top staircase level) (V) | stretch, at most 3.3 | transistors | 1.66 | 1.42 | 1.55 | 1.83 |
| Peak thin-oxide voltage up to -4 dBm available (top staircase level) (V) | stretch, at most 1.65 | transistors | 0.88 | 0.92 | 1.00 | 0.83 |
| Output noise floor (dBm/Hz) | reported | transistors, .noise | -153.5 | -153.7 | -154.0 | -154.1 |
| Output noise floor (dBm/Hz) | reported | model | -154.0 | -154.2 | -154.5 | -154.7 |

Larger drive is not covered. Well past compression the thin-oxide devices exceed their 1.65 V
rating with fast transistors at 1.35 V and 85 C.

The idle current imbalance between the halves is at most 3.4 % over 30 fixed-seed mismatch
samples at tt (limit 10 %). The least real part of the common-mode impedance at the gates,
cascode nodes and drains is 0.33 ohm (ss_cold), so no common-mode resonance is undamped. One half's
idle current matches 8 times the replica's within 3.64 % at every corner on the extracted core
(limit 5 %, signoff/pa_core.toml in the same run).

## AM-PM and its compensation

The model prints AM-PM with the trimmed V_PP code, with the code left at its reset value 0
(untrimmed), and with each compensation PMOS replaced by a fixed capacitance equal to its
small-signal value at the bias point (uncompensated, so that the tuning is unchanged).

| AM-PM to OP1dB, model (deg) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trimmed | 1.96 | 0.50 | 0.33 | 4.03 |
| Untrimmed (V_PP code 0) | 2.68 | 1.14 | 1.23 | 4.03 |
| Uncompensated | 2.74 | 1.16 | 1.23 | 4.25 |

In the model the compensation with its trim takes 0.77 degrees off at tt and 0.22 degrees at
ff_cold, where the table applies code 0, the reset value. On the transistors at ff_cold, with the
trimmed bias code 6, V_PP codes 0 and 1 read 4.15 and 4.79 degrees (the staircase with the
applied code stepped, commit 9e2234e, runs/ampm/drawn_cells.md). runs/vpp_ampm.md holds the sweep
over all eight codes on commit 8015448, before the DAC, the replica's level shift and the table
changed. The gates' common mode at 2f0 is returned
to VSS through the centre tap of the gate winding, and without that path AM-PM at ff_cold was
7.91 degrees (runs/ampm/attempt_5.md).

At tt the model agrees with the transistor staircase within 0.26 dB of gain and 0.91 degrees of
AM-PM over the six staircase levels (limits 0.5 dB and 1.5 degrees, agreement bench). Its supply
current is up to 9.3 % low, and its PAE at OP1dB agrees within 0.42 points.

## Power control

| ATT[1:0] | Nominal (dB) | tt (dB) | Largest step error, any corner (dB) |
|---|---|---|---|
| 0 | 0 | reference | |
| 1 | 3 | 3.05 | 0.24 |
| 2 | 6 | 6.01 | 0.19 |
| 3 | 9 | 9.05 | 0.37 |

S11 is at most -7.74 dB (ff_cold, 0 dB state) and mu at least 1.086 in every state at every corner
(the mu sweep of the attenuator bench takes every third frequency of the sparam bench). From the
model on its 1 dB sweep, the attenuator states change AM-PM by at most 0.11 degrees at any
corner, so it is 1.96 to 2.03 degrees at tt and 3.96 to 3.97 degrees at ff_cold. On the
transistors at ff_cold the 3, 6 and 9 dB states read 4.03 to 4.06 degrees against 4.16 in the 0 dB
state in `make margins` on commit 8015448 (runs/ampm/attenuator.md), before the DAC units, the
replica's level shift and the V_PP table changed; those cases were not rerun on this design.

## Figures not met

Every row of signoff/pending is listed, with what the sign-off run printed for it. Stretch rows
(Psat, the model's AM-PM and the peak device voltages) are printed and gate nothing.

<!-- BEGIN NOT MET: generated by make datasheet (amiphase/datasheet.py) from signoff/pending and the run's report -->
| Item | In the sign-off run | Reason and best figure |
|---|---|---|
| amiphase:spec:model_supply | fail: 9.2772 % (at most 5) at tt | 9.28 % at tt against 5 (sign-off run of commit c55ba00, agreement bench): the model's supply current is low under drive, about 9 % at the top staircase level, because the harmonic balance's dynamic admittance terms carry a DC part at the cascode (doc/failures.md); the model's PAE at OP1dB agrees within 0.42 points |
| amiphase:spec:op1db | fail: 4.6226 dBm (at least 7) at ss_hot; 4 values from 4.6226 to 11.437, 2 outside | out of reach: worst 4.62 dBm at ss_hot (5.05 ss_cold, 9.41 tt, 11.44 ff_cold, sign-off run of commit c55ba00) against 7. With the cascode gate at VDD the slow corners idle the cascode node near 0.29 V and it falls to 0.1 V under drive, so the common-source device leaves saturation at the current peak; seven recorded attempts in runs/op1db/, the last a higher load line that moved the slow corners by 0.36 dB at most |
| ampm_model_stretch | project row, not judged by signoff | stretch row ampm_model: 4.03 deg at ff_cold against 3 (1.96 tt, 0.50 ss_hot, 0.33 ss_cold, sign-off run of commit c55ba00); printed, gates nothing |
| psat_stretch | project row, not judged by signoff | stretch row psat: 7.42 dBm at ss_hot, 8.45 ss_cold against 10 (10.17 tt, 11.51 ff_cold, sign-off run of commit c55ba00); printed, gates nothing |
| vpp_alignment | project row, not judged by signoff | at the sf and fs crossings the applied V_PP code lies 4 taps from the tap of flattest gate C(V), and 7 taps at ff_hot_high, against half a tap (make crossings on commit c55ba00, runs/crossings.md); the table targets the least AM-PM, which on the RF device view lies several taps from the flattest C(V) |
| crossing_s11 | project row, not judged by signoff | S11 at 2.44 GHz misses -7 dB at two crossings: -6.72 dB at ss_rc_fast (ss with fast passives, 1.2 V, 85 C) and -6.96 dB at ff_hot_high (ff, fast passives, 1.35 V, 85 C), while ff_hot reads -7.16 dB (attenuator bench in its 0 dB state, make crossings on commit c55ba00, runs/crossings.md); the input network is centred between the extracted core and the kit's pre-layout estimate, which leaves 0.74 dB of S11 margin at the locked corners in the sign-off run of commit c55ba00 (runs/centring/) |
| ampm_bias_step | project row, not judged by signoff | AM-PM at ff_cold with the trimmed bias code forced one step down (code 5 for 6, levels 3 dB up so that compression is bracketed) reads 5.15 deg against 5, while one bias step up reads 4.36 deg and the V_PP code one step up 4.79 deg; code 0, the table's, has none below (commit 9e2234e, three drawn cells, runs/ampm/drawn_cells.md). Ten mismatch samples trim to codes 6 or 7 and stay within 4.40 deg. The ss_hot cases were not rerun on this design. Three recorded tries on an earlier design, where the bias step down also missed (runs/ampm/attempt_6.md to attempt_8.md): the gate common-mode pair at 15 pF, kept; drain caps at 1.2 pF, worse; drain caps at 0.79 pF, 4.91 deg but in-band mu 1.046, reverted |
| vpp_table_temperature_order | project row, not judged by signoff | listed test miss (tests/test_trim_table.py): the V_PP table from the model (make vpp-table on commit 9e2234e) is not ordered in temperature at one entry. Sensed code 1 at 1.35 V gets codes 0, 1 and 0 at -40, 27 and 85 C, where colder parts should need no lower a code. The model's AM-PM against the code at ff, 1.35 V, -40 C is not monotonic (3.95 deg at code 0, 4.58 at 1, 4.05 at 2, amiphase/vpp_table_runs.csv), so the least lands on code 0; every other sensed code and supply is ordered |
| staircase_cpu | project row, not judged by signoff | the staircase with its trim took 281.3 to 291.8 CPU-s and the model 84.0 to 91.5 s at the four corners in the sign-off run of commit c55ba00, against the 3 CPU-minute and 1 CPU-minute budgets, on an extracted netlist with the same devices and capacitors as in the sign-off run of commit 9e2234e, which took 148.3 to 152.0 s and 50.5 to 55.8 s; every bench took 1.6 to 2.1 times as long on this machine, and the figure moved by a third with the load before: 179.1 to 183.8 s (staircase) and up to 61.4 s (model) in the sign-off run of commit 35554a0, and 196.3 to 204.9 s and 60.6 to 61.2 s in the CI run of commit 8b8b1ff (runs/budgets.md). It stays listed until a CI run holds it. Drawing bias_dac and vpp_gen added about 35 s, 0.4 CPU-s for each extracted device |
| lvs_finger_geometry | project row, not judged by signoff | tool: LVS (netgen through signoff) compares each net's total W and L with parallel fingers merged, not the finger width, the finger count or rfmode; a replica written as 4 x 10 um against a drawn 1 x 40 um passed. layout/pa_core.py reads w, l, ng and rfmode of every MOS and w and l of every cap_cmim from netlist/pa_core.spice and stops on a difference. It does not compare resistor bodies either, so layout/vpp_gen.py pairs every MOS (gate, strips, w, l, ng), every rppd unit (nets, w, l) and every cap_cmim with netlist/vpp_gen.spice in the same way, and layout/bias_dac.py sums every drawn MOS finger, rppd segment and cap_cmim by instance against netlist/bias_dac.spice (model, gate, finger width, length, fingers) and writes no GDS on a difference |
| metal_nofill | project row, not judged by signoff | tool: signoff's extraction (Magic with the kit's technology) reads the metal no-fill layers (Metal1.nofill 8/23 to TopMetal2.nofill 134/23) as obstructions that shield the wiring from the substrate. Over pa_core they took the extracted wiring from 1338 to 241 fF with DRC and LVS still passing, and Activ.nofill and GatPoly.nofill over the devices opened every gate in LVS. pa_core carries NoMetFiller (160/0) for the metals, which the kit's Metal and TopMetal fill scripts honour, and Activ.nofill and GatPoly.nofill with holes around the other layer's own shapes |
| prelayout_view | project row, not judged by signoff | tool: signoff simulates the extracted pa_core with pre_layout = 0, which drops the kit's estimate of the capacitance next to each gate, and Magic adds back only the wiring it sees. Per finger at tt (bench device_cap, commit 3cfa3e4) the estimate is 17.6 fF of gate capacitance on a 40/0.13 um sg13_lv_nmos (55.0 against 37.4 fF) and 19.0 fF of gate-drain capacitance on a 50/0.45 um sg13_hv_nmos (28.9 against 9.9 fF), against 8.8 fF and 1.3 fF of extracted wiring (runs/device_capacitance.md). The rows s11_prelayout, gain_prelayout and mu_prelayout stand in, on the extracted netlist with pre_layout = 1 restored: worst -7.87 dB (ss_cold), 10.11 dB (ss_hot) and 1.092 (ss_hot) in the sign-off run of commit c55ba00 |
| amiphase:faults:en_feed_switch | fail: no item of spec:idd_off went from pass to fail; see build/signoff/amiphase/faults/en_feed_switch | not caught: with the GREP pull-down left out, the gates still discharge through the 22.5 kohm bleed of the replica's level shift when EN is low, so idd_off reads 0.094, 0.098, 0.015 and 0.123 uA at tt, ss_hot, ss_cold and ff_cold and t_off at most 0.47 us, inside its 2 us row (fault check of the sign-off run of commit c55ba00). The switch is kept for the faster turn-off |
| amiphase:faults:output_cap_decimal | fail: no item of spec:gain went from pass to fail (error gain: 3 of 4 runs gave no value: at tt, the command of bench staircase exited with 1: staircase failed: lowest level -40.00 dBm lies 8.30 dB under the input compression point -31.71 dBm, less than 20 dB; see build/signoff/amiphase/faults/output_cap_decimal/run/spec/staircase/tt/command.log); see build/signoff/amiphase/faults/output_cap_decimal | not caught: with the output series capacitor a hundredth of its size the stage compresses at -31.7 dBm input at tt, 8.3 dB over the lowest staircase level, so the staircase refuses three of the four corners and spec:gain has no value there (sign-off run of commit c55ba00). The fault primary_loss_q1 is caught by spec:function_tt instead |
<!-- END NOT MET -->

## Curves

The plots are generated by `make datasheet` (SIGNOFF_RUN set to the run folder of the sign-off
run of commit c55ba00). The staircase, model, S-parameter and power-down curves come from that
run, and the OP1dB grid from the make target's own model runs on the same tree; each plot's
footer names its run. The transistor points are staircase levels on the extracted pa_core,
bias_dac and vpp_gen, and the lines are the model.

![Output power and gain at tt](datasheet/pout_gain.png)

![PAE at tt](datasheet/pae.png)

![AM-PM at tt, trimmed, untrimmed and uncompensated](datasheet/ampm.png)

![OP1dB against supply and temperature at the tt process, model](datasheet/op1db_supply_temp.png)

![S11 and mu against frequency at the four corners](datasheet/s11_mu.png)

## Layout

pa_core is drawn by layout/pa_core.py from the kit's PCells, 153 um by 158 um. The halves are
interleaved column by column about one centroid, with the replica and the sense device in the
centre, each between dummies, and p-tap rings around every column, the replica and the PMOS
n-well, so that no part of an NMOS lies more than 20 um from a substrate tie. It is clean in the
kit's KLayout DRC and in the project's latch-up check, and matches its schematic in LVS.

![pa_core layout](pa_core_layout.png)

bias_dac is drawn by layout/bias_dac.py, 138 um by 151 um. Its 49 mirror fingers sit in a 7 x 7
grid about one centroid inside a ring of dummies, the two gate feeds are interleaved segments
between dummies, and the replica's level shift is a row of eight equal rppd units between
dummies. vpp_gen is drawn by layout/vpp_gen.py, 209 um by 106 um, with the string in one
row between dummy units, the tap selectors beside their taps and the bypass beside the V_PP line.
Both are clean in DRC, match their schematics in LVS, and meet their own rows on their extracted
netlists: DNL at most 0.5 LSB and every V_PP tap step within 10 % of the string's ideal step.

![bias_dac layout](bias_dac_layout.png)

![vpp_gen layout](vpp_gen_layout.png)
