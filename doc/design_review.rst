Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. The table keeps
each finding, what was done about it, and the test or run that covers it. A second set of
cases, found later by reading the plan against the specification, follows the first.

Corner figures are from the sign-off run named in the README's results table, on the extracted
core, and the others name their record in runs/ and say which view they come from.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - With the cascode gate at VDD, the HV device cannot pass the 15 to 20 mA peak at
       ss_cold (1.2 V, -40 C) without 2 to 4 mm of width.
     - serious
     - Sized from a DC sweep of one half at ss_cold. 1000 um per side passes 20 mA with the
       cascode node at 0.134 V on the first lumped description, and at 0.092 V as 20 fingers
       of 50 um on the finger-by-finger view, so the VCAS capacitors stay to ground. The
       staircase later showed that the rule is too weak: the common-source device is in
       triode at the current peak, and OP1dB misses 7 dBm at the slow corners
       (doc/failures.md). The bootstrap fallback fails gain and AM-PM
       (C2).
     - runs/f1_cascode.txt (bench cascode_f1); runs/op1db/
   * - F2
     - The replica current cannot choose the V_PP code, because nothing senses the PMOS
       threshold.
     - serious
     - Sense PMOS in pa_core (source and n-well at V_PP, gate at GREP, drain at ISENSE).
       The trim takes the lowest code where ISENSE exceeds 0.1 of IREF, which falls between
       taps at tt (code 2), ss (4) and ff (1).
     - trim bench at every corner; runs/crossings.md (trim and alignment at sf and fs); the
       applied code now targets the least AM-PM, not the flattest C(V) (L2)
   * - F3
     - Ratiometric taps of 0.70 to 1.12 V do not reach the 1.11 to 1.19 V that ss_cold
       needs.
     - serious
     - Taps from 0.55 to 0.96 of VDD through a binary tree of transmission gates. The
       compensation and sense PMOS n-wells sit at V_PP. The switch n-wells sit at VDD,
       because a well at V_PP would forward-bias every off switch whose tap lies above it.
     - vpp_taps bench (top tap 1.153 V at ss_cold, 1.2 V); no corner senses an end code
   * - F4
     - A trim at each corner's own temperature hides what fixed tester codes do.
     - serious
     - The trim runs at 27 C and 1.275 V at the corner's process, inside the corner's own
       ngspice run. The staircase applies the V_PP table's code for the corner's supply and
       temperature and prints the tester's code beside it.
     - staircase and trim at ss_cold and ss_hot
   * - F5
     - Widely spaced levels read AM-PM below OP1dB and put OP1dB up to 0.95 dB low.
     - serious
     - Levels 3 dB apart around compression at every corner (-40, -16, -13, -10, -7, -4 dBm),
       phase interpolated with the power's fraction, an unbracketed compression point is
       an error.
     - tests/test_measure.py (synthetic staircases, OP1dB on and between levels)
   * - F6
     - mu cannot see common-mode instability through the baluns.
     - serious
     - One cap_cmim of 29 pF per HV gate. Common-mode impedance bench at the gates, cascode
       nodes and drains, held by a project row (least real part 0.37 ohm at ss_hot on the
       extracted core).
     - stability_cm bench at every corner; runs/cm_kick.md (kick at ff_cold)
   * - F7
     - A centre tap tied to the supply makes Z2 inductive and costs about 5 dB.
     - serious
     - Centre tap fed through a parallel trap at 2f0. contour.py includes the common-mode
       path. On the extracted core Z2 at each drain is 0.9 - j24.1 ohm at tt against
       -j23.6, and Z1 is 77.2 + j23.5 ohm against 80 + j20.
     - drain_z bench (runs/budgets.md); staircase at ss_hot
   * - F8
     - Gain and OP1dB do not both close at ss_hot with an 800 ohm gate resistance.
     - serious
     - Confirmed in part. The compensated gate with rfmode = 1 shows 0.5 to 1 kohm
       differential, so the 1.6 kohm tap is out of reach. Gain closes (18.5 dB at ss_hot on
       the extracted core) with 320 um common-source devices and a 160 ohm differential load,
       but OP1dB does not.
     - sparam and staircase at every corner
   * - F9
     - A compensation PMOS of 0.5 um does not follow 2.44 GHz, and rfmode = 0 hides it.
     - serious
     - PMOS length 0.13 um, every RF device with rfmode = 1. rfmode = 0 reads 5 dB more gain
       and 6.9 deg of AM-PM where rfmode = 1 gives 0.84 deg.
     - runs/rfmode.md
   * - F10
     - CI would run twelve staircases of 5 CPU-minutes.
     - serious
     - The trim and the staircase share one ngspice run, and the tap tree and the bisected bias
       trim keep them short. The trim fault is aimed at the trim bench. The output-network faults
       need the staircase, because its gain and OP1dB are the figures that the model moves too.
       The six levels run on a held trapezoidal step of 1/80 cycle with only the read vectors
       saved, and the staircase on the extracted core with the attenuator takes 100 to 108
       CPU-seconds with its trim (single runs at commit 41b28eb).
     - runs/budgets.md
   * - M1
     - alpha = 1 peaks the HV drain at 3.4 V at ff_cold.
     - minor
     - Designed at alpha 0.25, chosen for OP1dB. The HV peak is 1.98 V at ff_cold on the
       extracted core.
     - staircase peak_hv_v at ff_cold
   * - M2
     - An uncascoded replica puts the quiescent current 6 to 36 % low at ss_cold.
     - minor
     - Replica cascoded by an HV device at VCAS. Idle current at ss_cold is within 0.6 % on
       the extracted core.
     - trim bench at ss_cold
   * - M3
     - A trim that stops at the first code within 10 % can land at -9.9 %.
     - minor
     - The nearest code over all sixteen is kept.
     - tests/test_trimsearch.py
   * - M4
     - signoff skips its sign check for figures with "db" in the name or unit.
     - minor
     - Magnitudes are printed (AM-PM, trim error), with negative cases in pytest.
     - tests/test_measure.py
   * - M5
     - A failed step of a command bench can leave a stale result.
     - minor
     - The command benches clear their outputs and fail on any ngspice error and on
       "Transient op finished".
     - amiphase/spice.py
   * - M6
     - A resonator sized from the estimated gate capacitance tunes near 3.5 GHz.
     - minor
     - Sized from the simulated gate admittance of the compensated gate.
     - gate_cv bench
   * - M7
     - The common-mode second harmonic drives 12 to 50 mA into VCAS.
     - minor
     - 29 pF per HV gate (four 70 um cap_cmim), placed beside it.
     - casc_bias netlist

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Change
     - Severity
     - Reason and check
     - Covered by
   * - N1
     - Common-source devices of 320 um instead of 150 to 200 um, a compensation PMOS of half
       that width, and cross-coupled 125 fF cap_cmim from each gate to the opposite cascode
       node.
     - change
     - The wider device needs less overdrive at the current peak. The capacitors cancel most
       of the Miller loss of the common-source gate-drain capacitance on the extracted core;
       the 260 fF that suited the pre-layout view over-neutralised it and took mu under 1 near
       2.7 GHz (runs/extracted_vs_schematic.md). mu stays above 1 at every corner.
     - sparam and stability_cm benches at every corner
   * - N2
     - LSB of the bias DAC at 6.45 % of the code-7 current instead of at most 6 %.
     - change
     - Fifteen steps over 0.6 to 1.5 times the typical current need 6 % each with no margin.
       The range was kept, because the trim relies on it at every corner.
     - dac_codes bench

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - V_PP follows the supply through the ratiometric taps, but its target does not. A part
       trimmed at 1.2 V and run at 1.35 V sits about 0.09 V high.
     - serious
     - The V_PP table has a supply column beside temperature. Every bench trims at the tester
       condition (27 C, 1.275 V) and applies the table's code for its corner's supply and
       temperature (L4).
     - trim and staircase at every corner; tests/test_trim_table.py
   * - C2
     - Returning each VCAS capacitor to its common-source gate couples output to input through
       the HV gate-drain capacitance, so gain above 10 dB and mu above 1 exclude each other.
     - serious
     - Confirmed by simulation. The bootstrap gave 2.4 to 4.8 dB of gain and 14 to 19 deg of
       AM-PM at every corner. The VCAS capacitors stay to ground.
     - runs/op1db/attempt_3.md
   * - C3
     - Benches that keep the 27 C V_PP code at -40 and 85 C judge a setting the product never
       uses.
     - serious
     - The staircase applies the table's code for the corner's supply and temperature
       (vpp_code) and prints the tester's code beside it (vpp_code_tester).
     - staircase and trim benches at ss_cold and ss_hot
   * - C4
     - S11 and mu at the corners are simulated with the typical part's codes, so the
       compensation PMOS sits at the wrong point of its C(V) step.
     - serious
     - The sparam, noise and stability_cm benches trim first in the same ngspice run and
       run at the codes that the trim and the V_PP table give for the corner. sparam also runs
       at the highest bias code.
     - sparam, noise and stability_cm benches at every corner
   * - C5
     - A model driven by gate voltage alone cannot follow compression set by the drain
       reaching the cascode knee.
     - serious
     - The model takes the cascode's current and admittances against its source and drain
       voltages and solves the drain with Z1 and Z2 of the load.
     - agreement bench at tt (model_gain, model_ampm); tests/test_model.py
   * - C6
     - The replica cascode drained into GREP and ran in triode, so ff at 1.35 V and 85 C idled
       10.2 % over 8 mA.
     - minor
     - DAC into REPD, GREP tapped from an rppd divider holding REPD at 1.6 times GREP.
     - trim_iq at ff_hot_high (bench/crossings.toml); runs/replica_drain/

