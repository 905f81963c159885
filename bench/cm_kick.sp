amiphase common-mode kick
* Codes of the ff_cold trim (bias 5, V_PP 2), so run it at ff_cold.
.param bcode=5 vcode=2
.option method=gear reltol=1e-4
.include netlist/amiphase.spice
.include bench/pins.inc

RSOURCE rfin 0 50
RLOAD rfout 0 50
XDUT rfin rfout vdd 0 iref bias3 bias2 bias1 bias0 vppsel2 vppsel1 vppsel0 att1 att0 isense amiphase

* KICKS
* 5 mA for 50 ps into both drains in phase at 1 ns, then into both gates at 4 ns
IDRAINP 0 xdut.outp PULSE(0 5m 1n 10p 10p 50p 1)
IDRAINN 0 xdut.outn PULSE(0 5m 1n 10p 10p 50p 1)
IGATEP 0 xdut.inp PULSE(0 5m 4n 10p 10p 50p 1)
IGATEN 0 xdut.inn PULSE(0 5m 4n 10p 10p 50p 1)

.control
tran 1p 7n 0 2p
let drain_cm = (v(xdut.outp) + v(xdut.outn))/2
let gate_cm = (v(xdut.inp) + v(xdut.inn))/2
meas tran drain_early_max max drain_cm from=1.1n to=1.6n
meas tran drain_early_min min drain_cm from=1.1n to=1.6n
meas tran drain_late_max max drain_cm from=3.4n to=3.9n
meas tran drain_late_min min drain_cm from=3.4n to=3.9n
meas tran gate_early_max max gate_cm from=4.1n to=4.6n
meas tran gate_early_min min gate_cm from=4.1n to=4.6n
meas tran gate_late_max max gate_cm from=6.4n to=6.9n
meas tran gate_late_min min gate_cm from=6.4n to=6.9n
let drain_early_mv = 1e3*(drain_early_max - drain_early_min)
let drain_late_mv = 1e3*(drain_late_max - drain_late_min)
let gate_early_mv = 1e3*(gate_early_max - gate_early_min)
let gate_late_mv = 1e3*(gate_late_max - gate_late_min)
print drain_early_mv drain_late_mv gate_early_mv gate_late_mv
.endc
.end
