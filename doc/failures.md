# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures are from the
schematic unless the entry names the extracted core, in the benches named or in the development
runs of runs/op1db/ and runs/finger_view.md.

## Power stage compresses early with the cascode gate at VDD

The cascode decision run passed the plan's rule at ss_cold (the cascode node at 0.134 V at
20 mA with 1000 um of HV device), but the first-cut staircase compressed at 3.9 dBm at tt and
-2.2 dBm at ss_hot. At the current peak the cascode node falls to 0.15 V (tt) while the
common-source gate is near 0.9 V, so the common-source device is in triode and its gm collapses.
The 0.1 V rule only says that the peak current passes, not that the common-source device stays
in saturation. Wider HV devices (1.5 to 3 mm), wider common-source devices (175 to 350 um) and
loads from 70 to 280 ohm were all simulated at tt and ss_hot. None reached 7 dBm at ss_hot (best
-0.1 dBm), because the slow corners idle the cascode node at 0.29 to 0.31 V. The cascode gate
must rise above VDD at the current peak, which leads to the bootstrapped cascode.

## Replica ratio off by 16 %

A 1.75 um replica (1/100 of 175 um) gave a mirror ratio of 116, because a single narrow finger
carries 13 % less current per micron than the 3.5 um fingers of the power stage. The replica was
widened until 40 uA gives 8 mA at tt.

## Trim transient stopped at one bias code

At ss_hot the trim's idle transient at 27 C stopped at its first step with 'timestep too small'
on a code pin, at bias code 9 only. The pin node sees only gate capacitance behind 1 kohm. A
1 Tohm shunt on every node (`.option rshunt=1e12` in bench/pins.inc) removed it without moving
any current by more than 1 pA.

## Sense current crossed at the end code

With the sense threshold at 0.1 of IREF, the slow corners of the first cut crossed at the top
V_PP code, so the true crossing could lie beyond the range. The threshold went to 0.03 of
IREF. The resized core has a sense PMOS of half the width, and at 0.03 the fast corner then
crossed at code 0. The threshold is back at 0.1 of IREF (1 uA), which falls between taps at
every corner (tt code 3, ss code 6, ff code 1).

## V_PP table column from a flat minimum

The first table took the code for -40 and 85 C from the flattest gate C(V) at each
temperature. With the smaller compensation PMOS that minimum is shallow (26.92 % against
26.93 % spread for two neighbouring taps at -40 C), so the column moved by two taps on a tie.
The temperature shift now comes from the sense crossing itself, which follows Vth,n + |Vth,p|,
and C(V) only sets the offset at 27 C.

## False operating point in development runs

Development staircases with an ideal bias current and some PMOS sizes settled on an operating
point with a gate at -2.5e17 V and 128 mA, with no error from ngspice. A nodeset on the gates
removed it there. The committed benches bias the gates through the DAC and its feed, and the
trim prints the idle current of every code, which shows such a point at once.

## V_PP switch wells

The plan put the PMOS n-wells at V_PP. For the tap switches that forward-biases every off switch
whose tap lies above V_PP, so the switch wells sit at VDD. The compensation and sense PMOS keep
their wells at V_PP.

## Wire loads instanced as capacitors

The estimated wire loads were first written as C elements of the kit's cparasitic, which is a
subcircuit, and ngspice stopped with 'unknown parameter'. They are X instances now.

## Staircase record cut short

The transient stopped at the printed stop time, which rounded 2 fs short of the end of the last
level, and the measurement refused the window. The transient now runs a quarter cycle past the
last level.

## Gain lost when the RF devices were described finger by finger

The sign-off simulates the drawn core one instance a finger. Described that way (10 fingers of
40 um per common-source side, 10 of 100 um per cascode, 6 of 40 um per compensation PMOS), the
committed networks gave 10.6 dB of gain at tt against 12.3 dB, and OP1dB fell from 5.8 to about
1 dBm. The single-finger instances carry the RF model's per-finger terms: about 27 % more gate
capacitance, which detuned the input resonator, and the gate resistance of each finger. The
networks were retuned and the fingers chosen again (runs/finger_view.md).

## Cascode gate resistance

