amiphase common-mode kick
* Codes of the ff_cold trim, so run it at ff_cold. Other corners set bcode and vcode with --at.
.param bcode=4 vcode=0
.option method=gear reltol=1e-4
.include netlist/amiphase.spice
.include bench/pins.inc

RSOURCE rfin 0 50
RLOAD rfout 0 50
XDUT rfin rfout vdd 0 iref bias3 bias2 bias1 bias0 vppsel2 vppsel1 vppsel0 att1 att0 en isense amiphase

* KICKS
* 5 mA for 50 ps into both drains in phase at 1 ns, then into both gates at 11 ns. The 10 ns
* between them lets the supply resonance near 0.65 GHz and the gate centre tap's near 0.9 GHz
* die away, or show that they do not.
IDRAINP 0 xdut.outp PULSE(0 5m 1n 10p 10p 50p 1)
IDRAINN 0 xdut.outn PULSE(0 5m 1n 10p 10p 50p 1)
IGATEP 0 xdut.inp PULSE(0 5m 11n 10p 10p 50p 1)
IGATEN 0 xdut.inn PULSE(0 5m 11n 10p 10p 50p 1)

.control
save xdut.outp xdut.outn xdut.inp xdut.inn vdd
tran 1p 21n 0 2p
let drain_cm = (v(xdut.outp) + v(xdut.outn))/2
let gate_cm = (v(xdut.inp) + v(xdut.inn))/2
let pin = v(vdd)

* EARLY AND LATE WINDOWS
* 0.1 to 0.6 ns after each kick, and 8 ns later
meas tran drain_early_max max drain_cm from=1.1n to=1.6n
meas tran drain_early_min min drain_cm from=1.1n to=1.6n
meas tran drain_late_max max drain_cm from=9.1n to=9.6n
meas tran drain_late_min min drain_cm from=9.1n to=9.6n
meas tran gate_early_max max gate_cm from=11.1n to=11.6n
meas tran gate_early_min min gate_cm from=11.1n to=11.6n
meas tran gate_late_max max gate_cm from=19.1n to=19.6n
meas tran gate_late_min min gate_cm from=19.1n to=19.6n
meas tran pin_early_max max pin from=1.1n to=2.6n
meas tran pin_early_min min pin from=1.1n to=2.6n
meas tran pin_late_max max pin from=9.1n to=10.6n
meas tran pin_late_min min pin from=9.1n to=10.6n
let drain_early_mv = 1e3*(drain_early_max - drain_early_min)
let drain_late_mv = 1e3*(drain_late_max - drain_late_min)
let gate_early_mv = 1e3*(gate_early_max - gate_early_min)
let gate_late_mv = 1e3*(gate_late_max - gate_late_min)
let pin_early_mv = 1e3*(pin_early_max - pin_early_min)
let pin_late_mv = 1e3*(pin_late_max - pin_late_min)
print drain_early_mv drain_late_mv gate_early_mv gate_late_mv pin_early_mv pin_late_mv

* waveforms for the ringing frequency
set wr_singlescale
set wr_vecnames
wrdata cm_kick.txt drain_cm gate_cm pin
.endc
.end
