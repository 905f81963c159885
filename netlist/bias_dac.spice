.subckt bias_dac IREF BIAS3 BIAS2 BIAS1 BIAS0 GREP REPD INP INN EN VDD VSS

* Every current source is built from 0.5 um / 1 um units, ten to a 5 um finger, at about
* 1.5 uA a unit. The length keeps the mirror line near 3.5 pF, so the 10 uA reference slews it
* from VDD within 0.3 us after EN rises, while the units match to better than 1 % of an LSB.
* Wide fingers keep the extracted cell near a hundred devices, because every finger is simulated
* on its own in the staircase. One LSB is 20 units (two fingers), and the pedestal is 170 units
* (8.5 LSB), which puts code 7 near 0.5 mA. Unused currents are steered to VSS, so every source
* keeps its drain voltage whatever the code.

* ENABLE
* EN high applies the codes. EN low opens the reference from the IREF pin, pulls the mirror line
* to VDD so that no unit conducts, and pulls GREP, and through the feeds the RF gates, to VSS.
xeninvp en_n EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xeninvn en_n EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size
xenbufp en_i en_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xenbufn en_i en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size
xrefsn IREF en_i mirror VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u ; reference switch, a few mV at 10 uA
xrefsp IREF en_n mirror VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.24p ad=0.76p ps=9.24u pd=4.76u ; its PMOS half, for the low supply
xmiroff mirror EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; pulls 3.5 pF to VDD within 10 ns
xgrepoff GREP en_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.62p ad=0.62p ps=4.62u pd=4.62u ; about 0.3 kohm, well under the 10 kohm feeds

* REFERENCE MIRROR
xref mirror mirror VDD VDD sg13_lv_pmos w=3.05u l=1u ng=2 as=0.9455p ad=0.5795p ps=7.34u pd=3.81u ; two fingers, a pair about the array centre, sized for 6.6 units of the 5 um fingers

* PEDESTAL
xped ped mirror VDD VDD sg13_lv_pmos w=85u l=1u ng=17 as=16.75p ad=16.75p ps=96.7u pd=96.7u ; 170 units
xped_sw REPD VSS ped VDD sg13_lv_pmos w=85u l=0.13u ng=8 as=18.7p ad=16.15p ps=109.8u pd=88.04u ; always on, 0.5 um per unit like the code switches

* BIT 0
xsrc0 cell0 mirror VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.1p ad=1.9p ps=21.24u pd=10.76u ; 20 units
xon0 REPD code0_n cell0 VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.1p ad=3.1p ps=20.62u pd=20.62u ; 0.5 um per unit
xoff0 VSS BIAS0 cell0 VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.1p ad=3.1p ps=20.62u pd=20.62u ; matches xon0
xinvp0 code0_n BIAS0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xinvn0 code0_n BIAS0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size

* BIT 1
xsrc1 cell1 mirror VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5p ad=3.8p ps=32u pd=21.52u ; 40 units
xon1 REPD code1_n cell1 VDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.2p ad=3.8p ps=41.24u pd=20.76u ; 0.5 um per unit
xoff1 VSS BIAS1 cell1 VDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.2p ad=3.8p ps=41.24u pd=20.76u ; matches xon1
xinvp1 code1_n BIAS1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xinvn1 code1_n BIAS1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size

* BIT 2
xsrc2 cell2 mirror VDD VDD sg13_lv_pmos w=40u l=1u ng=8 as=8.8p ad=7.6p ps=53.52u pd=43.04u ; 80 units
xon2 REPD code2_n cell2 VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10p ad=7.6p ps=62u pd=41.52u ; 0.5 um per unit
xoff2 VSS BIAS2 cell2 VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10p ad=7.6p ps=62u pd=41.52u ; matches xon2
xinvp2 code2_n BIAS2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xinvn2 code2_n BIAS2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size

* BIT 3
xsrc3 cell3 mirror VDD VDD sg13_lv_pmos w=80u l=1u ng=16 as=16.4p ad=15.2p ps=96.56u pd=86.08u ; 160 units
xon3 REPD code3_n cell3 VDD sg13_lv_pmos w=80u l=0.13u ng=8 as=17.6p ad=15.2p ps=103.5u pd=83.04u ; 0.5 um per unit
xoff3 VSS BIAS3 cell3 VDD sg13_lv_pmos w=80u l=0.13u ng=8 as=17.6p ad=15.2p ps=103.5u pd=83.04u ; matches xon3
xinvp3 code3_n BIAS3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xinvn3 code3_n BIAS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size

* REPLICA LEVEL SHIFT
* The DAC current enters the replica's cascode drain (REPD), and the replica's gate (GREP) taps
* a divider from REPD to VSS, so REPD sits 1.6 times GREP. That keeps the replica's cascode out
* of triode while its drain follows the main common-source drains, which sit above GREP at ff
* with 1.35 V and 85 C. A larger ratio starves the DAC at ss with 1.2 V and -40 C. Eight equal
* rppd units set the ratio, and the 22.5 kohm bleed takes about 4 % of the DAC current, which
* the trim absorbs. 13.5 kohm still charges the gates' 7.5 pF within 0.7 us after EN rises.
xshift1 REPD shift1 VSS rppd w=1u l=17.3u ; 4.5 kohm a unit
xshift2 shift1 shift2 VSS rppd w=1u l=17.3u
xshift3 shift2 GREP VSS rppd w=1u l=17.3u
xbleed1 GREP bleed1 VSS rppd w=1u l=17.3u
xbleed2 bleed1 bleed2 VSS rppd w=1u l=17.3u
xbleed3 bleed2 bleed3 VSS rppd w=1u l=17.3u
xbleed4 bleed3 bleed4 VSS rppd w=1u l=17.3u
xbleed5 bleed4 VSS VSS rppd w=1u l=17.3u

* GATE FEEDS
xfeedp GREP INP VSS rppd w=1u l=38.4u ; 10 kohm, light load on the 800 ohm per side at the gates
xfeedn GREP INN VSS rppd w=1u l=38.4u ; 10 kohm, light load on the 800 ohm per side at the gates

* SUPPLY DECOUPLING
* One plate at the kit's 8 pF limit (72 um square, 5200 um2) gives the mirror sources a local
* return of 8.4 ohm at 2.44 GHz and 4.2 ohm at 4.88 GHz. The centre tap's damped plates hold down
* its resonance with the supply route.
XDECAP VDD VSS cap_cmim w=72u l=72u ; 7.8 pF

.ends bias_dac