With the cascode as 8 fingers of 125 um per side, the stage compressed near -3 dBm output at tt
and below -5 dBm at the slow corners. The HV gate poly has 20 ohm/sq on the RF view, so each
side's cascode gate sat behind tens of ohms and the cascode node carried signal (0.11 to
0.46 V at -18 dBm input at ss_hot). The plan's reasoning that a gate at RF ground allows wide
fingers holds only for the bus, not for the poly of each finger. The cascode is now 20 fingers
of 50 um, contacted at both ends in the layout (runs/op1db/attempt_6.md).

## AM-PM over 5 degrees at ff_cold

Once the cascode fingers were narrow, OP1dB at tt reached 7 dBm but AM-PM at ff_cold rose to
5.5 to 6.4 degrees, with the phase leading by up to 6 degrees just under compression. Every V_PP
code left it above 5.8 degrees. A smaller compensation PMOS (8 fingers of 20 um) with larger
neutralising capacitors (14.6 um squares) brought it to 4.5 degrees and costs about 1 dB of
OP1dB at tt.

## Replica cascode in triode at ff_cold

With one replica cascode finger at the same current density as the main cascode, the replica
ratio missed by 6.4 % at ff_cold (limit 5 %). The replica's diode connection puts its cascode's
drain at GREP, 0.46 V at ff_cold, only 49 mV above the replica's cascode node, so the replica
cascode ran in triode and the replica's common-source drain sat 80 mV under the main one. The
replica cascode now runs at half the main density (five fingers for one common-source finger),
which keeps it in saturation.

## Extracted core near oscillation

The first extracted core gained 4 dB more than its schematic, showed a negative common-mode
resistance at the gates (-8.4 ohm at ff_cold), and then, with the networks retuned, mu of 0.3
to 0.5 near 2.7 GHz and S22 above 0 dB. Two causes added up. The layout's interleaved Metal3
bands coupled the two cascode nodes by 425 fF, each drain to its own cascode node by 203 fF and
each drain to the other cascode node by 80 fF. And the extraction drops the kit's pre-layout
estimate, which lowers the common-source gate-drain capacitance, so the 260 fF neutralising
capacitors over-cancelled it. The straps were rebuilt column by column with the cascode node
local to each column and the drains lifted to the top metals (cascode nodes 14 fF apart, drain
to own cascode node 78 fF), and the neutralising capacitors were cut to 125 fF on the extracted
view (S12 -45 dB, mu above 1.05 in band).

## Schematic detuned once the networks moved to the extracted view

With the networks tuned on the extracted core, the schematic (kit's pre-layout estimate kept)
gives 11.4 dB and an S11 of -4.5 dB at tt, and its staircase does not reach compression by the
top level. The schematic is no longer the tuned view, so the crossings run on the extracted core
too (runs/extracted_vs_schematic.md).

## Shorter trim transients moved a code

Cutting the idle transients of the trim from 2 ns to 1 ns moved the bias code at ff_cold from 4
to 5 on the extracted core (CI runs of commits 380e08d and 8529451). There the tester-condition currents of codes 4 and 5 lie nearly equally far from 8 mA, so
a 0.3 % change in the reading decides the pick. The transients stay at 2 ns, and the trim saves
its time by bisecting the bias DAC instead of reading all sixteen codes.

## AM-PM at ff_cold from current expansion

At ff_cold the extracted core's phase leads by 8.3 degrees just under compression (CI run of
commit 8529451). The common-source devices sit near weak inversion at 4 mA a side, their current
expands by 1.1 dB with the drive, and the cascode node's phase follows it. Narrower
common-source fingers cure it (3.8 degrees at 25 um on an edited copy of the extracted netlist),
but the larger overdrive takes the common-source device out of saturation at ss_hot, whose input
compression fell from -14.4 to -23.8 dBm. The fingers stay at 40 um and the row stays open
(runs/ampm/).

## Model phase short by 3.8 degrees at compression

The first cut of the model (DC, f0 and 2f0, admittance tables interpolated linearly, both
cascode gates on one ideal source) lagged the transistor staircase by up to 3.8 degrees at tt as
the stage compressed (agreement bench at commit 9d1980b). The transistor waveforms carry 14 %
third harmonic at the cascode node at -4 dBm input, halving the gate step of the tables moved
the phase by 0.6 degrees, and VCASP carries 6 to 7 % of the cascode node's swing. The model now
solves up to 3f0, interpolates the admittances cubically and keeps casc_bias in the core tables
(1.24 degrees at tt, agreement bench at commit 4468b03).

