* amiphase-driver IP top

.subckt amiphase RFIN RFOUT VDD VSS IREF BIAS3 BIAS2 BIAS1 BIAS0 VPPSEL2 VPPSEL1 VPPSEL0 ATT1 ATT0 EN ISENSE

* RF PATH
Xattenuator RFIN RFIN_ATT ATT1 ATT0 VDD VSS attenuator
Xinput RFIN_ATT INP INN VSS in_resonator
Xcore INP INN OUTP OUTN VCASP VCASN GREP REPD VPP ISENSE VSS pa_core
Xoutput OUTP OUTN RFOUT VDD VSS out_xfmr

* BIAS
Xbias IREF BIAS3 BIAS2 BIAS1 BIAS0 GREP REPD INP INN EN VDD VSS bias_dac
Xcascode VCASP VCASN VDD VSS casc_bias
Xvpp VPPSEL2 VPPSEL1 VPPSEL0 EN VPP VDD VSS vpp_gen

* WIRE LOADS
* Estimates for the routes outside the drawn cells, between them and the schematic blocks.
* Each drawn cell's own wiring comes from its extraction. GREP and REPD (pa_core to bias_dac) and
* V_PP (pa_core to vpp_gen) join drawn cells and carry no estimate.
Xwire_inp INP VSS cparasitic c=25f
Xwire_inn INN VSS cparasitic c=25f
Xwire_outp OUTP VSS cparasitic c=40f
Xwire_outn OUTN VSS cparasitic c=40f
Xwire_vcasp VCASP VSS cparasitic c=15f
Xwire_vcasn VCASN VSS cparasitic c=15f
Xwire_isense ISENSE VSS cparasitic c=30f
Xwire_rfin RFIN VSS cparasitic c=20f
Xwire_rfin_att RFIN_ATT VSS cparasitic c=20f
Xwire_rfout RFOUT VSS cparasitic c=20f

.ends amiphase
