* DECODE GATES

.subckt vpp_gen_inv A Y VDD VSS
* Minimum length, PMOS at twice the NMOS width for a mid-rail threshold. The pins are static,
* so speed does not matter.
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vpp_gen_inv

* TAP SELECT

.subckt vpp_gen_select LOW HIGH OUT SEL SEL_N VDD VSS
* Two transmission gates: OUT follows LOW while SEL is low, HIGH while it is high. The PMOS
* carries every tap at ss_cold, where the NMOS is nearly off above 0.6 V. Three levels in series
* give about 7 kohm at the lowest tap at ss_cold, which only the sub-microampere sense current
* flows through.
XPLOW OUT SEL LOW VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XNLOW OUT SEL_N LOW VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPHIGH OUT SEL_N HIGH VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XNHIGH OUT SEL HIGH VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends vpp_gen_select

* V_PP GENERATOR

.subckt vpp_gen VPPSEL2 VPPSEL1 VPPSEL0 EN VPP VDD VSS

* ENABLE
* EN low opens the string at its top, so it draws no current and every tap, and V_PP, falls to
* VSS through it. The switch is 4 x 5 um: about 0.1 kohm at ss_cold, 0.25 % of the 40 kohm
* string, which scales every tap alike and so leaves the steps in proportion.
XENN EN en_n VDD VSS vpp_gen_inv
XSTRING_ON top en_n VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5p ad=3.8p ps=32u pd=21.52u

* CODE BUFFERS
* two inverters per bit, so each pin sees one gate
XB0N VPPSEL0 bit0_n VDD VSS vpp_gen_inv
XB0 bit0_n bit0 VDD VSS vpp_gen_inv
XB1N VPPSEL1 bit1_n VDD VSS vpp_gen_inv
XB1 bit1_n bit1 VDD VSS vpp_gen_inv
XB2N VPPSEL2 bit2_n VDD VSS vpp_gen_inv
XB2 bit2_n bit2 VDD VSS vpp_gen_inv

* BINARY TREE
* The bits steer the taps directly, so no one-hot decode is needed. Switch n-wells stay at VDD,
* because an n-well at VPP would forward-bias every off switch whose tap lies above VPP.
XL00 tap0 tap1 pair0 bit0 bit0_n VDD VSS vpp_gen_select
XL01 tap2 tap3 pair1 bit0 bit0_n VDD VSS vpp_gen_select
XL02 tap4 tap5 pair2 bit0 bit0_n VDD VSS vpp_gen_select
XL03 tap6 tap7 pair3 bit0 bit0_n VDD VSS vpp_gen_select
XL10 pair0 pair1 quad0 bit1 bit1_n VDD VSS vpp_gen_select
XL11 pair2 pair3 quad1 bit1 bit1_n VDD VSS vpp_gen_select
XL20 quad0 quad1 VPP bit2 bit2_n VDD VSS vpp_gen_select

* RESISTOR STRING
* 51 equal units of 790 ohm at tt (37 uA at ff_cold, 1.35 V, against 40 uA). Taps sit at 28, 31 ... 49
* units from VSS, which gives 0.549 to 0.961 of VDD in steps of 0.0588. Equal units keep the ratios
* independent of sheet and contact resistance.
XR1 VSS s1 VSS rppd w=1u l=2.8u
XR2 s1 s2 VSS rppd w=1u l=2.8u
XR3 s2 s3 VSS rppd w=1u l=2.8u
XR4 s3 s4 VSS rppd w=1u l=2.8u
XR5 s4 s5 VSS rppd w=1u l=2.8u
XR6 s5 s6 VSS rppd w=1u l=2.8u
XR7 s6 s7 VSS rppd w=1u l=2.8u
XR8 s7 s8 VSS rppd w=1u l=2.8u
XR9 s8 s9 VSS rppd w=1u l=2.8u
XR10 s9 s10 VSS rppd w=1u l=2.8u
XR11 s10 s11 VSS rppd w=1u l=2.8u
XR12 s11 s12 VSS rppd w=1u l=2.8u
XR13 s12 s13 VSS rppd w=1u l=2.8u
XR14 s13 s14 VSS rppd w=1u l=2.8u
XR15 s14 s15 VSS rppd w=1u l=2.8u
XR16 s15 s16 VSS rppd w=1u l=2.8u
XR17 s16 s17 VSS rppd w=1u l=2.8u
XR18 s17 s18 VSS rppd w=1u l=2.8u
XR19 s18 s19 VSS rppd w=1u l=2.8u
XR20 s19 s20 VSS rppd w=1u l=2.8u
XR21 s20 s21 VSS rppd w=1u l=2.8u
XR22 s21 s22 VSS rppd w=1u l=2.8u
XR23 s22 s23 VSS rppd w=1u l=2.8u
XR24 s23 s24 VSS rppd w=1u l=2.8u
XR25 s24 s25 VSS rppd w=1u l=2.8u
XR26 s25 s26 VSS rppd w=1u l=2.8u
XR27 s26 s27 VSS rppd w=1u l=2.8u
XR28 s27 tap0 VSS rppd w=1u l=2.8u
XR29 tap0 s29 VSS rppd w=1u l=2.8u
XR30 s29 s30 VSS rppd w=1u l=2.8u
XR31 s30 tap1 VSS rppd w=1u l=2.8u
XR32 tap1 s32 VSS rppd w=1u l=2.8u
XR33 s32 s33 VSS rppd w=1u l=2.8u
XR34 s33 tap2 VSS rppd w=1u l=2.8u
XR35 tap2 s35 VSS rppd w=1u l=2.8u
XR36 s35 s36 VSS rppd w=1u l=2.8u
XR37 s36 tap3 VSS rppd w=1u l=2.8u
XR38 tap3 s38 VSS rppd w=1u l=2.8u
XR39 s38 s39 VSS rppd w=1u l=2.8u
XR40 s39 tap4 VSS rppd w=1u l=2.8u
XR41 tap4 s41 VSS rppd w=1u l=2.8u
XR42 s41 s42 VSS rppd w=1u l=2.8u
XR43 s42 tap5 VSS rppd w=1u l=2.8u
XR44 tap5 s44 VSS rppd w=1u l=2.8u
XR45 s44 s45 VSS rppd w=1u l=2.8u
XR46 s45 tap6 VSS rppd w=1u l=2.8u
XR47 tap6 s47 VSS rppd w=1u l=2.8u
XR48 s47 s48 VSS rppd w=1u l=2.8u
XR49 s48 tap7 VSS rppd w=1u l=2.8u
XR50 tap7 s50 VSS rppd w=1u l=2.8u
XR51 s50 top VSS rppd w=1u l=2.8u

* BYPASS
* Two 64 um squares give 12.3 pF at tt and 11.1 pF at cap_bcs, above the 10 pF floor.
XC1 VPP VSS cap_cmim w=64u l=64u
XC2 VPP VSS cap_cmim w=64u l=64u

* SUPPLY DECOUPLING
* The top of the string and the tap switches' n-wells sit on VDD. One plate, as in bias_dac.
XDECAP VDD VSS cap_cmim w=72u l=72u ; 7.8 pF

.ends vpp_gen