## Attenuator switches on the RF device view

With rfmode = 1 on the attenuator switches the staircase at tt took 285 CPU-s against 179 s,
and a bypass switch of three or more fingers on one instance stopped the first transient step
(timestep too small). The quasi-static view differs by 0.02 dB of loss at 2.44 GHz, so the
switches use it. The attenuator bench sweeps mu at every third frequency of the sparam bench
(331 points), because 991 points over four states took 174 CPU-s at tt.

## AM-PM at ff_cold moved with the attenuator

With the attenuator in the RF path the source seen by the input network changed, and AM-PM at
ff_cold rose from 8.33 to 8.90 degrees at V_PP code 3 (edited copy of the extracted netlist,
staircase transient). The V_PP table from the model applies code 1 there, which gave 7.91
degrees in the same kind of run.

## V_PP table that the model does not reproduce at ss

The table generated from the model over bench/vpp_grid.toml gives code 4 at ss_hot and 6 at
ss_cold, but the model bench in CI, trimmed to those codes, picks 3 and 5 (CI run of commit
5ce694b). The model builds its gate tables at the applied code and shifts them for the others,
and at the ss corners its AM-PM spans only 0.4 to 2.9 degrees over the eight codes, so the least
code moves by a tap or two with the applied code. The transistors' AM-PM at the applied code lies
within 0.03 degrees of their best at ss_cold (runs/vpp_ampm.md). The vpp_table_match row stays
open at ss_hot and ss_cold.

## Gates left floating in common mode at 2f0

The gate winding ran from INP to INN with no centre tap, so the gates' common mode at 2f0 saw
only the device capacitance, 21 mV at -10 dBm input at ff_cold. Mixed with the expanding
common-source current it led the phase, and AM-PM at ff_cold was 7.91 degrees. The winding now
has a centre tap returned to VSS through 8 ohm and 10 pF, and the drain caps grew from 0.84 to
1 pF, which gave 4.79 and 4.47 degrees at V_PP codes 1 and 2 in development runs on the
extracted core (runs/ampm/attempt_5.md). A trap at the cascode nodes went the wrong way (8.7
degrees), since their own common mode at 2f0 works against the phase advance.

## V_PP table out of temperature order

Regenerated on the design with the gate centre tap, the table from the model gives a lower code
at 27 C than at 85 C at 1.2 V for sensed codes 4 to 7 (3 against 5 for sensed code 4), and the
pytest case that requires colder parts to get a code no lower than hotter ones failed in CI on
commit a0d7e42. At those corners the model's AM-PM spans under 2 degrees over the codes, so its
least code is decided by small differences. The case stays in as a listed miss, and the row
vpp_table_temperature_order stands in signoff/pending.

## Fault patch out of date

The planted fault output_cap_decimal did not apply after the output network's comment changed
(CI run of commit db6fe6b). Its context line was brought up to date.

## V_PP codes made from one shifted gate curve

The model simulated the compensated gate at the applied V_PP code only, on a 0.16 V grid, and
made the other codes by shifting that curve by the tap difference and resampling it. A shift of
one tap up and back at tt moved the gate admittance by 6e-5 S and the model's AM-PM at code 3
from 2.99 to 3.83 degrees, and the tables were built at the code that the committed table gave,
so each table depended on the last. The surfaces now come from the core without its
compensation PMOS, and the gate is simulated at every tap on a 0.04 V grid, where halving the
step moves no code's AM-PM by more than 0.008 degrees (runs/gate_grid.md).

## Model supply current low under drive

At tt the model's supply current was 10.6 % under the transistors' at the top staircase level
(19.03 against 21.29 mA, agreement bench). The harmonic balance adds each device's dynamic
admittance, taken at the instantaneous bias, to its DC table current. The product of that
admittance's real part with the swing has a DC part, and at the cascode, whose current gain at
f0 is 0.81, it takes 3.2 mA a side off the drain current at the top level. A pure transit delay
carries no DC. Leaving the dynamic terms out of the DC moved the error to +12.2 % and the top
level's phase from -3.95 to -8.74 degrees against -4.26 on the transistors, because the cascode
node's DC moves with it, and leaving them out of the drain alone gave +18.5 %. Neither went in.
The row model_supply stays open with its figure.

