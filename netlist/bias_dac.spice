.subckt bias_dac IREF BIAS3 BIAS2 BIAS1 BIAS0 GREP INP INN VDD VSS

* Every current source is built from one unit finger, 2 um / 4 um at about 1.3 uA. The long
* channel gives matching and output resistance and keeps the unit in saturation down to 0.25 V
* across it at ss_cold. One LSB is two units, and the pedestal is 17 units (8.5 LSB), which puts
* code 7 at 40 uA and spans 0.55 to 1.52 times it. Unused currents are steered to VSS, so every
* source keeps its drain voltage whatever the code.

* REFERENCE MIRROR
xref IREF IREF VDD VDD sg13_lv_pmos w=16.5u l=4u ng=8 as=3.754p ad=3.135p ps=24.27u pd=19.54u ; 8.25 units, code 7 at 40 uA with 10.7 uA in IREF

* PEDESTAL
xped ped IREF VDD VDD sg13_lv_pmos w=34u l=4u ng=17 as=6.76p ad=6.76p ps=42.76u pd=42.76u ; 17 units
xped_sw GREP VSS ped VDD sg13_lv_pmos w=8.5u l=0.13u ng=4 as=2.252p ad=1.615p ps=14.87u pd=10.02u ; always on, 0.5 um per unit like the code switches

* BIT 0
xsrc0 cell0 IREF VDD VDD sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 2 units
xon0 GREP code0_n cell0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 um per unit
xoff0 VSS BIAS0 cell0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xon0
xinvp0 code0_n BIAS0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xinvn0 code0_n BIAS0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size

* BIT 1
xsrc1 cell1 IREF VDD VDD sg13_lv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 units
xon1 GREP code1_n cell1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.5 um per unit
xoff1 VSS BIAS1 cell1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xon1
xinvp1 code1_n BIAS1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xinvn1 code1_n BIAS1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size

* BIT 2
xsrc2 cell2 IREF VDD VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 8 units
xon2 GREP code2_n cell2 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 0.5 um per unit
xoff2 VSS BIAS2 cell2 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches xon2
xinvp2 code2_n BIAS2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xinvn2 code2_n BIAS2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size

* BIT 3
xsrc3 cell3 IREF VDD VDD sg13_lv_pmos w=32u l=4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; 16 units
xon3 GREP code3_n cell3 VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 0.5 um per unit
xoff3 VSS BIAS3 cell3 VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; matches xon3
xinvp3 code3_n BIAS3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xinvn3 code3_n BIAS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size

* GATE FEEDS
xfeedp GREP INP VSS rppd w=1u l=38.4u ; 10 kohm, light load on the 800 ohm per side at the gates
xfeedn GREP INN VSS rppd w=1u l=38.4u ; 10 kohm, light load on the 800 ohm per side at the gates

.ends bias_dac
