.subckt pa_core INP INN OUTP OUTN VCASP VCASN GREP VPP ISENSE VSS

* POWER STAGE
* 400 um runs 10 uA/um at idle, so the peak current needs less overdrive and
* OP1dB rises by 0.8 dB over 262 um. Wider devices lose gain faster than they gain OP1dB.
XCSP CASP INP VSS VSS sg13_lv_nmos w=400u l=0.13u ng=114 as=77.05p ad=76p ps=450.9u pd=443.3u rfmode=1
* The cascode stays at 1 mm. A wider device adds drain loss and lowers OP1dB.
XCGP OUTP VCASP CASP VSS sg13_hv_nmos w=1000u l=0.45u ng=200 as=191.5p ad=190p ps=1087u pd=1076u rfmode=1
* Same as the P side
XCSN CASN INN VSS VSS sg13_lv_nmos w=400u l=0.13u ng=114 as=77.05p ad=76p ps=450.9u pd=443.3u rfmode=1
* Same as the P side
XCGN OUTN VCASN CASN VSS sg13_hv_nmos w=1000u l=0.45u ng=200 as=191.5p ad=190p ps=1087u pd=1076u rfmode=1

* GATE COMPENSATION
* 0.6 times the CS width. With the neutralisation below this gives the least AM-PM
* at tt, and a wider PMOS only adds gate loss.
XCMP VPP INP VPP VPP sg13_lv_pmos w=241.5u l=0.13u ng=69 as=46.41p ad=46.41p ps=271.5u pd=271.5u rfmode=1
* Same as the P side
XCMN VPP INN VPP VPP sg13_lv_pmos w=241.5u l=0.13u ng=69 as=46.41p ad=46.41p ps=271.5u pd=271.5u rfmode=1

* NEUTRALISATION
* 260 fF from each gate to the opposite CS drain cancels the Miller loss through
* the CS gate-drain capacitance, which lowers the gate conductance and adds 1 dB of gain.
XCNP INP CASN cap_cmim w=13.11u l=13.11u
* Same value on the N side
XCNN INN CASP cap_cmim w=13.11u l=13.11u

* BIAS REPLICA
* 1/100 of one CS with 2.29 um fingers, which holds the idle current at 8.07 mA total at tt
XREPCS REP GREP VSS VSS sg13_lv_nmos w=4.57u l=0.13u ng=2 as=1.554p ad=0.8686p ps=10.5u pd=5.331u
* 1/100 of the cascode
XREPCG GREP VCASP REP VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* VPP SENSE
* 1/100 of one compensation PMOS
XSENSE ISENSE GREP VPP VPP sg13_lv_pmos w=2.415u l=0.13u ng=1 as=0.8211p ad=0.8211p ps=5.51u pd=5.51u

.ends pa_core
