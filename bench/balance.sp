amiphase idle current balance between the halves
.param bcode=7 vcode=2
.option method=gear reltol=1e-4
.include bench/pins.inc

* Blocks of the IP top, with the output transformer replaced by its DC path so that
* each half's drain current can be read.
VRF rfin 0 0
Xinput rfin inp inn 0 in_resonator
Xcore inp inn outp outn vcasp vcasn grep repd vpp isense 0 pa_core
Xbias iref bias3 bias2 bias1 bias0 grep repd inp inn en vdd 0 bias_dac
Xcascode vcasp vcasn vdd 0 casc_bias
Xvpp vppsel2 vppsel1 vppsel0 en vpp vdd 0 vpp_gen
VOUTP vdd outp 0
VOUTN vdd outn 0

.control
tran 10p 4n
meas tran ip avg i(voutp) from=2n to=4n
meas tran in avg i(voutn) from=2n to=4n
let iq_imbalance_pct = 200*abs(ip - in)/(ip + in)
let iq_total_ma = 1e3*(ip + in)
print iq_imbalance_pct iq_total_ma
.endc
.end