## No-fill layers read as layout by the extraction

The redraw first covered the cell with every no-fill layer of the kit (datatype 23). DRC stayed
clean, but LVS found 102 nets against 13. Magic reads Activ.nofill and GatPoly.nofill as
obstructions on its diffusion and poly plane, and they replaced every stretch of poly off the
diffusion and every source and drain strip they covered, which opened every gate. With those two
cut back around the other layer's own shapes LVS matched, but the extracted wiring came to 241 fF
against 1338 fF without any no-fill, because Magic reads the metal no-fill layers as shields
between the wiring and the substrate. The metals now take NoMetFiller (160/0), which the kit's
fill scripts honour as well, and the extracted wiring is 1338 fF again (commit a9ec922). A
passing LVS says nothing of the capacitance, so the wiring figure of pex is compared whenever
layers are added. The row metal_nofill in signoff/pending records the limitation.

## Replica cascode described off the RF view

The layout's new netlist check stopped on its first run: the five replica cascode fingers were
written without rfmode, but they share VCASP with the main cascode, and the extraction gives
rfmode = 1 to every device on a gate net that has it in the schematic. The extracted core had
simulated them on the RF view all along, and only the schematic differed. The netlist now gives
them rfmode = 1.

## Gate feeds through single vias

The tie row under the common-source row moved the lower gate feed of that row onto Metal3,
through one Via1 and one Via2 at each end. The extraction with resistance then gave 19.9 ohm from
INP to the common-source gates against 15.0 ohm before (Magic counts 9 ohm a cut). Every gate stub
and riser now has two cuts at each via level and the capacitor's top-plate stack a 2 x 2 array,
which gave 14.2 ohm to the gates, 6.7 ohm from VCASP to the cascode gates (9.4 before) and 18.9
ohm to the neutralising capacitor (39.1 before) (runs/extracted_vs_schematic.md). The sign-off
extracts capacitance only, so none of this shows in its figures.

## Outputs routed unequally

OUTN crossed under OUTP on a narrow TopMetal1 bridge and was labelled at the end away from two of
its three columns, which gave 3.46 ohm from its port to the drains against 2.24 ohm for OUTP.
Each output now has its own TopMetal2 track, OUTP low and OUTN high, labelled at mirror-image
ends, and the two differ by 1.5 % (2.22 and 2.25 ohm).

## Staircase CPU time with two dummies a side

With two dummies either side of the replica and the sense device the extracted core carried six
more devices, and the staircase at tt took 191 CPU-s against 172.7 CPU-s for the previous layout
in single runs on one machine, over its 180 s budget. Every dummy is a PSP instance that ngspice
evaluates at every step. One dummy a side keeps the shared diffusion and the main pitch on both
sides, and the run took 177.5 CPU-s (runs/budgets.md).

## Layout picture hidden by the no-fill layers

layout/plot.py loaded every layer of the GDS with default styles before adding its own list, so
the no-fill layers covered the whole picture. It now clears the defaults first.

## Staircase over its CPU budget at ss_cold and ff_cold

The staircase with its trim took 189.8 s at ss_cold and 181.3 s at ff_cold against 180 s (CI run
of commit 7bfdf52). Four fifths of it was the six-level transient, whose step truncation-error
control held near 2.6 ps against the 5.1 ps limit (22100 to 28200 time points, three Newton
iterations each), with all 4062 vectors saved. The trim's 2 ns idle transients spent most of
their points in the start-up kick. The six levels now run on the trapezoidal rule with the step
held at 1/80 cycle and only the read vectors saved, and the idle transients settle in fewer
points. The bench takes 99.9 to 108.1 s at the four corners (single runs at commit 41b28eb,
runs/budgets.md).

## AM-PM set by the step control

With the step left to truncation-error control the step shrank as the drive rose, so each level
carried its own integration phase error. At tt the top level's phase against the lowest read
-4.26 degrees against -5.81 on a step of 1/320 cycle, and AM-PM read 2.58 degrees against 2.26.
Held steps on Gear removed that but read AM-PM low at ff_cold by Gear's damping of the networks
(4.92, 5.00 and 5.04 degrees at 1/100, 1/160 and 1/320 cycle). The trapezoidal rule on a held
step of 1/80 cycle reads 2.26 degrees at tt and 5.01 at ff_cold, within 0.05 degrees of its own
run at 1/320 cycle (runs/budgets.md). AM-PM at ff_cold is therefore about 5.05 degrees, above
the 5 degree limit, and the 4.79 of the CI run of 7bfdf52 came from the step. The model's
agreement with the transistors at tt moves from 0.61 to 1.78 degrees at the top level (limit
1.5), because the transistor phases the model was compared with carried the same error.

