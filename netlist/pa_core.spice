.subckt pa_core INP INN OUTP OUTN VCASP VCASN GREP REPD VPP ISENSE VSS

* One instance a finger, as the extraction simulates the drawn core. Every RF finger
* shares half of each neighbouring diffusion strip, so as = ad = 0.19 um times the width.

* P SIDE
* Common source, 8 fingers of 40 um. 320 um at 4 mA sits near weak inversion, so the
* current expands with the drive.
XCSP1 CASP INP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSP2 CASP INP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSP3 CASP INP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSP4 CASP INP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSP5 CASP INP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSP6 CASP INP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSP7 CASP INP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSP8 CASP INP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
* Cascode, 20 fingers of 50 um. The HV gate poly has 20 ohm/sq on the RF view, and wider
* fingers put enough resistance in series with the gate that the cascode node swings and
* the stage compresses early (runs/op1db/attempt_6.md).
XCGP1 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP2 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP3 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP4 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP5 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP6 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP7 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP8 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP9 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP10 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP11 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP12 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP13 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP14 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP15 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP16 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP17 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP18 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP19 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGP20 OUTP VCASP CASP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
* Compensation, 8 fingers of 20 um, half the common-source width. A larger PMOS over-
* compensates at ff_cold, where AM-PM is worst, and narrow fingers keep the gate loss down.
XCMP1 VPP INP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMP2 VPP INP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMP3 VPP INP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMP4 VPP INP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMP5 VPP INP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMP6 VPP INP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMP7 VPP INP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMP8 VPP INP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1

* N SIDE
* Same as the P side
XCSN1 CASN INN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSN2 CASN INN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSN3 CASN INN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSN4 CASN INN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSN5 CASN INN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSN6 CASN INN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSN7 CASN INN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCSN8 CASN INN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1
XCGN1 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN2 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN3 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN4 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN5 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN6 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN7 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN8 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN9 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN10 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN11 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN12 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN13 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN14 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN15 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN16 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN17 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN18 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN19 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCGN20 OUTN VCASN CASN VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XCMN1 VPP INN VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMN2 VPP INN VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMN3 VPP INN VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMN4 VPP INN VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMN5 VPP INN VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMN6 VPP INN VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMN7 VPP INN VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
XCMN8 VPP INN VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1

* NEUTRALISATION
* 110 fF from each gate to the opposite CS drain cancels most of the CS gate-drain capacitance
* of the extracted core, where the kit's pre-layout estimate is dropped. Near 2.8 GHz mu falls
* by about 0.002 per fF of neutralisation, and 260 fF took it under 1. At 110 fF it stays over
* 1.05 with the caps 15 % large (runs/stability.md).
XCNP INP CASN cap_cmim w=8.5u l=8.5u
XCNN INN CASP cap_cmim w=8.5u l=8.5u

* BIAS REPLICA
* One common-source finger (1/8 of one side) under five cascode fingers (1/4 of one side), the
* cascode gate on VCASP like the main cascode's. The DAC current enters at REPD, which bias_dac
* holds 0.6 of GREP above GREP, so the cascode stays in saturation and the replica's drain
* follows the main common-source drains over supply and temperature. The cascode runs at half
* the main density, for a smaller saturation voltage at ff with 1.35 V and 85 C.
XREPCS REP GREP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u
* A dummy a side at the main pitch gives it the main fingers' shared diffusion. Each is
* shorted on the strip it shares, VSS on the source side and REP on the drain side.
XREPDS VSS VSS VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=13.6p ad=7.6p ps=80.68u pd=40.38u
XREPDD REP REP REP VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=13.6p ps=40.38u pd=80.68u
* The cascode fingers share VCASP with the main cascode, so the extraction puts them on the
* RF view, and they are described that way here.
XREPCG1 REPD VCASP REP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XREPCG2 REPD VCASP REP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XREPCG3 REPD VCASP REP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XREPCG4 REPD VCASP REP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1
XREPCG5 REPD VCASP REP VSS sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1

* VPP SENSE
* One finger of the compensation PMOS, between two dummies shorted on the strip each shares,
* VPP on the source side and ISENSE on the drain side
XSENSE ISENSE GREP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u
XSENSEDS VPP VPP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=3.8p ps=40.68u pd=20.38u
XSENSEDD ISENSE ISENSE ISENSE VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=6.8p ps=20.38u pd=40.68u

* ROW DUMMIES
* One at each end of the compensation row, so that its outer fingers see the same poly pitch
XCMD1 VPP VPP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XCMD2 VPP VPP VPP VPP sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.ends pa_core
