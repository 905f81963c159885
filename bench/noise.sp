amiphase output noise floor
.param bcode=7 vcode=2
.include netlist/amiphase.spice
.include bench/pins.inc

VSOURCE source 0 dc 0 ac 1
RSOURCE source rfin 50
RLOAD rfout 0 50

XDUT rfin rfout vdd 0 iref bias3 bias2 bias1 bias0 vppsel2 vppsel1 vppsel0 isense amiphase

.control
noise v(rfout) vsource lin 1 2.44g 2.44g
setplot noise1
* noise power delivered into the 50 ohm load, per hertz
let density = onoise_spectrum
let floor_dbm_hz = 10*log10(density^2/50/1m)
print floor_dbm_hz
.endc
.end