## Idle current read inside the start-up ringing

The operating point leaves the RF devices' non-quasi-static nodes far from their transient
values, so each idle transient of the trim starts with a kick that rings for about 4 ns. The
2 ns transient averaged its last ns inside that ringing and read 0.07 to 0.11 % low against a
20 ns transient at every process. No code moved, but at ff_cold codes 4 and 5 lie 3.0 % under and
3.3 % over the target. The transients now last 3 ns with a 50 ps step limit and trtol at 30, and
take the time average of the last ns, which lies within 0.013 % of the 20 ns current
(development runs at every bias and V_PP code, runs/budgets.md).

## Truncation tolerance set after a transient

Setting trtol with the option command on a circuit that had already run a transient, with no
reload between, stopped the next idle transient at 0.13 ns with 'timestep too small'. Set after
the reload that every code change makes, it runs at every code and corner. Both transients of
the benches set their options after apply for that reason.

## Gate-drain capacitance read from the drain current

The first draft of the per-finger capacitance deck drove the gate and read Cgd and Cgs from the
drain and source currents, which gave 62.9 fF of Cgd and a negative Cgs on a 40 um
common-source finger at tt. On the RF view the channel current lags
the gate through the gate resistance, and its imaginary part lands in those currents. The
committed deck (bench/device_cap.sp) drives the drain and the source in turn and reads the gate
current (17.98 and 35.13 fF with the kit's estimate, runs/device_capacitance.md).

## Gate winding alone could not centre the match

Shortening the gate winding to resonate the gates between the extracted core and its pre-layout
stand-in left both views at -5.4 dB S11 at tt where they cross (runs/centring/attempt_1.md).
The stand-in's gates also carry about 1 mS more conductance a side, which the tap ratio has to
split. The tap was re-centred as well, to a 1.52 pF series and 0.80 pF shunt capacitor, with the
coupling to the primary at 0.674 (attempt 4).

## Centring at one corner cut the neutralisation

A search at tt alone matched both views to -9.9 dB by cutting the neutralising capacitors from
125 to 38 fF, and left the stand-in with 10.2 dB of gain at tt and under 10 dB at ss_hot
(attempt 2). The searches then ran over all four corners with the stand-in's gain bounded.

## Neutralisation moved towards the stand-in

At 135 fF the neutralising capacitors took the extracted core's mu near 2.8 GHz to 1.036 at
ss_hot, and at 152 fF under 1 (0.990), while the stand-in stayed stable (attempts 3 and 5). The
extracted view sets the upper bound, so the capacitors stay at 125 fF, the centre of the two
views' gate-drain capacitance.

## Neutralising capacitor size fails LVS in a tree with the old layout script

Resizing XCNP and XCNN in netlist/pa_core.spice made `signoff extract signoff/pa_core.toml
pa_core` fail LVS (area 89.2 against 81 um2), because the layout script of commit 3cfa3e4 draws
the capacitor at a fixed 9 um. The size was kept at 9 um, so no layout change is needed.

## V_PP table match lost when the input network changed

After the input network was centred, the model finds code 3 least at ss_hot against the table's
5, and code 2 at ff_cold against 1 (model bench on commit 40c541c), so vpp_table_match fell to 0
there. The table was generated by the model on the previous network. It is regenerated with
`make vpp-table`, which was not run on the new network.

## Higher load line gave the slow corners no output power

Raising Z1 from 84 to 100, 112 and 120 ohm a side, on the same class-J contour point, moved OP1dB
at ss_hot by 0.2 dB at most and at ss_cold by 0.36 dB, against about 1.5 dB expected from the
drain valley of 0.5 to 0.6 V there. At the current peak the cascode node falls to 0.11 V at every
load, and the HV device has only about 0.4 V across it, so that valley is the knee of the whole
stack and not unused swing. At ff_cold the drain reached its valley a level earlier and AM-PM
rose from 4.28 degrees to between 8.1 and 12.2. Z1 stays at 84 ohm (runs/op1db/attempt_7.md).

## VDD pin resonance behind the supply route

With the regulator model in the bench pins and no decoupling in the IP, the 1 nH route resonated
with the IP's own capacitance at 6.24 GHz (118 ohm at the pin) and left 39 ohm at 4.88 GHz. At
the top staircase level at tt the pin carried 51.5 mV peak to peak, and a common-mode kick at the
drains pulled their ring from 2.49 to 1.96 GHz with 159 mV on the pin (ff_cold). Damped cap_cmim
plates at the centre-tap feed and one plate at each bias block took the pin to 1.5 ohm at
2.44 GHz and 1.2 ohm at 4.88 GHz, with 5.9 ohm at the new resonance near 0.64 GHz
(runs/supply.md).

## Saved pin vector lost to the circuit reload

A first ripple run saved the VDD pin before the staircase transient and found no such vector
afterwards. The staircase sets its parameters with alterparam and a reset, which clears every
earlier save, before it issues its own save list. The pin is now added to that list.

## Staircase not compressed with the bias code one step down at ff_cold

With the bias code forced from 4 to 3 at ff_cold (nominal devices, extracted core), the top level
of the staircase (-4 dBm available) compressed the stage by only 0.55 dB, and the bench stopped
with 'compression not bracketed'. At the lower idle current the gain first expands by 1.3 dB, so
compression moves past the top level. The fixed levels bracket compression only at each corner's
trimmed codes. The case runs as staircase_bias_down_raised, with every level 3 dB higher, which
reads 5.34 deg at ff_cold. At ss_hot, where both bracket compression, the raised and the fixed
levels agree within 0.01 deg (runs/mismatch.md).

## Drain-cap gain in AM-PM read as drain capacitance

The 1 pF drain caps were credited with 0.45 degrees of AM-PM at ff_cold through the drain
capacitance itself. Those runs left the output match as it was, so Z1 moved with the caps. With
Z1 held by the match (drain_z deck at tt), 1.2 pF added 0.26 degrees at ff_cold instead of
taking any off, and PAE at ss_hot did not move. The comment in out_xfmr now gives the contour
point from the present extraction (0.79 pF for alpha 0.25 at 84 ohm) and the measured effect
(runs/ampm/attempt_7.md).

## Drain caps at the contour point cost in-band mu

Drain caps at 0.79 pF, with the output match retuned to hold Z1 at 84.6 + j5.3 ohm, took AM-PM
at ff_cold from 4.16 to 3.99 degrees. The smaller series cap of that match lowered the least
in-band mu near 3 GHz from 1.086 to 1.046 at ss_hot and to 1.047 at ss_cold, under the project's
1.05. The caps and the match stay as they were (runs/ampm/attempt_8.md).

## Gate common-mode termination off its minimum after the neutralisation change

The 10 pF pair at the gate centre tap sat at the least AM-PM at ff_cold with 125 fF of
neutralisation. With 110 fF, AM-PM fell from 4.53 at 8 pF through 4.36 at 10 pF to 4.16 degrees
at 15 pF, so the termination had to be rerun after the neutralisation moved. The pair is now
two 7.5 pF plates (runs/ampm/attempt_6.md).

## In-band mu set by the output network at 0.5 GHz

The first in-band mu figure (0.5 to 10 GHz) sat at the 0.5 GHz edge at every corner, 1.030 to
1.039 against the project's 1.05, where S21 is -42 to -45 dB. There the 4.48 pF output series cap
leaves the output network nearly lossless, so mu equals 1 / |S22| and says nothing about the
stage. A 1 kohm rppd across the series cap loads the output below 1 GHz and costs about 0.01 dB
at 2.44 GHz, and mu at 0.5 GHz rose to 1.105 and above (runs/stability.md).

## Neutralisation without room for its tolerance

With the neutralising caps at 125 fF, the stage's own mu minimum near 2.8 GHz was 1.065 at
ss_cold, and with the caps 15 % large it fell to 1.027, because mu there drops by about 0.002 per
fF. The caps were cut to 110 fF (8.5 um squares, core redrawn), which keeps 1.057 at the worst
corner with the caps 15 % large, at the cost of 0.13 to 0.19 dB of S21 and 0.2 deg of AM-PM at
ff_cold (runs/stability.md).

## V_PP table left behind by the circuit changes

After the neutralisation, the bleed and the supply model went in, the model's least-AM-PM code
at ss_cold was 6 against the table's 7, so vpp_table_match fell to 0 there (model bench on commit
73bc010). The table was regenerated with `make vpp-table`, and again after the gate pair moved to
15 pF, before the final runs.

