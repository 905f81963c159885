amiphase cascode headroom, one half at DC
* Cascode gate at the supply, as casc_bias holds it. The sweep drives the
* common-source gate and reads the cascode node at idle and at peak currents.

VDD vdd 0 {vdd}
VCASCODE vcas 0 {vdd}
VDRAIN drain 0 {vdd}
VGATE gate 0 0.5
VPP vpp 0 0.9
VSENSE isense 0 0
XCORE gate 0 drain vdd vcas vcas grep grep vpp isense 0 pa_core

.control
dc VGATE 0.3 1.2 0.005
let id = -i(VDRAIN)
meas dc vgs_idle_v find v(gate) when id=4m
meas dc vcascode_idle_v find v(xcore.casp) when id=4m
meas dc vcascode_20ma_v find v(xcore.casp) when id=20m
meas dc vcascode_25ma_v find v(xcore.casp) when id=24.6m
alter VDRAIN dc=0.6
dc VGATE 0.3 1.2 0.005
let id = -i(VDRAIN)
meas dc vcascode_20ma_low_drain_v find v(xcore.casp) when id=20m
.endc
.end
