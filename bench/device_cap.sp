device_cap

* IDLE BIAS AT TT
* Gate at the trimmed gate bias (bias code 5), cascode node at its idle level, drain and
* cascode gate at the supply
.param vgate=0.486 vcascode=0.406 vpp=0.886

* COMMON SOURCE, ONE FINGER
VLVG1 lvg1 0 dc {vgate} ac 1
VLVD1 lvd1 0 dc {vcascode} ac 0
VLVS1 lvs1 0 dc 0 ac 0
VLVB1 lvb1 0 0
XLV1 lvd1 lvg1 lvs1 lvb1 sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1 pre_layout=1
VLVG0 lvg0 0 dc {vgate} ac 1
VLVD0 lvd0 0 dc {vcascode} ac 0
VLVS0 lvs0 0 dc 0 ac 0
VLVB0 lvb0 0 0
XLV0 lvd0 lvg0 lvs0 lvb0 sg13_lv_nmos w=40u l=0.13u ng=1 as=7.6p ad=7.6p ps=40.38u pd=40.38u rfmode=1 pre_layout=0

* CASCODE, ONE FINGER
VHVG1 hvg1 0 dc {vdd} ac 1
VHVD1 hvd1 0 dc {vdd} ac 0
VHVS1 hvs1 0 dc {vcascode} ac 0
VHVB1 hvb1 0 0
XHV1 hvd1 hvg1 hvs1 hvb1 sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1 pre_layout=1
VHVG0 hvg0 0 dc {vdd} ac 1
VHVD0 hvd0 0 dc {vdd} ac 0
VHVS0 hvs0 0 dc {vcascode} ac 0
VHVB0 hvb0 0 0
XHV0 hvd0 hvg0 hvs0 hvb0 sg13_hv_nmos w=50u l=0.45u ng=1 as=9.5p ad=9.5p ps=50.38u pd=50.38u rfmode=1 pre_layout=0

* COMPENSATION, ONE FINGER
* Source, drain and well at V_PP (code 3), so only its whole gate capacitance is taken
VPMG1 pmg1 0 dc {vgate} ac 1
VPMW1 pmw1 0 {vpp}
XPM1 pmw1 pmg1 pmw1 pmw1 sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1 pre_layout=1
VPMG0 pmg0 0 dc {vgate} ac 1
VPMW0 pmw0 0 {vpp}
XPM0 pmw0 pmg0 pmw0 pmw0 sg13_lv_pmos w=20u l=0.13u ng=1 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1 pre_layout=0

.control
op

* GATE DRIVEN
* Gate current with only the gate driven gives the whole gate capacitance.
ac lin 1 2.44e9 2.44e9
let lv_cgg_pre1_ff = -imag(i(vlvg1))*1e15/(2*pi*2.44e9)
echo "lv_cgg_pre1_ff = $&lv_cgg_pre1_ff"
let lv_cgg_pre0_ff = -imag(i(vlvg0))*1e15/(2*pi*2.44e9)
echo "lv_cgg_pre0_ff = $&lv_cgg_pre0_ff"
let hv_cgg_pre1_ff = -imag(i(vhvg1))*1e15/(2*pi*2.44e9)
echo "hv_cgg_pre1_ff = $&hv_cgg_pre1_ff"
let hv_cgg_pre0_ff = -imag(i(vhvg0))*1e15/(2*pi*2.44e9)
echo "hv_cgg_pre0_ff = $&hv_cgg_pre0_ff"
let pm_cgg_pre1_ff = -imag(i(vpmg1))*1e15/(2*pi*2.44e9)
echo "pm_cgg_pre1_ff = $&pm_cgg_pre1_ff"
let pm_cgg_pre0_ff = -imag(i(vpmg0))*1e15/(2*pi*2.44e9)
echo "pm_cgg_pre0_ff = $&pm_cgg_pre0_ff"

* DRAIN DRIVEN
* The gate current answers the drain alone, so the channel current, which lags the gate
* through the gate resistance of the RF view, stays out of Cgd.
alter vlvg1 acmag = 0
alter vlvg0 acmag = 0
alter vpmg1 acmag = 0
alter vpmg0 acmag = 0
alter vhvg1 acmag = 0
alter vhvg0 acmag = 0
alter vlvd1 acmag = 1
alter vlvd0 acmag = 1
alter vhvd1 acmag = 1
alter vhvd0 acmag = 1
ac lin 1 2.44e9 2.44e9
let lv_cgd_pre1_ff = imag(i(vlvg1))*1e15/(2*pi*2.44e9)
echo "lv_cgd_pre1_ff = $&lv_cgd_pre1_ff"
let lv_cgd_pre0_ff = imag(i(vlvg0))*1e15/(2*pi*2.44e9)
echo "lv_cgd_pre0_ff = $&lv_cgd_pre0_ff"
let hv_cgd_pre1_ff = imag(i(vhvg1))*1e15/(2*pi*2.44e9)
echo "hv_cgd_pre1_ff = $&hv_cgd_pre1_ff"
let hv_cgd_pre0_ff = imag(i(vhvg0))*1e15/(2*pi*2.44e9)
echo "hv_cgd_pre0_ff = $&hv_cgd_pre0_ff"

* SOURCE DRIVEN
alter vlvd1 acmag = 0
alter vlvd0 acmag = 0
alter vhvd1 acmag = 0
alter vhvd0 acmag = 0
alter vlvs1 acmag = 1
alter vlvs0 acmag = 1
alter vhvs1 acmag = 1
alter vhvs0 acmag = 1
ac lin 1 2.44e9 2.44e9
let lv_cgs_pre1_ff = imag(i(vlvg1))*1e15/(2*pi*2.44e9)
echo "lv_cgs_pre1_ff = $&lv_cgs_pre1_ff"
let lv_cgs_pre0_ff = imag(i(vlvg0))*1e15/(2*pi*2.44e9)
echo "lv_cgs_pre0_ff = $&lv_cgs_pre0_ff"
let hv_cgs_pre1_ff = imag(i(vhvg1))*1e15/(2*pi*2.44e9)
echo "hv_cgs_pre1_ff = $&hv_cgs_pre1_ff"
let hv_cgs_pre0_ff = imag(i(vhvg0))*1e15/(2*pi*2.44e9)
echo "hv_cgs_pre0_ff = $&hv_cgs_pre0_ff"

.endc
.end
