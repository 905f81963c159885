.subckt in_resonator RFIN INP INN VSS

* CAPACITIVE TAP
* 0.97 pF, also blocks DC from RFIN
XCSERIES RFIN TAP cap_cmim w=25.32u l=25.32u
* 87 fF, trims the match to 50 ohm at RFIN
XCSHUNT TAP VSS cap_cmim w=7.55u l=7.55u

* BALUN
* Winding loss is a series resistor for Q 10 at 2.44 GHz. The gate winding resonates the
* compensated gates, simulated as one instance a finger, and carries the bias between INP and INN.
LPRIMARY TAP PRIMARY_LOSS 1.329n
RPRIMARY PRIMARY_LOSS VSS 2.037
LGATE INP GATE_LOSS 8.563n
RGATE GATE_LOSS INN 13.127
KBALUN LPRIMARY LGATE 0.8

.ends in_resonator
