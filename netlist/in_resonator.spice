.subckt in_resonator RFIN INP INN VSS

* CAPACITIVE TAP
* 1.02 pF, also blocks DC from RFIN
XCSERIES RFIN TAP cap_cmim w=26.04u l=26.04u
* 91 fF, trims the match to 50 ohm at RFIN
XCSHUNT TAP VSS cap_cmim w=7.72u l=7.72u

* BALUN
* Winding loss is a series resistor for Q 10 at 2.44 GHz. The gate winding resonates the
* compensated gates of the extracted core and carries the bias between INP and INN. Its two
* halves couple at 0.8 and together keep the 11.2 nH of a single winding.
LPRIMARY TAP PRIMARY_LOSS 1.329n
RPRIMARY PRIMARY_LOSS VSS 2.037
LGATEP INP GATEP_LOSS 3.118n
RGATEP GATEP_LOSS CENTRE 8.605
LGATEN CENTRE GATEN_LOSS 3.118n
RGATEN GATEN_LOSS INN 8.605
KGATE LGATEP LGATEN 0.8
KBALUNP LPRIMARY LGATEP 0.759
KBALUNN LPRIMARY LGATEN 0.759

* GATE COMMON-MODE TERMINATION
* The common-mode second harmonic at the gates mixes with the fundamental in the
* common-source devices and advances the phase with the drive. The centre tap returns it to
* VSS through the halves' 0.62 nH leakage inductance, 8 ohm and 10 pF, which sets the
* termination for the least AM-PM at ff_cold and leaves the differential mode unchanged.
XTRAPR CENTRE TRAP VSS rsil w=8u l=8u ; 8.1 ohm
XTRAPC1 TRAP VSS cap_cmim w=57.7u l=57.7u ; 5 pF
XTRAPC2 TRAP VSS cap_cmim w=57.7u l=57.7u ; 5 pF

.ends in_resonator
