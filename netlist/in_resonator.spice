.subckt in_resonator RFIN INP INN VSS

* CAPACITIVE TAP
* 1.02 pF, also blocks DC from RFIN
XCSERIES RFIN TAP cap_cmim w=26.04u l=26.04u
* 91 fF, trims the match to 50 ohm at RFIN
XCSHUNT TAP VSS cap_cmim w=7.72u l=7.72u

* BALUN
* Winding loss is a series resistor for Q 10 at 2.44 GHz. The gate winding resonates the
* compensated gates of the extracted core and carries the bias between INP and INN.
LPRIMARY TAP PRIMARY_LOSS 1.329n
RPRIMARY PRIMARY_LOSS VSS 2.037
LGATE INP GATE_LOSS 11.225n
RGATE GATE_LOSS INN 17.209
KBALUN LPRIMARY LGATE 0.8

.ends in_resonator