Review of the first landing and of the revised plan
---------------------------------------------------

The first landing was read against its waveforms, and the revised plan was read once more for
faults between the parts still to be built. Figures are from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - With the cascode gate at VDD the common-source device enters triode at the current peak,
       so OP1dB and PAE at OP1dB miss at the slow corners.
     - serious
     - None within the specified stack. The cascode was chosen again on the finger-by-finger
       view (1 mm as 20 fingers of 50 um), and a higher load line was tried. tt passes 7 dBm, but
       the slow corners stay near 4.6 to 4.9 dBm. The rows are listed as out of reach with their
       best figures.
     - staircase rows at every corner; runs/op1db/attempt_1.md to attempt_7.md
   * - L2
     - The compensation barely moves AM-PM on the RF view, and the trim does not pick the best
       code.
     - serious
     - AM-PM against every V_PP code is recorded at tt, ss_cold and ff_cold. The table now
       holds the code of least model AM-PM for every process, supply and temperature of its grid.
       On the extracted core the code moves AM-PM by about 4.6 degrees at tt, the applied code
       is the best there (4.58 degrees) and within 0.03 degrees of the best at ss_cold and
       ff_cold, and at ff_cold no code meets 5 degrees (least 7.88), so the AM-PM row stays open
       there.
     - make vpp-ampm (runs/vpp_ampm.md); make vpp-table; the model's vpp_table_match row
   * - L3
     - The lowest staircase level is not 20 dB under compression at ss_hot.
     - minor
     - Lowest level at -40 dBm, and a staircase whose lowest level lies less than 20 dB under
       its input compression point is an error.
     - tests/test_measure.py (19.6 dB refused, 20.4 dB accepted)
   * - L4
     - The V_PP table has no supply column, so a part trimmed at one supply sits 0.09 V off at
       another.
     - serious
     - The trim runs at 27 C and 1.275 V at the corner's process. The table gives the code per
       sensed code, supply and temperature, and every bench applies the code for its corner.
     - trim and staircase at every corner; tests/test_trim_table.py
   * - L5
     - mu is least at 0.1 GHz, where the networks are lossless.
     - minor
     - The sparam bench prints the frequency of the least mu beside it.
     - sparam at every corner
   * - L6
     - The extracted core must be compared with the schematic it replaces.
     - serious
     - The staircase at tt on both views is recorded, and differences are traced to the layout.
     - runs/extracted_vs_schematic.md
   * - L7
     - The RF figures depend by several dB on how the RF devices are described.
     - serious
     - The schematic describes every RF finger as its own instance, as the extraction
       simulates it, and the networks were retuned on that view.
     - runs/finger_view.md; corners in CI on the extracted core
   * - L8
     - The replica and the sense device do not repeat the unit finger of the devices they copy.
     - minor
     - The replica is one common-source finger under five cascode fingers, and the sense
       device one compensation finger, all of the main devices' width and length.
     - pa_core's own row (replica_ratio) at every corner on the extracted core
   * - R1
     - At the slow corners -30 dBm is less than 20 dB under compression.
     - minor
     - Lowest level at -40 dBm, checked by the measurement itself.
     - tests/test_measure.py
   * - R2
     - A model from DC and C(V) tables behaves like rfmode = 0.
     - serious
     - The model takes complex admittances from rfmode = 1 AC runs of the extracted core at f0,
       2f0 and 3f0, in its own run at the same corner.
     - agreement bench at tt (0.35 dB, 0.66 degrees)
   * - R3
     - A whole-cascode table hides the common-source drain.
     - serious
     - The model solves the gate, the cascode node and the drain as its three unknowns.
     - tests/test_model.py; agreement bench at tt
   * - R4
     - A core simulated finger by finger breaks the CPU budget.
     - serious
     - Finger counts chosen for CPU time together with gate resistance, and the bias trim
       searches the DAC by bisection with a check of its neighbours.
     - runs/budgets.md; tests/test_trimsearch.py
   * - R5
     - A model that senses at its own corner indexes the wrong row of the V_PP table.
     - serious
     - The trim senses at the tester condition and the table is indexed by that code. The
       model bench trims the same way in its own run and indexes the table by its sensed code.
     - trim and model at every corner (vpp_table_match)

