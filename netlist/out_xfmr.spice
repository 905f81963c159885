.subckt out_xfmr OUTP OUTN RFOUT VDD VSS

* CENTRE-TAPPED PRIMARY
* Winding loss is a series resistor for Q 10 at 2.44 GHz.
LHALFP OUTP HALFP_LOSS 1.352n
RHALFP HALFP_LOSS CT 2.073
LHALFN CT HALFN_LOSS 1.352n
RHALFN HALFN_LOSS OUTN 2.073

* SECONDARY
LSECONDARY SECONDARY SECONDARY_LOSS 1.403n
RSECONDARY SECONDARY_LOSS VSS 2.151
KHALVES LHALFP LHALFN 0.8
KHALFP LHALFP LSECONDARY 0.8
KHALFN LHALFN LSECONDARY 0.8

* OUTPUT MATCH
XCSHUNT SECONDARY VSS cap_cmim w=24.49u l=24.49u  ; 0.90 pF
XCSERIES SECONDARY RFOUT cap_cmim w=76.89u l=76.89u  ; 8.88 pF, Z1 = 55 ohm (1 + j0.75) per drain

* SECOND HARMONIC
* Each drain cap sets Z2 together with the drain capacitance. The trap keeps
* the centre tap from shorting the common-mode second harmonic to VDD.
XCDRAINP OUTP VSS cap_cmim w=13.41u l=13.41u  ; 0.27 pF
XCDRAINN OUTN VSS cap_cmim w=13.41u l=13.41u  ; 0.27 pF
LTRAP CT TRAP_LOSS 1n
RTRAP TRAP_LOSS VDD 1.533
XCTRAP CT VDD cap_cmim w=26.58u l=26.58u  ; 1.06 pF, resonates LTRAP at 4.88 GHz

.ends out_xfmr
