gate_cv

* SUPPLIES AND BIAS
VDD VDD 0 {vdd}
VPP VPP 0 0.87
* replica as a plain diode, its cascode drain (REPD) on GREP
IREPLICA VDD GREP 500u
VSENSE ISENSE 0 0

* GATE DRIVE
VGATEP INP 0 dc 0.6 ac 1
VGATEN INN 0 0.6

XCORE INP INN VDD VDD VDD VDD GREP GREP VPP ISENSE 0 pa_core

.control
op
let npoints = 27
let vgate = vector(npoints)
let ctotal = vector(npoints)
let cpmos = vector(npoints)
let gtotal = vector(npoints)
let omega = 2*pi*2.44e9

* C(V) SWEEP
* The PMOS returns its gate current through VPP, so i(VPP) splits it from the NMOS.
let k = 0
while k < npoints
  let vg = -0.1 + 0.05*k
  alter VGATEP dc = vg
  ac lin 1 2.44e9 2.44e9
  let ytotal = -i(VGATEP)
  let ypmos = i(VPP)
  set acplot = $curplot
  setplot op1
  let vgate[$&k] = vg
  let ctotal[$&k] = imag({$acplot}.ytotal)/omega
  let cpmos[$&k] = imag({$acplot}.ypmos)/omega
  let gtotal[$&k] = real({$acplot}.ytotal)
  destroy $acplot
  let k = k + 1
end
let cnmos = ctotal - cpmos
print vgate ctotal cpmos cnmos

* FIGURES
let cgate_min_ff = vecmin(ctotal)*1e15
let cgate_max_ff = vecmax(ctotal)*1e15
let cgate_flatness_pct = 200*(vecmax(ctotal)-vecmin(ctotal))/(vecmax(ctotal)+vecmin(ctotal))
let cnmos_min_ff = vecmin(cnmos)*1e15
let cnmos_max_ff = vecmax(cnmos)*1e15
let cnmos_flatness_pct = 200*(vecmax(cnmos)-vecmin(cnmos))/(vecmax(cnmos)+vecmin(cnmos))
echo "cgate_min_ff = $&cgate_min_ff"
echo "cgate_max_ff = $&cgate_max_ff"
echo "cgate_flatness_pct = $&cgate_flatness_pct"
echo "cnmos_min_ff = $&cnmos_min_ff"
echo "cnmos_max_ff = $&cnmos_max_ff"
echo "cnmos_flatness_pct = $&cnmos_flatness_pct"

* GATE CONDUCTANCE
* at 0.5 V, near the idle gate bias
let ggate_500mv_ms = gtotal[12]*1e3
let cgate_500mv_ff = ctotal[12]*1e15
echo "ggate_500mv_ms = $&ggate_500mv_ms"
echo "cgate_500mv_ff = $&cgate_500mv_ff"
.endc
.end