Cases found with the gate centre tap
------------------------------------

The gate winding gained a centre tap returned to VSS, and the drain caps grew to 1 pF, to bring
AM-PM at ff_cold under 5 degrees (runs/ampm/attempt_5.md). The cases below were worked through
that change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - With no centre tap the gates' common mode at 2f0 sees only device capacitance, and at
       ff_cold its 21 mV mixes with the expanding common-source current into a phase advance of
       7.9 degrees.
     - serious
     - Centre tap to VSS through 8 ohm and 10 pF, in series with the halves' 0.31 nH of
       leakage inductance.
     - staircase at every corner; runs/ampm/attempt_5.md
   * - G2
     - A centre-tap branch that resonates with the gate capacitance near 2f0 raises the common
       mode instead (20 pF with 0.3 nH added gave 8.3 degrees).
     - minor
     - The branch is about 12 + j6 ohm at 2f0, well under the gates' own common-mode
       impedance, so no parallel resonance forms there, and its 8 ohm damps it.
     - runs/ampm/attempt_5.md; stability_cm at every corner (least real part of the
       common-mode impedance at the gates)
   * - G3
     - Larger drain caps move the class-J point and cost PAE at the slow corners.
     - minor
     - 1.2 times the area, the most at which PAE at OP1dB holds 15 % at ss_hot in development
       runs.
     - staircase at ss_hot (pae)

