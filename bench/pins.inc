* A 1 Tohm shunt on every node keeps the first transient step solvable where a
* code pin only sees gate capacitance (it draws 1 pA at 1 V)
.option rshunt=1e12

* SUPPLY AND REFERENCE
* The PA regulator, from "A Low Quiescent Current Fast Settling Capacitor-less Low Drop Out
* Regulator Employing Multiple Loops" (Indonesian Journal of Electrical Engineering and Computer
* Science, vol. 10, no. 3, June 2018): load regulation 0.095 uV/mA, and 134.23 mV of transient
* settling in 240.8 ns for a 0 to 100 mA step with 40 pF at its output. The loop holds the output
* at DC. Above its bandwidth, about 3 MHz from the settling time, the output is 1.34 ohm
* (134 mV / 100 mA), so 1.34 ohm sits across 71 nH (1.34 ohm / (2 pi 3 MHz)). The 40 pF is at the
* regulator, and 1 nH with 0.1 ohm of routing leads on to the IP's VDD pin.
VVDD regulator_loop 0 {vdd}
RREGULATOR_DC regulator_loop regulator_core 95u
RREGULATOR regulator_core regulator_out 1.34
LREGULATOR regulator_core regulator_out 71n
CREGULATOR regulator_out 0 40p
RROUTE regulator_out route 0.1
LROUTE route vdd 1n

* The radio's reference sink: 10 uA with 1 Mohm of output resistance, which, like the NMOS
* mirror output it stands for, runs out of current below about 0.1 V when EN opens the pin
BIREF iref 0 I=10u*tanh(v(iref)/25m)
RIREF iref 0 1meg
VISENSE isense 0 0

* TRIM PINS
* Static pins at the codes the tester trim picks at typical, through 1 kohm with 50 ps edges
VBIAS0 bias0_drive 0 PULSE({vdd*(floor(bcode/1)-2*floor(bcode/2))} {vdd*(floor(bcode/1)-2*floor(bcode/2))} 0 50p 50p 1 2)
VBIAS1 bias1_drive 0 PULSE({vdd*(floor(bcode/2)-2*floor(bcode/4))} {vdd*(floor(bcode/2)-2*floor(bcode/4))} 0 50p 50p 1 2)
VBIAS2 bias2_drive 0 PULSE({vdd*(floor(bcode/4)-2*floor(bcode/8))} {vdd*(floor(bcode/4)-2*floor(bcode/8))} 0 50p 50p 1 2)
VBIAS3 bias3_drive 0 PULSE({vdd*(floor(bcode/8)-2*floor(bcode/16))} {vdd*(floor(bcode/8)-2*floor(bcode/16))} 0 50p 50p 1 2)
RBIAS0 bias0_drive bias0 1k
RBIAS1 bias1_drive bias1 1k
RBIAS2 bias2_drive bias2 1k
RBIAS3 bias3_drive bias3 1k
VVPP0 vpp0_drive 0 PULSE({vdd*(floor(vcode/1)-2*floor(vcode/2))} {vdd*(floor(vcode/1)-2*floor(vcode/2))} 0 50p 50p 1 2)
VVPP1 vpp1_drive 0 PULSE({vdd*(floor(vcode/2)-2*floor(vcode/4))} {vdd*(floor(vcode/2)-2*floor(vcode/4))} 0 50p 50p 1 2)
VVPP2 vpp2_drive 0 PULSE({vdd*(floor(vcode/4)-2*floor(vcode/8))} {vdd*(floor(vcode/4)-2*floor(vcode/8))} 0 50p 50p 1 2)
RVPP0 vpp0_drive vppsel0 1k
RVPP1 vpp1_drive vppsel1 1k
RVPP2 vpp2_drive vppsel2 1k

* ATTENUATOR PINS
* 0 dB unless a bench sets acode (ATT0 the 3 dB bit, ATT1 the 6 dB bit)
.param acode=0
VATT0 att0_drive 0 PULSE({vdd*(floor(acode/1)-2*floor(acode/2))} {vdd*(floor(acode/1)-2*floor(acode/2))} 0 50p 50p 1 2)
VATT1 att1_drive 0 PULSE({vdd*(floor(acode/2)-2*floor(acode/4))} {vdd*(floor(acode/2)-2*floor(acode/4))} 0 50p 50p 1 2)
RATT0 att0_drive att0 1k
RATT1 att1_drive att1 1k

* ENABLE PIN
* High (transmit) unless a bench sets en=0. A bench that steps EN sets en_fall and en_rise, the
* starts of its 10 ns edges; the defaults lie past every run.
.param en=1 en_fall=1 en_rise=2
VEN en_drive 0 PWL(0 {vdd*en} {en_fall} {vdd*en} {en_fall+10n} 0 {en_rise} 0 {en_rise+10n} {vdd*en})
REN en_drive en 1k
