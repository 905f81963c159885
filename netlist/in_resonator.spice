.subckt in_resonator RFIN INP INN VSS

* CAPACITIVE TAP
XCSERIES RFIN TAP cap_cmim w=39.04u l=39.04u  ; 2.29 pF, blocks DC from RFIN
XCSHUNT TAP VSS cap_cmim w=25.14u l=25.14u  ; 0.95 pF, sets 50 ohm at RFIN

* BALUN
* Winding loss is a series resistor for Q 10 at 2.44 GHz. The gate winding
* resonates the compensated gates and carries the bias between INP and INN.
LPRIMARY TAP PRIMARY_LOSS 1.001n
RPRIMARY PRIMARY_LOSS VSS 1.535
LGATE INP GATE_LOSS 8.960n  ; resonates 0.73 pF per gate at 2.44 GHz
RGATE GATE_LOSS INN 13.737
KBALUN LPRIMARY LGATE 0.8

.ends in_resonator
