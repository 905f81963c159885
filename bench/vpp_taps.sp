V_PP tap sweep of vpp_gen, all eight codes in one transient

* LOAD STAND-IN
* Two compensation PMOS and the sense PMOS, each with source, drain and n-well at VPP.
.subckt vpp_load_standin VPP BIAS
XCOMPP VPP BIAS VPP VPP sg13_lv_pmos w=117u l=0.13u ng=26 as=23.58p ad=22.23p ps=136.5u pd=126.9u
XCOMPN VPP BIAS VPP VPP sg13_lv_pmos w=117u l=0.13u ng=26 as=23.58p ad=22.23p ps=136.5u pd=126.9u
XSENSE VPP BIAS VPP VPP sg13_lv_pmos w=1.17u l=0.13u ng=1 as=0.3978p ad=0.3978p ps=3.02u pd=3.02u
.ends vpp_load_standin

* SUPPLIES
VSUP vdd 0 {vdd}
VGATE gate 0 0.6

* CODE PINS
* Codes run 7, 0, 1 ... 7 in 2 us windows, so the first change is the full-scale step.
VC2 drive2 0 pwl(0 {vdd} 2u {vdd} 2.00005u 0 10u 0 10.00005u {vdd})
VC1 drive1 0 pwl(0 {vdd} 2u {vdd} 2.00005u 0 6u 0 6.00005u {vdd} 10u {vdd} 10.00005u 0 14u 0 14.00005u {vdd})
VC0 drive0 0 pwl(0 {vdd} 2u {vdd} 2.00005u 0 4u 0 4.00005u {vdd} 6u {vdd} 6.00005u 0 8u 0 8.00005u {vdd}
+ 10u {vdd} 10.00005u 0 12u 0 12.00005u {vdd} 14u {vdd} 14.00005u 0 16u 0 16.00005u {vdd})
RC2 drive2 sel2 1k
RC1 drive1 sel1 1k
RC0 drive0 sel0 1k

* DEVICE UNDER TEST
XDUT sel2 sel1 sel0 vdd vpp vdd 0 vpp_gen
XLOAD vpp gate vpp_load_standin

.option method=gear reltol=1e-4

.control
save v(vpp) v(vdd) vsup#branch
tran 2n 18u 0 10n

* TAP VOLTAGES
* Each code is read 10 ns before the end of its window.
meas tran vpp_code0_v find v(vpp) at=3.99u
meas tran vpp_code1_v find v(vpp) at=5.99u
meas tran vpp_code2_v find v(vpp) at=7.99u
meas tran vpp_code3_v find v(vpp) at=9.99u
meas tran vpp_code4_v find v(vpp) at=11.99u
meas tran vpp_code5_v find v(vpp) at=13.99u
meas tran vpp_code6_v find v(vpp) at=15.99u
meas tran vpp_code7_v find v(vpp) at=17.99u

* STEPS
let steps = vector(7)
let steps[0] = vpp_code1_v - vpp_code0_v
let steps[1] = vpp_code2_v - vpp_code1_v
let steps[2] = vpp_code3_v - vpp_code2_v
let steps[3] = vpp_code4_v - vpp_code3_v
let steps[4] = vpp_code5_v - vpp_code4_v
let steps[5] = vpp_code6_v - vpp_code5_v
let steps[6] = vpp_code7_v - vpp_code6_v
let step_min_mv = 1000*vecmin(steps)
let step_max_mv = 1000*vecmax(steps)

* STEP ERROR
* Against the ideal step of 3 units in 51 of the supply, in percent of that step
meas tran supply_v find v(vdd) at=17.99u
let ideal_step = 3*supply_v/51
let step_error_pct = 100*vecmax(abs(steps - ideal_step))/ideal_step

* STRING CURRENT
let supply_current = -vsup#branch
meas tran string_a avg supply_current from=17.8u to=17.99u
let string_ua = 1e6*string_a

* SETTLING
* The last 1 mV crossing of the error in each window, measured from the code change.
let error0 = abs(v(vpp) - vpp_code0_v)
let error1 = abs(v(vpp) - vpp_code1_v)
let error2 = abs(v(vpp) - vpp_code2_v)
let error3 = abs(v(vpp) - vpp_code3_v)
let error4 = abs(v(vpp) - vpp_code4_v)
let error5 = abs(v(vpp) - vpp_code5_v)
let error6 = abs(v(vpp) - vpp_code6_v)
let error7 = abs(v(vpp) - vpp_code7_v)
meas tran last0 when error0=1m cross=last from=2u to=3.99u
meas tran last1 when error1=1m cross=last from=4u to=5.99u
meas tran last2 when error2=1m cross=last from=6u to=7.99u
meas tran last3 when error3=1m cross=last from=8u to=9.99u
meas tran last4 when error4=1m cross=last from=10u to=11.99u
meas tran last5 when error5=1m cross=last from=12u to=13.99u
meas tran last6 when error6=1m cross=last from=14u to=15.99u
meas tran last7 when error7=1m cross=last from=16u to=17.99u
let settle = vector(8)
let settle[0] = last0 - 2u
let settle[1] = last1 - 4u
let settle[2] = last2 - 6u
let settle[3] = last3 - 8u
let settle[4] = last4 - 10u
let settle[5] = last5 - 12u
let settle[6] = last6 - 14u
let settle[7] = last7 - 16u
let vpp_settle_ns = 1e9*vecmax(settle)

print step_min_mv step_max_mv step_error_pct string_ua vpp_settle_ns
.endc

.end
