.subckt pa_core INP INN OUTP OUTN VCASP VCASN GREP VPP ISENSE VSS

* POWER STAGE
XCSP CASP INP VSS VSS sg13_lv_nmos w=175u l=0.13u ng=50 as=34.3p ad=33.25p ps=201.6u pd=194u rfmode=1  ; gain against OP1dB at ss_hot
XCGP OUTP VCASP CASP VSS sg13_hv_nmos w=1000u l=0.45u ng=200 as=191.5p ad=190p ps=1087u pd=1076u rfmode=1  ; peak current at ss_cold with VCAS at VDD
XCSN CASN INN VSS VSS sg13_lv_nmos w=175u l=0.13u ng=50 as=34.3p ad=33.25p ps=201.6u pd=194u rfmode=1  ; gain against OP1dB at ss_hot
XCGN OUTN VCASN CASN VSS sg13_hv_nmos w=1000u l=0.45u ng=200 as=191.5p ad=190p ps=1087u pd=1076u rfmode=1  ; peak current at ss_cold with VCAS at VDD

* GATE COMPENSATION
* The width is nearly four times the oxide-charge estimate, because the simulated
* PMOS step is broader and smaller than the NMOS step it has to cancel.
XCMP VPP INP VPP VPP sg13_lv_pmos w=448u l=0.13u ng=128 as=86.17p ad=85.12p ps=504.2u pd=496.6u rfmode=1  ; flattest large-signal gate C at VPP 0.87 V
XCMN VPP INN VPP VPP sg13_lv_pmos w=448u l=0.13u ng=128 as=86.17p ad=85.12p ps=504.2u pd=496.6u rfmode=1  ; flattest large-signal gate C at VPP 0.87 V

* BIAS REPLICA
* The replica finger is 2 um rather than 1.75 um, because the narrow finger
* carries 13 % less current per micron and the mirror must hold 100 at tt.
XREPCS REP GREP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 uA for 4 mA per side
XREPCG GREP VCASP REP VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; 1/100 of the cascode

* VPP SENSE
XSENSE ISENSE GREP VPP VPP sg13_lv_pmos w=4.48u l=0.13u ng=1 as=1.523p ad=1.523p ps=9.64u pd=9.64u  ; 1/100 of one compensation PMOS

.ends pa_core
