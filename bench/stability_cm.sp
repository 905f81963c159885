amiphase common-mode stability
.param bcode=7 vcode=2 at_gate=0 at_cascode=0 at_drain=0
.include netlist/amiphase.spice
.include bench/pins.inc

RSOURCE rfin 0 50
RLOAD rfout 0 50
XDUT rfin rfout vdd 0 iref bias3 bias2 bias1 bias0 vppsel2 vppsel1 vppsel0 isense amiphase

* COMMON-MODE PROBES
* One ampere into both sides in phase, so each node's voltage is the common-mode
* impedance per side. A passive one-port keeps its real part positive.
IGATEP 0 xdut.inp dc 0 ac {at_gate}
IGATEN 0 xdut.inn dc 0 ac {at_gate}
ICASP 0 xdut.xcore.casp dc 0 ac {at_cascode}
ICASN 0 xdut.xcore.casn dc 0 ac {at_cascode}
IDRAINP 0 xdut.outp dc 0 ac {at_drain}
IDRAINN 0 xdut.outn dc 0 ac {at_drain}

.control
* every value printed as cm_re_min_ohm is judged: gates, cascode nodes, drains
alterparam at_gate=1
reset
ac lin 991 0.1g 10g
let gate = vecmin(real(v(xdut.inp)))
echo "cm_re_min_ohm = $&gate"
alterparam at_gate=0
alterparam at_cascode=1
reset
ac lin 991 0.1g 10g
let cascode = vecmin(real(v(xdut.xcore.casp)))
echo "cm_re_min_ohm = $&cascode"
alterparam at_cascode=0
alterparam at_drain=1
reset
ac lin 991 0.1g 10g
let drain = vecmin(real(v(xdut.outp)))
echo "cm_re_min_ohm = $&drain"
.endc
.end
