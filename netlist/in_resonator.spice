.subckt in_resonator RFIN INP INN VSS

* CAPACITIVE TAP
* 1.75 pF, also blocks DC from RFIN
XCSERIES RFIN TAP cap_cmim w=34.10u l=34.10u
* 0.56 pF, sets 50 ohm at RFIN
XCSHUNT TAP VSS cap_cmim w=19.33u l=19.33u

* BALUN
* Winding loss is a series resistor for Q 10 at 2.44 GHz. The gate winding
* resonates the 400 um gates with their compensation and carries the bias between INP and INN.
LPRIMARY TAP PRIMARY_LOSS 1.329n
RPRIMARY PRIMARY_LOSS VSS 2.037
LGATE INP GATE_LOSS 7.540n
RGATE GATE_LOSS INN 11.560
KBALUN LPRIMARY LGATE 0.8

.ends in_resonator
