dac_codes: bias DAC current into a stand-in replica, all 16 codes

.option method=gear reltol=1e-4
.param tcode=100n

* REPLICA STAND-IN
.subckt replica_standin GREP REPD VCAS VSS
xlv drain GREP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xhv REPD VCAS drain VSS sg13_hv_nmos w=250u l=0.45u ng=5 as=47.5p ad=47.5p ps=251.9u pd=251.9u
.ends replica_standin

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vcas vcas 0 {vdd}
iref iref 0 10u
rref iref 0 1meg

* CODE PINS
vcode0 code0 0 pulse(0 {vdd} {tcode} 50p 50p {tcode-50p} {2*tcode})
vcode1 code1 0 pulse(0 {vdd} {2*tcode} 50p 50p {2*tcode-50p} {4*tcode})
vcode2 code2 0 pulse(0 {vdd} {4*tcode} 50p 50p {4*tcode-50p} {8*tcode})
vcode3 code3 0 pulse(0 {vdd} {8*tcode} 50p 50p {8*tcode-50p} {16*tcode})
rcode0 code0 bias0 1k
rcode1 code1 bias1 1k
rcode2 code2 bias2 1k
rcode3 code3 bias3 1k

* DEVICE UNDER TEST
xdac iref bias3 bias2 bias1 bias0 grep repd inp inn vdd vdd 0 bias_dac
vsense repd repd_replica 0
xreplica grep repd_replica vcas 0 replica_standin
cinp inp 0 250f
cinn inn 0 250f

.control
save i(vsense) i(vdd) v(grep)
tran 0.5n 1600n
linearize

* Each code is averaged over the last 30 % of its 100 ns slot, 200 points per slot after linearize.
let isense = i(vsense) * 1e6
let idd_all = -i(vdd) * 1e6
let vgrep_all = v(grep)
let icode = vector(16)
let vgrep = vector(16)
let idd = vector(16)
let k = 0
while k < 16
  let first = k * 200 + 140
  let last = k * 200 + 198
  let icode[k] = mean(isense[$&first,$&last])
  let vgrep[k] = mean(vgrep_all[$&first,$&last])
  let idd[k] = mean(idd_all[$&first,$&last])
  let k = k + 1
end

* FIGURES
let step = icode[1,15] - icode[0,14]
let lsb_avg = (icode[15] - icode[0]) / 15
let dnl = abs(step / lsb_avg - 1)
let nearest = 0
let k = 1
while k < 16
  if abs(icode[k] - 470) < abs(icode[nearest] - 470)
    let nearest = k
  end
  let k = k + 1
end

let k = 0
while k < 16
  let value = icode[k]
  echo i_code{$&k}_ua = $&value
  let k = k + 1
end
let lsb_max_pct = 100 * vecmax(step) / icode[7]
let lsb_min_pct = 100 * vecmin(step) / icode[7]
let range_lo = icode[0] / icode[$&nearest]
let range_hi = icode[15] / icode[$&nearest]
let dnl_max_lsb = vecmax(dnl)
let vgrep_code0_v = vgrep[0]
let vgrep_code7_v = vgrep[7]
let vgrep_code15_v = vgrep[15]
let idd_block_ua = idd[7]
print lsb_max_pct lsb_min_pct range_lo range_hi dnl_max_lsb
print vgrep_code0_v vgrep_code7_v vgrep_code15_v idd_block_ua
echo nearest_470ua_code = $&nearest
.endc

.end
