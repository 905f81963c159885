Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. The table keeps
each finding, what was done about it, and the test or run that covers it. A second set of
cases, found later by reading the plan against the specification, follows the first.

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
       common-source drain at 0.134 V (0.104 V at 24.6 mA), so the literal VCAS holds
       within 1 mm. The VCAS capacitors stay to ground.
     - runs/f1_cascode.txt (bench cascode_f1, schematic)
   * - F2
     - The replica current cannot choose the V_PP code, because nothing senses the PMOS
       threshold.
     - serious
     - Sense PMOS in pa_core (source and n-well at V_PP, gate at GREP, drain at ISENSE).
       The trim takes the code where ISENSE first exceeds 0.1 of IREF.
     - trim bench at every corner; sf and fs crossings not run yet
   * - F3
     - Ratiometric taps of 0.70 to 1.12 V do not reach the 1.11 to 1.19 V that ss_cold
       needs.
     - serious
     - Taps from 0.55 to 0.96 of VDD, transmission-gate switches. The compensation and
       sense PMOS n-wells sit at V_PP. The switch PMOS n-wells sit at VDD, because a well
       at V_PP would forward-bias the off switches of every higher tap.
     - vpp_taps bench (top tap 1.153 V at ss_cold, 1.2 V); trim's pick printed at every corner
   * - F4
     - A trim at each corner's own temperature hides what fixed tester codes do.
     - serious
     - The trim runs at 27 C at the corner's process and supply in the same ngspice
       session. The staircase applies the V_PP table's code for the corner's temperature
       and prints the 27 C code beside it.
     - staircase at ss_cold and ss_hot
   * - F5
     - Widely spaced levels read AM-PM below OP1dB and put OP1dB up to 0.95 dB low.
     - serious
     - Levels 3 dB apart around compression, phase interpolated with the power's
       fraction, an unbracketed compression point is an error.
     - tests/test_measure.py (synthetic staircases, OP1dB on and between levels)
   * - F6
     - mu cannot see common-mode instability through the baluns.
     - serious
     - One cap_cmim of at least 25 pF per HV gate. Common-mode impedance bench at the
       gates, cascode nodes and drains, held by a project row.
     - stability_cm bench at every corner; transient kick at ff_cold not run yet
   * - F7
     - A centre tap tied to the supply makes Z2 inductive and costs about 5 dB.
     - serious
     - Centre tap fed through a parallel trap at 2f0. contour.py includes the common-mode
       path.
     - drain_z bench; staircase at ss_hot
   * - F8
     - Gain and OP1dB do not both close at ss_hot with an 800 ohm gate resistance.
     - serious
     - About 1.6 kohm differential at the gates, 175 um common-source devices, 100 to 110
       ohm differential load with k of 0.8 or more.
     - sparam and staircase at ss_hot and ff_cold
   * - F9
     - A compensation PMOS of 0.5 um does not follow 2.44 GHz, and rfmode = 0 hides it.
     - serious
     - PMOS length 0.13 um, every RF device with rfmode = 1.
     - runs/rfmode.txt (typical staircase with rfmode 1 and 0)
   * - F10
     - CI would run twelve staircases of 5 CPU-minutes.
     - serious
     - The trim and the staircase share one ngspice session, faults are aimed at short
       benches.
     - runs/cpu_time.txt
   * - M1
     - alpha = 1 peaks the HV drain at 3.4 V at ff_cold.
     - minor
     - Design at alpha near 0.75.
     - staircase peak_hv_v at ff_cold
   * - M2
     - An uncascoded replica puts the quiescent current 6 to 36 % low at ss_cold.
     - minor
     - Replica cascoded by an HV device at VCAS.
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
     - Sized from the simulated C(V) of the compensated gate.
     - gate_cv bench
   * - M7
     - The common-mode second harmonic drives 12 to 50 mA into VCAS.
     - minor
     - At least 25 pF per HV gate, placed beside it.
     - casc_bias netlist (four 70 um cap_cmim per gate)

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
     - Open. The V_PP table needs a supply column beside temperature, and the benches must
       trim at one tester supply and apply the table's code for the corner's supply. Until
       then every corner trims at its own supply.
     - signoff/pending (vpp_table_supply)
   * - C2
     - Returning each VCAS capacitor to its common-source gate couples output to input through
       the HV gate-drain capacitance, so gain above 10 dB and mu above 1 exclude each other.
     - serious
     - Confirmed by simulation. The bootstrap gave 2.4 to 4.8 dB of gain and 14 to 19 deg of
       AM-PM at every corner. The VCAS capacitors stay to ground.
     - runs/op1db_attempts.md (attempt 3)
   * - C3
     - Benches that keep the 27 C V_PP code at -40 and 85 C judge a setting the product never
       uses.
     - serious
     - The staircase applies the table's code for the corner's temperature (vpp_code) and
       prints the 27 C code beside it (vpp_code_27c).
     - staircase and trim benches at ss_cold and ss_hot
   * - C4
     - S11 and mu at the corners are simulated with the typical part's codes, so the
       compensation PMOS sits at the wrong point of its C(V) step.
     - serious
     - The sparam, noise and stability_cm benches trim first in the same ngspice session and
       run at the codes that the trim and the V_PP table give for the corner. sparam also runs
       at the highest bias code.
     - sparam, noise and stability_cm benches at every corner
   * - C5
     - A model driven by gate voltage alone cannot follow compression set by the drain
       reaching the cascode knee.
     - serious
     - Not built yet. The model must take the cascode's drain current and output capacitance
       against both gate and drain voltage and solve them with Z1 and Z2 of the load.
     - signoff/pending (model)
