core_ratio
.option method=gear reltol=1e-4

* SUPPLIES
* cascode gates and drains at the supply
VOUTP vdd_outp outp 0
VOUTN vdd_outn outn 0
VSUPP vdd_outp 0 {vdd}
VSUPN vdd_outn 0 {vdd}
VVCASP vcasp 0 {vdd}
VVCASN vcasn 0 {vdd}
VVPP vpp 0 0.9
VISENSE isense 0 0

* REPLICA FEED
* 500 uA is the replica's share of 8 mA. The feed has 100 kohm of output resistance and enters
* the replica's cascode drain, with GREP on the level-shift divider of bias_dac (eight 4.5 kohm
* rppd units). Both gates follow GREP through 10 kohm.
IREP 0 feed 500u
RREP feed 0 100k
VREP feed repd 0
XSHIFT feed grep 0 rppd w=1u l=51.9u
XBLEED grep 0 0 rppd w=1u l=86.5u
RINP grep inp 10k
RINN grep inn 10k

Xcore inp inn outp outn vcasp vcasn grep repd vpp isense 0 pa_core

.control
tran 10p 1n

* HALF AGAINST 8 REPLICAS
meas tran ihalf avg i(voutp) from=0.5n to=1n
meas tran irep avg i(vrep) from=0.5n to=1n
let ratio_error_pct = 100*abs(ihalf/(8*irep) - 1)
print ratio_error_pct
.endc
.end
