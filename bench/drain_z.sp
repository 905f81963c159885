drain_z

* SUPPLIES AND BIAS
VDD VDD 0 {vdd}
VPP VPP 0 0.87
* replica as a plain diode, its cascode drain (REPD) on GREP
IREPLICA VDD GREP 500u
VSENSE ISENSE 0 0
XFEEDP GREP INP 0 rppd w=1u l=38u
XFEEDN GREP INN 0 rppd w=1u l=38u
XCASP VDD VCASP 0 rppd w=1u l=38u
XCASN VDD VCASN 0 rppd w=1u l=38u
XBYPASSP VCASP 0 cap_cmim w=129u l=129u
XBYPASSN VCASN 0 cap_cmim w=129u l=129u

* RF PATH
RSOURCE RFIN 0 50
RLOAD RFOUT 0 50
XINPUT RFIN INP INN 0 in_resonator
XCORE INP INN OUTP OUTN VCASP VCASN GREP GREP VPP ISENSE 0 pa_core
XOUTPUT OUTP OUTN RFOUT VDD 0 out_xfmr

* DRAIN INJECTION
IDRAINP 0 OUTP dc 0 ac 1
IDRAINN 0 OUTN dc 0 ac 1

.control
op

* FUNDAMENTAL, DIFFERENTIAL
alter IDRAINN ac = -1
ac lin 1 2.44e9 2.44e9
let z1p_re = real(v(OUTP))
let z1p_im = imag(v(OUTP))
let z1n_re = real(-v(OUTN))
let z1n_im = imag(-v(OUTN))
echo "z1p_re = $&z1p_re"
echo "z1p_im = $&z1p_im"
echo "z1n_re = $&z1n_re"
echo "z1n_im = $&z1n_im"

* SECOND HARMONIC, COMMON MODE
alter IDRAINN ac = 1
ac lin 1 4.88e9 4.88e9
let z2p_re = real(v(OUTP))
let z2p_im = imag(v(OUTP))
let z2n_re = real(v(OUTN))
let z2n_im = imag(v(OUTN))

echo "z2p_re = $&z2p_re"
echo "z2p_im = $&z2p_im"
echo "z2n_re = $&z2n_re"
echo "z2n_im = $&z2n_im"
.endc
.end