## Fault patch no longer applied

The output-cap fault patch carried three lines of context after its hunk. The bleed line added
under the series cap, and a reworded comment above it, changed that context, so patch refused the
hunk and the fault check errored in the sign-off run of commit 8015448. The patch was rewritten
against the present out_xfmr.

## Bias DAC mirror too slow to wake

With the power-down switches added to the bias DAC as first drawn up, the mirror units at 2 by
4 um put about 50 pF of gate on the mirror line. EN low pulls that line to VDD, and on EN rising
only the 10 uA reference pulls it back down, so the idle current took 2.07 us to come within 5 %
at tt against 2 us (enable bench at tt, the DAC at L = 4 um on a copy of commit cd2f829, 10 us
low). The units were cut to 0.5 by 1 um, the same W/L at a sixteenth of the gate area, and t_on
fell to 0.43 us at tt and 0.54 us at ss_cold. Code 7 moved by +0.4 % at tt, -1.0 % at ss_cold and
+1.6 % at ff_cold (dac_codes bench), a quarter of an LSB at most, and the trim picks the same
codes at every corner.

## Enable transient stopped inside the EN edge

The first enable transient, with a 5 ns step limit, stopped on a too-small step 3.5 ns into the
10 ns EN fall (ngspice blamed the regulator's output node), while a 100 ns edge or a 1 ns step
limit ran through. The bench keeps the 10 ns edge and limits the step to 1 ns, and it sets the
truncation-error tolerance back to the default that the trim's idle transients loosen.

## Planted EN fault stalled the enable bench

With the GREP pull-down left out (tests/faults/en_feed_switch.patch), the gates stay near 0.33 V
through the off period at ss_cold, and from about 1.5 us after EN fell the transient crept on in
steps of a few picoseconds at the deck's reltol of 1e-4. The bench had not finished after 30
minutes, so the fault check had no value at ss_cold and counted the fault as not caught (sign-off
run of commit b062525). The enable transient was moved to reltol 1e-3 and saves only the pin
current. Under the fault it then finishes in about 100 CPU-s, and idd_off reads 2.61 uA at ss_cold
and 4.34 uA at ff_cold. On the design itself the figures moved in the fourth digit at most.

## Two fault builds broke each other in the kit's PCell library

The sign-off run of commit b062525 built the layouts of two planted faults side by side. The
kit's PCell library writes via_stack_code_pre.py into the temporary folder at every KLayout start
and removes it again, so one build found the file gone and drew nothing, and the replica fault
counted as a failed build. Every KLayout run of the Makefile now gets a temporary folder of its
own.

## AM-PM margin at ff_cold lost to the trim's code steps

After the DAC units were shortened and widened and the V_PP table regenerated on the three drawn
cells, code 7 of the DAC came out 1.7 % lower at ff_cold, the tester trim at the fast process
picked bias code 5 for 4, and the table, which follows the model's least AM-PM, applied V_PP code
2 for 0. AM-PM at ff_cold rose from 4.16 to 4.79 deg (sign-off runs of commits 8015448 and
35554a0), and on the transistors code 3 would read 3.97 deg. The row still holds, and ten
mismatch samples stay within 4.87 deg, but one bias code up or one V_PP code down misses
(runs/ampm/drawn_cells.md). This is not fixed, and stands in signoff/pending as ampm_bias_step.

## Extracted DAC too large to simulate

bias_dac drawn first with its units as 0.5 um fingers extracted to 932 devices (476 mirror
fingers, 2 um switch fingers and 240 dummy fingers), because the extraction writes every finger
as its own device, and the staircase at tt took 460 to 510 CPU-s against its 180 s budget, about
0.4 CPU-s for each device. The units were put ten to a 5 um finger and the switches at 10 um
fingers, which leaves 143 devices with the dummy ring. The reference diode at 3.3 um in two
fingers then put code 7 7.6 % low at tt, as its narrow fingers no longer matched the output
fingers, so it was narrowed to 3.05 um.

## DNL from a code line beside the mirror line

The first extraction of the drawn bias_dac gave 0.106 LSB of DNL at tt against 0.002 LSB on the
schematic, every code-0 step low and every code-1 step high. The row tracks put a code line beside
the mirror line of the next row, code0_n coupled 9.8 fF onto it, and each code edge kicked the
3.5 pF line, which settles in about 30 ns through the reference diode while the bench reads 70 ns
after the edge. The tracks were reordered so that the mirror line runs only beside VDD, the
pedestal and IREF, and DNL fell to 0.005 LSB at tt and at most 0.010 LSB over the corners.

## Latch-up spacing in the DAC's n-well

With only a tap ring around it, the centre of the 90 by 80 um mirror n-well lay more than 20 um
from any n-tap, and DRC flagged LU.a in 35 places. An n-tap bar between every two rows of the
array fixed it, and it also gives every row the same surroundings.

## Gate and strip of one net on a single track

In the first drawing of bias_dac, a net that is the gate of one device in a row and a strip of
another (en_n, for example) got a single track, so gate stubs climbed to the strip track. DRC
found Metal1 spacing errors, and Magic's extraction found only 40 nodes and ran for over 20
minutes. Gate tracks below a row and strip tracks above it now have separate maps. Two smaller DRC
fixes came with it: a Via4 array larger than 3 by 3 needs 0.29 um spacing (V4.b1), and the row
tap bar sits 0.3 um above the last track (M1.b).

## Idle current 10 % over at ff with 1.35 V and 85 C

With the trimmed codes held (bias 5, sensed 1, V_PP 7), fast transistors and fast passives at
1.35 V and 85 C drew 8.81 mA with ISENSE open, 10.1 % over 8 mA, and the trim bench, which holds
ISENSE at 0 V, read 12.36 % (crossing ff_hot_high, commit 614dd69, runs/replica_drain/). The
replica's cascode had its drain on GREP, so it ran in triode and held the replica drain just under
GREP (0.38 V), while the main common-source drains follow the supply through their cascodes
(0.53 V). The sign-off corners have no fast, hot, high-supply case, so no row saw it. The DAC
now enters the replica cascode's drain (REPD), and GREP taps a divider of equal rppd units that
holds REPD at 1.6 times GREP, so the replica drain follows the main drains. A larger ratio
starves the DAC at ss with 1.2 V and -40 C. The trim bench reads 0.72 % at ff_hot_high on the
extracted cells with the regenerated V_PP table (commit 9e2234e, make crossings). The divider's bleed now discharges the gates with EN low, so
the planted fault that leaves out the GREP pull-down no longer raises idd_off (t_off 0.38 us
against 0.09 us at tt) and stands in signoff/pending as not caught.

## Enable transient stopped after EN fell, with the level shift

With the level shift in bias_dac, the enable transient at reltol 1e-3 stopped on a too-small
step 30 ns after EN fell at tt, ss_cold and ff_cold (ngspice blamed the regulator's internal node)
while REPD ran down through the divider. The same deck at reltol 1e-4 runs through in about
135 CPU-s, against about 110 s at 1e-3 before. The planted EN fault no longer leaves the gates
floating, so the stall that had moved the bench to 1e-3 does not return (108 CPU-s at ss_cold
under the fault).

## Alignment bench ran out of memory

In `make crossings` on commit 9e2234e the V_PP alignment bench at sf was killed by the kernel's
out-of-memory handler twice, at about 9.5 GB, with four benches side by side on the 24 GB machine.
Its gate C(V) sweep runs 184 one-point AC analyses in one ngspice run, and every analysis
kept its plot, so the process grew by about 50 MB an analysis. Each plot is now destroyed once its
current is read, and the bench at sf finishes in under 4 minutes without growing.


## Latch-up spacing inside the core's double columns

The core had tie rings only around each half and beside the replica, so the middle of the two
double columns lay up to 22 um from a substrate tie, in four places of the common-source and
cascode rows (LU.b asks for 20 um). The kit's KLayout deck judges LU.b on each N+ Activ shape
whole, and a multi-finger device with one end near a tie passed it. A tie upright now runs in
every gap between columns, and layout/latchup.py (`make latchup`) measures every part of N+
Activ outside NWell in the three drawn cells.
