amiphase supply impedance at the VDD pin
* Codes of the tt trim (bias 5, V_PP 2), at tt.
.param bcode=5 vcode=2
.option method=gear reltol=1e-4
.include netlist/amiphase.spice
.include bench/pins.inc

RSOURCE rfin 0 50
RLOAD rfout 0 50
XDUT rfin rfout vdd 0 iref bias3 bias2 bias1 bias0 vppsel2 vppsel1 vppsel0 att1 att0 en isense amiphase

* PROBE
* 1 A into the pin, so v(vdd) is the pin impedance with the regulator, the route and the IP on it
IPIN 0 vdd dc 0 ac 1

.control
save v(vdd)
ac lin 991 0.1g 10g
let z_ohm = mag(v(vdd))
meas ac z_peak_ohm max z_ohm from=0.1g to=10g
meas ac z_0p5ghz_ohm find z_ohm at=0.5g
meas ac z_1ghz_ohm find z_ohm at=1g
meas ac z_f0_ohm find z_ohm at=2.44g
meas ac z_2f0_ohm find z_ohm at=4.88g
meas ac z_10ghz_ohm find z_ohm at=10g
let freq_ghz = frequency/1e9
set wr_singlescale
set wr_vecnames
wrdata supply_z.txt freq_ghz z_ohm
.endc
.end
