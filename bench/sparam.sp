amiphase two-port S-parameters and stability
.param bcode=7 vcode=2
.include netlist/amiphase.spice
.include bench/pins.inc

* PORTS
VPORT1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 rfout 0 dc 0 ac 0 portnum 2 z0 50

XDUT rfin rfout vdd 0 iref bias3 bias2 bias1 bias0 vppsel2 vppsel1 vppsel0 isense amiphase

.control
* CARRIER
sp lin 1 2.44g 2.44g
let s11_db = db(S_1_1)
let s21_db = db(S_2_1)
print s11_db s21_db

* STABILITY, 0.1 TO 10 GHZ
sp lin 991 0.1g 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
let mu_min = vecmin(mu)
print mu_min

* HIGHEST BIAS CODE
alterparam bcode=15
reset
sp lin 991 0.1g 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
let mu_min = vecmin(mu)
print mu_min
.endc
.end