Review of the third landing
---------------------------

The netlists, the layout, the model and the records of the third landing were read as a design
review reads them. The cases below are those of the table, the device view, the drawn core and
the records. The margins of the circuit (T9 to T13) follow with the work on them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The model simulated the gate at the applied V_PP code only and made the other codes by
       shifting and resampling that curve; one tap up and back moved AM-PM at code 3 by 0.8
       degrees at tt, and each table was built at the code of the last one.
     - serious
     - The surfaces come from the core without its compensation PMOS, and the gate is simulated
       at every tap on a 0.04 V grid, where halving the step moves no code by more than 0.008
       degrees. The table keeps the runs it is made from. The applied code lies within 0.27
       degrees of the transistors' least-AM-PM code at tt, ss_cold and ff_cold, and the table
       matches the model's own least code at every corner.
     - runs/gate_grid.md; runs/vpp_ampm.md; tests/test_vpp_table.py (regeneration from the
       committed runs); vpp_table_match at every corner
   * - T2
     - The extraction drops the kit's estimate of the capacitance next to each gate; with it,
       S11 at tt was -2.4 dB and S21 8.1 dB on the extracted core.
     - serious
     - Per-finger record of both views. The input tap and gate winding are centred between
       the extracted core and the extracted netlist with the estimate restored, which stands in
       as three project rows. The neutralisation stayed at 125 fF, bounded by the extracted
       core's mu near 2.8 GHz, and later went to 110 fF for in-band mu (T12). S11 keeps 0.72 dB
       of margin at the locked corners and misses at one crossing.
     - runs/device_capacitance.md; runs/centring/; s11_prelayout, gain_prelayout and
       mu_prelayout at every corner; prelayout_view and crossing_s11 in signoff/pending
   * - T3
     - The bias replica was a lone finger in its own island, with both diffusion ends outer
       and its gate contacted at one end.
     - serious
     - The replica and the sense device each sit between dummies at the main pitch with shared
       diffusion and gates contacted at both ends, with the main fingers' junction areas.
     - replica_ratio at every corner (signoff/pa_core.toml); the replica fault
   * - T4
     - One tie strip between the rows, 11 um of untied substrate beside the n-well, no ring
       around the RF devices.
     - serious
     - P-tap rings around every column, the replica and the n-well, and a tie row under the
       common-source row (T14).
     - drc and lvs (signoff/pa_core.toml); make latchup; doc/pa_core_layout.png
   * - T5
     - OUTN crossed on a narrow TopMetal1 bridge, 3.46 against 2.24 ohm from port to drains;
       no no-fill layers.
     - minor
     - Each output on its own TopMetal2 track, labelled at mirror-image ends, 2.22 against 2.25
       ohm. Activ.nofill and GatPoly.nofill over the devices and NoMetFiller over the metal,
       because Magic reads the metal no-fill layers as shields.
     - runs/extracted_vs_schematic.md (extraction with resistance); metal_nofill in
       signoff/pending
   * - T6
     - LVS compares total W and L only; a replica of 4 x 10 um against a drawn 1 x 40 um passed.
     - minor
     - The layout script reads w, l, ng and rfmode of every device and the size of every
       capacitor from the netlist and stops on a difference.
     - make layout; lvs_finger_geometry in signoff/pending
   * - T7
     - The V_PP sweep and the crossings predated the gate centre tap, and the datasheet's plots
       and its list of figures not met were out of date.
     - minor
     - Both rerun on the present design. The datasheet plots come from a sign-off run named in
       each footer, and its list of figures not met is generated from signoff/pending and that
       run's report.
     - runs/vpp_ampm.md; runs/crossings.md; make datasheet; tests/test_datasheet.py
   * - T8
     - The model's supply current was 10.6 % low at tt, and the staircase missed its 180 CPU-s
       budget at ss_cold and ff_cold.
     - minor
     - A project row on the supply-current error, still open at 9.7 %, because the dynamic
       admittance terms of the harmonic balance carry a DC part. The staircase runs on a held
       trapezoidal step with only its read vectors saved, in 100 to 131 CPU-s.
     - model_supply (open, signoff/pending); runs/budgets.md
   * - T9
     - AM-PM at ff_cold rested on a gate common-mode termination tuned to that corner, with
       0.21 deg in hand, and the resistor, capacitors and coupling known to perhaps a tenth.
     - serious
     - Each part moved on its own at ff_cold: XTRAPR and the XTRAPC pair at plus and minus
       20 %, KGATE at 0.75 and 0.85. No case misses, and the worst, KGATE at 0.85, reads
       4.70 deg. After the neutralisation moved to 110 fF the pair was re-centred at 15 pF,
       which took 0.2 deg off at ff_cold.
     - runs/ampm/tolerance.md; runs/ampm/attempt_6.md; make margins
   * - T10
     - The thinnest margins were shown without mismatch or code steps.
     - serious
     - Ten fixed-seed mismatch samples at ff_cold and ss_hot with the trim in the loop, and each
       trimmed code forced one step either way. Mismatch keeps AM-PM at ff_cold within
       4.42 deg and PAE at OP1dB at ss_hot over 18.6 %. The bias code one step low at ff_cold
       reads 5.18 deg, over the row, after three recorded re-centring tries.
     - runs/mismatch.md; make margins; ampm_bias_step in signoff/pending
   * - T11
     - The load line runs out of current at the slow corners (Z1 about 84 ohm a side).
     - serious
     - Z1 at 100, 112 and 120 ohm on the same class-J contour point moved OP1dB at the slow
       corners by 0.36 dB at most and took AM-PM at ff_cold to 8.1 to 12.2 deg, because the
       valley there is the knee of the whole stack at the current peak. Z1 stays at 84 ohm.
     - runs/op1db/attempt_7.md; op1db in signoff/pending
   * - T12
     - mu was judged where S21 is near -100 dB, and the common-mode check predated the gate
       centre tap.
     - minor
     - The sparam bench prints the least mu from 0.5 to 10 GHz with its frequency, and the
       project row mu_inband asks for 1.05 there. A 1 kohm bleed across the output series cap
       lifts the low end, and the neutralisation went from 125 to 110 fF, so the least stays
       over 1.05 with the neutralising caps 15 % either way. The common-mode kick was rerun on
       the present design and supply.
     - mu_inband at every corner; runs/stability.md; runs/cm_kick.md
   * - T13
     - Every result assumed an ideal VDD, and no block held a VDD-to-VSS capacitor.
     - serious
     - Damped cap_cmim decoupling at the centre-tap feed and a plate at each bias block, and a
       PA-regulator model (1.34 ohm above a 3 MHz loop, 40 pF, 1 nH of routing) in
       bench/pins.inc, which every testbench includes. OP1dB fell by 0.11 to 0.16 dB and PAE at
       OP1dB by 0.3 to 0.9 points, from the regulator's droop under drive.
     - every bench; runs/supply.md
   * - T14
     - The middle of the two double columns lay up to 22 um from a substrate tie, in four
       places (LU.b, 20 um). The kit's KLayout deck judges each N+ Activ shape whole and passed it.
     - serious
     - A tie upright in every gap between columns, so every column has a ring of its own. A
       project check, layout/latchup.py, measures every part of N+ Activ outside NWell in the
       three drawn cells.
     - make latchup (make test); the column_ties fault (signoff/pa_core.toml)
