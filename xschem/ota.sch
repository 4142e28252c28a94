v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 pF, 3% loss into the NMOS gate} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CNP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gnp}
T {1.5 pF, 3% loss into the PMOS gate} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CPP model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=gpp}
T {260k, input corner 0.6 MHz, light load on IF1} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RNP w=0.5e-6 l=88e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l5 lab=gnp}
C {lab_pin.sym} 800 30 0 1 {name=l6 lab=ibias}
T {70k, with CPP a 105 ns pole, fast enough for the start-up and DAC2 common-mode steps} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RPP w=0.5e-6 l=24e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l7 lab=gpp}
C {lab_pin.sym} 1200 30 0 1 {name=l8 lab=cmi}
T {20 replica units, 200 uA; fT near 20 GHz keeps Cin low} 1640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNP l=0.13u w=18u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=dnp}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=gnp}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=vss}
T {cascode; narrower costs ss_cold headroom, wider Cout} 2040 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNCP l=0.13u w=12u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 2020 30 0 1 {name=l15 lab=dnp}
C {lab_pin.sym} 2020 0 0 1 {name=l16 lab=vss}
T {20 load units, same current as MNP} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPP l=0.13u w=24u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=dpp}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=gpp}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {cascode; narrower costs ss_cold headroom, wider Cout} 440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPCP l=0.13u w=18u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=dpp}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=vdd}
T {10.8k, with the cascode ro sets Ro 8k} 840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RSP w=0.5e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 800 330 0 1 {name=l26 lab=cm}
T {1 pF, 3% loss into the NMOS gate} 1240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CNN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l27 lab=inn}
C {lab_pin.sym} 1200 330 0 1 {name=l28 lab=gnn}
T {1.5 pF, 3% loss into the PMOS gate} 1640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CPN model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l29 lab=inn}
C {lab_pin.sym} 1600 330 0 1 {name=l30 lab=gpn}
T {260k, input corner 0.6 MHz, light load on IF1} 2040 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=RNN w=0.5e-6 l=88e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l31 lab=gnn}
C {lab_pin.sym} 2000 330 0 1 {name=l32 lab=ibias}
T {70k, with CPN a 105 ns pole, fast enough for the start-up and DAC2 common-mode steps} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RPN w=0.5e-6 l=24e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l33 lab=gpn}
C {lab_pin.sym} 0 630 0 1 {name=l34 lab=cmi}
T {20 replica units, 200 uA; fT near 20 GHz keeps Cin low} 440 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNN l=0.13u w=18u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l35 lab=dnn}
C {lab_pin.sym} 380 600 0 0 {name=l36 lab=gnn}
C {lab_pin.sym} 420 630 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l38 lab=vss}
T {cascode; narrower costs ss_cold headroom, wider Cout} 840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNCN l=0.13u w=12u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 780 600 0 0 {name=l40 lab=vcn}
C {lab_pin.sym} 820 630 0 1 {name=l41 lab=dnn}
C {lab_pin.sym} 820 600 0 1 {name=l42 lab=vss}
T {20 load units, same current as MNN} 1240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPN l=0.13u w=24u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l43 lab=dpn}
C {lab_pin.sym} 1180 600 0 0 {name=l44 lab=gpn}
C {lab_pin.sym} 1220 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l46 lab=vdd}
T {cascode; narrower costs ss_cold headroom, wider Cout} 1640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPCN l=0.13u w=18u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 1580 600 0 0 {name=l48 lab=vcp}
C {lab_pin.sym} 1620 570 0 1 {name=l49 lab=dpn}
C {lab_pin.sym} 1620 600 0 1 {name=l50 lab=vdd}
T {10.8k, with the cascode ro sets Ro 8k} 2040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RSN w=0.5e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 2000 630 0 1 {name=l52 lab=cm}
T {one unit of MNP, 10 uA} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MRN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l53 lab=rn}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 20 930 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l56 lab=vss}
T {one unit of MNCP} 440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MRNC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l57 lab=ibias}
C {lab_pin.sym} 380 900 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 420 930 0 1 {name=l59 lab=rn}
C {lab_pin.sym} 420 900 0 1 {name=l60 lab=vss}
T {half unit, 5 uA} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MBS l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l61 lab=bs}
C {lab_pin.sym} 780 900 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 820 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l64 lab=vss}
T {low density holds MBS Vds near the replica's} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MBSC l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 1180 900 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1220 930 0 1 {name=l67 lab=bs}
C {lab_pin.sym} 1220 900 0 1 {name=l68 lab=vss}
T {weak inversion, low Vdsat} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPW l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 1580 900 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 1620 870 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=l72 lab=vdd}
T {copies MPW, works down to 0.1 V Vsd} 2040 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MBN l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l73 lab=vcn}
C {lab_pin.sym} 1980 900 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 2020 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2020 900 0 1 {name=l76 lab=vdd}
T {feeds MNW} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPW2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l77 lab=vbn}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 20 1170 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l80 lab=vdd}
T {weak inversion, low Vdsat} 440 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNW l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} 380 1200 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 420 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l84 lab=vss}
T {copies MNW, works down to 0.1 V Vds} 840 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MBP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l85 lab=vcp}
C {lab_pin.sym} 780 1200 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 820 1230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l88 lab=vss}
T {MPP density at 5 uA} 1240 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MCP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l89 lab=vcpd}
C {lab_pin.sym} 1180 1200 0 0 {name=l90 lab=vcpd}
C {lab_pin.sym} 1220 1170 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l92 lab=vdd}
T {98k, drop sets MPP Vsd} 1640 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RCP w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l93 lab=vcpd}
C {lab_pin.sym} 1600 1230 0 1 {name=l94 lab=vcp}
T {98k, drop sets MNP Vds} 2040 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RCN w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l95 lab=vcn}
C {lab_pin.sym} 2000 1230 0 1 {name=l96 lab=vcnd}
T {MNP density at 5 uA} 40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MCN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l97 lab=vcnd}
C {lab_pin.sym} -20 1500 0 0 {name=l98 lab=vcnd}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l100 lab=vss}
T {260k, 2.3 uA divider} 440 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1500 0 0 {name=RRT w=0.5e-6 l=88e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 400 1530 0 1 {name=l102 lab=vref}
T {260k, 2.3 uA divider} 840 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1500 0 0 {name=RRB w=0.5e-6 l=88e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 1 {name=l103 lab=vref}
C {lab_pin.sym} 800 1530 0 1 {name=l104 lab=vss}
T {0.34 pF, filters vref} 1240 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CR model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l105 lab=vref}
C {lab_pin.sym} 1200 1530 0 1 {name=l106 lab=vss}
T {two units, 20 uA tail} 1640 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MET l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l107 lab=et}
C {lab_pin.sym} 1580 1500 0 0 {name=l108 lab=ibias}
C {lab_pin.sym} 1620 1530 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l110 lab=vss}
T {wide and long, low Vgs keeps MET saturated at ss_cold} 2040 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=ME1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l111 lab=e1}
C {lab_pin.sym} 1980 1500 0 0 {name=l112 lab=cm}
C {lab_pin.sym} 2020 1530 0 1 {name=l113 lab=et}
C {lab_pin.sym} 2020 1500 0 1 {name=l114 lab=vss}
T {wide and long, low Vgs keeps MET saturated at ss_cold} 40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=ME2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l115 lab=cmo}
C {lab_pin.sym} -20 1800 0 0 {name=l116 lab=vref}
C {lab_pin.sym} 20 1830 0 1 {name=l117 lab=et}
C {lab_pin.sym} 20 1800 0 1 {name=l118 lab=vss}
T {MPP density at 6.7 uA} 440 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=ML1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l119 lab=l1}
C {lab_pin.sym} 380 1800 0 0 {name=l120 lab=e1}
C {lab_pin.sym} 420 1770 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l122 lab=vdd}
T {MPCP density at 6.7 uA} 840 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MLC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 1 {name=l123 lab=e1}
C {lab_pin.sym} 780 1800 0 0 {name=l124 lab=vcp}
C {lab_pin.sym} 820 1770 0 1 {name=l125 lab=l1}
C {lab_pin.sym} 820 1800 0 1 {name=l126 lab=vdd}
T {long, so it cancels only part of ML1 gm; more gain costs phase margin at ff and -40 C} 1240 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MX1 l=0.26u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l127 lab=e1}
C {lab_pin.sym} 1180 1800 0 0 {name=l128 lab=cmo}
C {lab_pin.sym} 1220 1770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l130 lab=vdd}
T {MPP density at 6.7 uA} 1640 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=ML2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l131 lab=l2}
C {lab_pin.sym} 1580 1800 0 0 {name=l132 lab=cmo}
C {lab_pin.sym} 1620 1770 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1620 1800 0 1 {name=l134 lab=vdd}
T {MPCP density at 6.7 uA} 2040 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MLC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l135 lab=cmo}
C {lab_pin.sym} 1980 1800 0 0 {name=l136 lab=vcp}
C {lab_pin.sym} 2020 1770 0 1 {name=l137 lab=l2}
C {lab_pin.sym} 2020 1800 0 1 {name=l138 lab=vdd}
T {long, so it cancels only part of ML2 gm; more gain costs phase margin at ff and -40 C} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MX2 l=0.26u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l139 lab=cmo}
C {lab_pin.sym} -20 2100 0 0 {name=l140 lab=e1}
C {lab_pin.sym} 20 2070 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l142 lab=vdd}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 50 0 0 {name=p2 lab=inn}
C {opin.sym} -400 100 0 0 {name=p3 lab=outp}
C {opin.sym} -400 150 0 0 {name=p4 lab=outn}
C {opin.sym} -400 200 0 0 {name=p5 lab=cmo}
C {ipin.sym} -400 250 0 0 {name=p6 lab=cmi}
C {iopin.sym} -400 300 0 0 {name=p7 lab=ibias}
C {ipin.sym} -400 350 0 0 {name=p10 lab=clr}
C {ipin.sym} -400 400 0 0 {name=p11 lab=run}
C {iopin.sym} -400 450 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 500 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MHNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l1142 lab=gnp}
C {lab_pin.sym} -20 2300 0 0 {name=l1143 lab=clr}
C {lab_pin.sym} 20 2330 0 1 {name=l1144 lab=ibias}
C {lab_pin.sym} 20 2300 0 1 {name=l1145 lab=vss}
T {gate hold: the coupling caps would keep a stuck level for 0.3 us time constants} 50 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2300 0 0 {name=MHNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l1146 lab=gnn}
C {lab_pin.sym} 380 2300 0 0 {name=l1147 lab=clr}
C {lab_pin.sym} 420 2330 0 1 {name=l1148 lab=ibias}
C {lab_pin.sym} 420 2300 0 1 {name=l1149 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2300 0 0 {name=MHPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2270 0 1 {name=l1150 lab=cmi}
C {lab_pin.sym} 780 2300 0 0 {name=l1151 lab=run}
C {lab_pin.sym} 820 2330 0 1 {name=l1152 lab=gpp}
C {lab_pin.sym} 820 2300 0 1 {name=l1153 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2300 0 0 {name=MHPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 1 {name=l1154 lab=cmi}
C {lab_pin.sym} 1180 2300 0 0 {name=l1155 lab=run}
C {lab_pin.sym} 1220 2330 0 1 {name=l1156 lab=gpn}
C {lab_pin.sym} 1220 2300 0 1 {name=l1157 lab=vdd}
T {2u PMOS half, gnp sits near 0.67 V at ss_cold} 1640 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2300 0 0 {name=MHNP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2270 0 1 {name=l1158 lab=ibias}
C {lab_pin.sym} 1580 2300 0 0 {name=l1159 lab=run}
C {lab_pin.sym} 1620 2330 0 1 {name=l1160 lab=gnp}
C {lab_pin.sym} 1620 2300 0 1 {name=l1161 lab=vdd}
T {2u PMOS half, gnn sits near 0.67 V at ss_cold} 2040 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2300 0 0 {name=MHNN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 1 {name=l1162 lab=ibias}
C {lab_pin.sym} 1980 2300 0 0 {name=l1163 lab=run}
C {lab_pin.sym} 2020 2330 0 1 {name=l1164 lab=gnn}
C {lab_pin.sym} 2020 2300 0 1 {name=l1165 lab=vdd}
T {1u NMOS half, gpp sits near 0.4 V at ss_cold} 40 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MHPP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l1166 lab=gpp}
C {lab_pin.sym} -20 2600 0 0 {name=l1167 lab=clr}
C {lab_pin.sym} 20 2630 0 1 {name=l1168 lab=cmi}
C {lab_pin.sym} 20 2600 0 1 {name=l1169 lab=vss}
T {1u NMOS half, gpn sits near 0.4 V at ss_cold} 440 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=MHPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l1170 lab=gpn}
C {lab_pin.sym} 380 2600 0 0 {name=l1171 lab=clr}
C {lab_pin.sym} 420 2630 0 1 {name=l1172 lab=cmi}
C {lab_pin.sym} 420 2600 0 1 {name=l1173 lab=vss}
