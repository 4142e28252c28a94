v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {opin.sym} -600 80 0 0 {name=p3 lab=ifp}
C {opin.sym} -600 120 0 0 {name=p4 lab=ifn}
C {opin.sym} -600 160 0 0 {name=p5 lab=senp}
C {opin.sym} -600 200 0 0 {name=p6 lab=senn}
C {ipin.sym} -600 240 0 0 {name=p7 lab=p1}
C {ipin.sym} -600 280 0 0 {name=p8 lab=p2}
C {ipin.sym} -600 320 0 0 {name=p9 lab=p3}
C {ipin.sym} -600 360 0 0 {name=p10 lab=p4}
C {ipin.sym} -600 400 0 0 {name=p11 lab=ph1}
C {ipin.sym} -600 440 0 0 {name=p12 lab=ph2}
C {ipin.sym} -600 480 0 0 {name=p13 lab=ph3}
C {ipin.sym} -600 520 0 0 {name=p14 lab=ph4}
C {ipin.sym} -600 560 0 0 {name=p15 lab=q1}
C {ipin.sym} -600 600 0 0 {name=p16 lab=qb1}
C {ipin.sym} -600 640 0 0 {name=p17 lab=q2}
C {ipin.sym} -600 680 0 0 {name=p18 lab=qb2}
C {ipin.sym} -600 720 0 0 {name=p19 lab=q3}
C {ipin.sym} -600 760 0 0 {name=p20 lab=qb3}
C {ipin.sym} -600 800 0 0 {name=p21 lab=q4}
C {ipin.sym} -600 840 0 0 {name=p22 lab=qb4}
C {iopin.sym} -600 880 0 0 {name=p23 lab=vdd}
C {iopin.sym} -600 920 0 0 {name=p24 lab=vss}
T {input resistors} -400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -200 0 0 {name=Rinp w=4e-6 l=61.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -230 0 1 {name=l25 lab=inp}
C {lab_pin.sym} -400 -170 0 1 {name=l26 lab=ifp}
T {Rin 4k per side} -370 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -60 0 0 {name=Rinn w=4e-6 l=61.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -90 0 1 {name=l27 lab=inn}
C {lab_pin.sym} -400 -30 0 1 {name=l28 lab=ifn}
T {path 1} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSP1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=ifp}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 20 -170 0 1 {name=l31 lab=c1p1}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=vss}
T {Ron 710 at ss_cold, 18% of Rin} 50 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MSN1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l33 lab=ifn}
C {lab_pin.sym} -20 -80 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 20 -50 0 1 {name=l35 lab=c1n1}
C {lab_pin.sym} 20 -80 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -200 0 0 {name=MKP1 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -230 0 1 {name=l37 lab=c1p1}
C {lab_pin.sym} -270 -200 0 0 {name=l38 lab=p1}
C {lab_pin.sym} -230 -170 0 1 {name=l39 lab=senp}
C {lab_pin.sym} -230 -200 0 1 {name=l40 lab=vss}
T {Kelvin sense: no signal current crosses these, so the OTA sees the plate, not Ron times the current} -200 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -80 0 0 {name=MKN1 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -110 0 1 {name=l41 lab=c1n1}
C {lab_pin.sym} -270 -80 0 0 {name=l42 lab=p1}
C {lab_pin.sym} -230 -50 0 1 {name=l43 lab=senn}
C {lab_pin.sym} -230 -80 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 -200 0 0 {name=CA1 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -230 0 1 {name=l45 lab=c1p1}
C {lab_pin.sym} 250 -170 0 1 {name=l46 lab=c1n1}
T {12.5 pF floating as two anti-parallel halves, 13 pF with the plate caps} 280 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 -80 0 0 {name=CB1 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -110 0 1 {name=l47 lab=c1n1}
C {lab_pin.sym} 250 -50 0 1 {name=l48 lab=c1p1}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CGP1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l49 lab=c1p1}
C {lab_pin.sym} 400 -170 0 1 {name=l50 lab=vss}
T {1 pF a plate holds the floating pair's common mode: without it the switches' charge pulls both plates below ground} 430 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -80 0 0 {name=CGN1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -110 0 1 {name=l51 lab=c1n1}
C {lab_pin.sym} 400 -50 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=RFP1 w=2e-6 l=26.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 50 0 1 {name=l53 lab=ifp}
C {lab_pin.sym} 0 110 0 1 {name=l54 lab=fp1}
T {Rf1 = Rin x 0.962 less driver Ron: Rin also charges IF1 in the non-overlap. 2 um wide for less IF1 capacitance} 30 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 80 0 0 {name=RFN1 w=2e-6 l=26.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 50 0 1 {name=l55 lab=ifn}
C {lab_pin.sym} 250 110 0 1 {name=l56 lab=fn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l57 lab=phb1}
C {lab_pin.sym} -20 240 0 0 {name=l58 lab=ph1}
C {lab_pin.sym} 20 210 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l60 lab=vdd}
T {enable inverter} 50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l61 lab=phb1}
C {lab_pin.sym} -20 340 0 0 {name=l62 lab=ph1}
C {lab_pin.sym} 20 370 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MDPU1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l65 lab=up1}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=q1}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l68 lab=vdd}
T {stack Ron 320 to 640 ohm, equal for both decisions} 50 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MEPU1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=fp1}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=phb1}
C {lab_pin.sym} 20 570 0 1 {name=l71 lab=up1}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MEPD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l73 lab=fp1}
C {lab_pin.sym} -20 700 0 0 {name=l74 lab=ph1}
C {lab_pin.sym} 20 730 0 1 {name=l75 lab=dp1}
C {lab_pin.sym} 20 700 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MDPD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l77 lab=dp1}
C {lab_pin.sym} -20 800 0 0 {name=l78 lab=q1}
C {lab_pin.sym} 20 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 500 0 0 {name=MDNU1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 530 0 1 {name=l81 lab=un1}
C {lab_pin.sym} 230 500 0 0 {name=l82 lab=qb1}
C {lab_pin.sym} 270 470 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 270 500 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MENU1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 630 0 1 {name=l85 lab=fn1}
C {lab_pin.sym} 230 600 0 0 {name=l86 lab=phb1}
C {lab_pin.sym} 270 570 0 1 {name=l87 lab=un1}
C {lab_pin.sym} 270 600 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 700 0 0 {name=MEND1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 670 0 1 {name=l89 lab=fn1}
C {lab_pin.sym} 230 700 0 0 {name=l90 lab=ph1}
C {lab_pin.sym} 270 730 0 1 {name=l91 lab=dn1}
C {lab_pin.sym} 270 700 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=MDND1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 1 {name=l93 lab=dn1}
C {lab_pin.sym} 230 800 0 0 {name=l94 lab=qb1}
C {lab_pin.sym} 270 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 270 800 0 1 {name=l96 lab=vss}
T {path 2} 600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MSP2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l97 lab=ifp}
C {lab_pin.sym} 580 -200 0 0 {name=l98 lab=p2}
C {lab_pin.sym} 620 -170 0 1 {name=l99 lab=c1p2}
C {lab_pin.sym} 620 -200 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MSN2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l101 lab=ifn}
C {lab_pin.sym} 580 -80 0 0 {name=l102 lab=p2}
C {lab_pin.sym} 620 -50 0 1 {name=l103 lab=c1n2}
C {lab_pin.sym} 620 -80 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -200 0 0 {name=MKP2 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -230 0 1 {name=l105 lab=c1p2}
C {lab_pin.sym} 330 -200 0 0 {name=l106 lab=p2}
C {lab_pin.sym} 370 -170 0 1 {name=l107 lab=senp}
C {lab_pin.sym} 370 -200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -80 0 0 {name=MKN2 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -110 0 1 {name=l109 lab=c1n2}
C {lab_pin.sym} 330 -80 0 0 {name=l110 lab=p2}
C {lab_pin.sym} 370 -50 0 1 {name=l111 lab=senn}
C {lab_pin.sym} 370 -80 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 850 -200 0 0 {name=CA2 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 -230 0 1 {name=l113 lab=c1p2}
C {lab_pin.sym} 850 -170 0 1 {name=l114 lab=c1n2}
C {sg13g2_pr/cap_cmim.sym} 850 -80 0 0 {name=CB2 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 -110 0 1 {name=l115 lab=c1n2}
C {lab_pin.sym} 850 -50 0 1 {name=l116 lab=c1p2}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CGP2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l117 lab=c1p2}
C {lab_pin.sym} 1000 -170 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -80 0 0 {name=CGN2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -110 0 1 {name=l119 lab=c1n2}
C {lab_pin.sym} 1000 -50 0 1 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 600 80 0 0 {name=RFP2 w=2e-6 l=26.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 50 0 1 {name=l121 lab=ifp}
C {lab_pin.sym} 600 110 0 1 {name=l122 lab=fp2}
C {sg13g2_pr/rppd.sym} 850 80 0 0 {name=RFN2 w=2e-6 l=26.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 50 0 1 {name=l123 lab=ifn}
C {lab_pin.sym} 850 110 0 1 {name=l124 lab=fn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l125 lab=phb2}
C {lab_pin.sym} 580 240 0 0 {name=l126 lab=ph2}
C {lab_pin.sym} 620 210 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 620 240 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l129 lab=phb2}
C {lab_pin.sym} 580 340 0 0 {name=l130 lab=ph2}
C {lab_pin.sym} 620 370 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 620 340 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MDPU2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l133 lab=up2}
C {lab_pin.sym} 580 500 0 0 {name=l134 lab=q2}
C {lab_pin.sym} 620 470 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MEPU2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l137 lab=fp2}
C {lab_pin.sym} 580 600 0 0 {name=l138 lab=phb2}
C {lab_pin.sym} 620 570 0 1 {name=l139 lab=up2}
C {lab_pin.sym} 620 600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MEPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l141 lab=fp2}
C {lab_pin.sym} 580 700 0 0 {name=l142 lab=ph2}
C {lab_pin.sym} 620 730 0 1 {name=l143 lab=dp2}
C {lab_pin.sym} 620 700 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MDPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l145 lab=dp2}
C {lab_pin.sym} 580 800 0 0 {name=l146 lab=q2}
C {lab_pin.sym} 620 830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 500 0 0 {name=MDNU2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 530 0 1 {name=l149 lab=un2}
C {lab_pin.sym} 830 500 0 0 {name=l150 lab=qb2}
C {lab_pin.sym} 870 470 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 870 500 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 600 0 0 {name=MENU2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 630 0 1 {name=l153 lab=fn2}
C {lab_pin.sym} 830 600 0 0 {name=l154 lab=phb2}
C {lab_pin.sym} 870 570 0 1 {name=l155 lab=un2}
C {lab_pin.sym} 870 600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 700 0 0 {name=MEND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 670 0 1 {name=l157 lab=fn2}
C {lab_pin.sym} 830 700 0 0 {name=l158 lab=ph2}
C {lab_pin.sym} 870 730 0 1 {name=l159 lab=dn2}
C {lab_pin.sym} 870 700 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 800 0 0 {name=MDND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 770 0 1 {name=l161 lab=dn2}
C {lab_pin.sym} 830 800 0 0 {name=l162 lab=qb2}
C {lab_pin.sym} 870 830 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 870 800 0 1 {name=l164 lab=vss}
T {path 3} 1200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MSP3 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l165 lab=ifp}
C {lab_pin.sym} 1180 -200 0 0 {name=l166 lab=p3}
C {lab_pin.sym} 1220 -170 0 1 {name=l167 lab=c1p3}
C {lab_pin.sym} 1220 -200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MSN3 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l169 lab=ifn}
C {lab_pin.sym} 1180 -80 0 0 {name=l170 lab=p3}
C {lab_pin.sym} 1220 -50 0 1 {name=l171 lab=c1n3}
C {lab_pin.sym} 1220 -80 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -200 0 0 {name=MKP3 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -230 0 1 {name=l173 lab=c1p3}
C {lab_pin.sym} 930 -200 0 0 {name=l174 lab=p3}
C {lab_pin.sym} 970 -170 0 1 {name=l175 lab=senp}
C {lab_pin.sym} 970 -200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -80 0 0 {name=MKN3 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -110 0 1 {name=l177 lab=c1n3}
C {lab_pin.sym} 930 -80 0 0 {name=l178 lab=p3}
C {lab_pin.sym} 970 -50 0 1 {name=l179 lab=senn}
C {lab_pin.sym} 970 -80 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1450 -200 0 0 {name=CA3 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -230 0 1 {name=l181 lab=c1p3}
C {lab_pin.sym} 1450 -170 0 1 {name=l182 lab=c1n3}
C {sg13g2_pr/cap_cmim.sym} 1450 -80 0 0 {name=CB3 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -110 0 1 {name=l183 lab=c1n3}
C {lab_pin.sym} 1450 -50 0 1 {name=l184 lab=c1p3}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=CGP3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l185 lab=c1p3}
C {lab_pin.sym} 1600 -170 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -80 0 0 {name=CGN3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -110 0 1 {name=l187 lab=c1n3}
C {lab_pin.sym} 1600 -50 0 1 {name=l188 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 80 0 0 {name=RFP3 w=2e-6 l=26.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 50 0 1 {name=l189 lab=ifp}
C {lab_pin.sym} 1200 110 0 1 {name=l190 lab=fp3}
C {sg13g2_pr/rppd.sym} 1450 80 0 0 {name=RFN3 w=2e-6 l=26.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 50 0 1 {name=l191 lab=ifn}
C {lab_pin.sym} 1450 110 0 1 {name=l192 lab=fn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l193 lab=phb3}
C {lab_pin.sym} 1180 240 0 0 {name=l194 lab=ph3}
C {lab_pin.sym} 1220 210 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1220 240 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 340 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 310 0 1 {name=l197 lab=phb3}
C {lab_pin.sym} 1180 340 0 0 {name=l198 lab=ph3}
C {lab_pin.sym} 1220 370 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1220 340 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MDPU3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l201 lab=up3}
C {lab_pin.sym} 1180 500 0 0 {name=l202 lab=q3}
C {lab_pin.sym} 1220 470 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1220 500 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MEPU3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l205 lab=fp3}
C {lab_pin.sym} 1180 600 0 0 {name=l206 lab=phb3}
C {lab_pin.sym} 1220 570 0 1 {name=l207 lab=up3}
C {lab_pin.sym} 1220 600 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MEPD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l209 lab=fp3}
C {lab_pin.sym} 1180 700 0 0 {name=l210 lab=ph3}
C {lab_pin.sym} 1220 730 0 1 {name=l211 lab=dp3}
C {lab_pin.sym} 1220 700 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MDPD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l213 lab=dp3}
C {lab_pin.sym} 1180 800 0 0 {name=l214 lab=q3}
C {lab_pin.sym} 1220 830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 500 0 0 {name=MDNU3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 530 0 1 {name=l217 lab=un3}
C {lab_pin.sym} 1430 500 0 0 {name=l218 lab=qb3}
C {lab_pin.sym} 1470 470 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1470 500 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 600 0 0 {name=MENU3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 630 0 1 {name=l221 lab=fn3}
C {lab_pin.sym} 1430 600 0 0 {name=l222 lab=phb3}
C {lab_pin.sym} 1470 570 0 1 {name=l223 lab=un3}
C {lab_pin.sym} 1470 600 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 700 0 0 {name=MEND3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 670 0 1 {name=l225 lab=fn3}
C {lab_pin.sym} 1430 700 0 0 {name=l226 lab=ph3}
C {lab_pin.sym} 1470 730 0 1 {name=l227 lab=dn3}
C {lab_pin.sym} 1470 700 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 800 0 0 {name=MDND3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 770 0 1 {name=l229 lab=dn3}
C {lab_pin.sym} 1430 800 0 0 {name=l230 lab=qb3}
C {lab_pin.sym} 1470 830 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1470 800 0 1 {name=l232 lab=vss}
T {path 4} 1800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MSP4 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l233 lab=ifp}
C {lab_pin.sym} 1780 -200 0 0 {name=l234 lab=p4}
C {lab_pin.sym} 1820 -170 0 1 {name=l235 lab=c1p4}
C {lab_pin.sym} 1820 -200 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -80 0 0 {name=MSN4 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 1 {name=l237 lab=ifn}
C {lab_pin.sym} 1780 -80 0 0 {name=l238 lab=p4}
C {lab_pin.sym} 1820 -50 0 1 {name=l239 lab=c1n4}
C {lab_pin.sym} 1820 -80 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 0 0 {name=MKP4 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -230 0 1 {name=l241 lab=c1p4}
C {lab_pin.sym} 1530 -200 0 0 {name=l242 lab=p4}
C {lab_pin.sym} 1570 -170 0 1 {name=l243 lab=senp}
C {lab_pin.sym} 1570 -200 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -80 0 0 {name=MKN4 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -110 0 1 {name=l245 lab=c1n4}
C {lab_pin.sym} 1530 -80 0 0 {name=l246 lab=p4}
C {lab_pin.sym} 1570 -50 0 1 {name=l247 lab=senn}
C {lab_pin.sym} 1570 -80 0 1 {name=l248 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2050 -200 0 0 {name=CA4 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2050 -230 0 1 {name=l249 lab=c1p4}
C {lab_pin.sym} 2050 -170 0 1 {name=l250 lab=c1n4}
C {sg13g2_pr/cap_cmim.sym} 2050 -80 0 0 {name=CB4 model=cap_cmim w=64.5e-6 l=64.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2050 -110 0 1 {name=l251 lab=c1n4}
C {lab_pin.sym} 2050 -50 0 1 {name=l252 lab=c1p4}
C {sg13g2_pr/cap_cmim.sym} 2200 -200 0 0 {name=CGP4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 1 {name=l253 lab=c1p4}
C {lab_pin.sym} 2200 -170 0 1 {name=l254 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 -80 0 0 {name=CGN4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -110 0 1 {name=l255 lab=c1n4}
C {lab_pin.sym} 2200 -50 0 1 {name=l256 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 80 0 0 {name=RFP4 w=2e-6 l=26.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 50 0 1 {name=l257 lab=ifp}
C {lab_pin.sym} 1800 110 0 1 {name=l258 lab=fp4}
C {sg13g2_pr/rppd.sym} 2050 80 0 0 {name=RFN4 w=2e-6 l=26.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2050 50 0 1 {name=l259 lab=ifn}
C {lab_pin.sym} 2050 110 0 1 {name=l260 lab=fn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=MIP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l261 lab=phb4}
C {lab_pin.sym} 1780 240 0 0 {name=l262 lab=ph4}
C {lab_pin.sym} 1820 210 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1820 240 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 340 0 0 {name=MIN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=l265 lab=phb4}
C {lab_pin.sym} 1780 340 0 0 {name=l266 lab=ph4}
C {lab_pin.sym} 1820 370 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1820 340 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MDPU4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l269 lab=up4}
C {lab_pin.sym} 1780 500 0 0 {name=l270 lab=q4}
C {lab_pin.sym} 1820 470 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1820 500 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MEPU4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l273 lab=fp4}
C {lab_pin.sym} 1780 600 0 0 {name=l274 lab=phb4}
C {lab_pin.sym} 1820 570 0 1 {name=l275 lab=up4}
C {lab_pin.sym} 1820 600 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MEPD4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l277 lab=fp4}
C {lab_pin.sym} 1780 700 0 0 {name=l278 lab=ph4}
C {lab_pin.sym} 1820 730 0 1 {name=l279 lab=dp4}
C {lab_pin.sym} 1820 700 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MDPD4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l281 lab=dp4}
C {lab_pin.sym} 1780 800 0 0 {name=l282 lab=q4}
C {lab_pin.sym} 1820 830 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 500 0 0 {name=MDNU4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 530 0 1 {name=l285 lab=un4}
C {lab_pin.sym} 2030 500 0 0 {name=l286 lab=qb4}
C {lab_pin.sym} 2070 470 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 2070 500 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 600 0 0 {name=MENU4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 630 0 1 {name=l289 lab=fn4}
C {lab_pin.sym} 2030 600 0 0 {name=l290 lab=phb4}
C {lab_pin.sym} 2070 570 0 1 {name=l291 lab=un4}
C {lab_pin.sym} 2070 600 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 700 0 0 {name=MEND4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 670 0 1 {name=l293 lab=fn4}
C {lab_pin.sym} 2030 700 0 0 {name=l294 lab=ph4}
C {lab_pin.sym} 2070 730 0 1 {name=l295 lab=dn4}
C {lab_pin.sym} 2070 700 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 800 0 0 {name=MDND4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 770 0 1 {name=l297 lab=dn4}
C {lab_pin.sym} 2030 800 0 0 {name=l298 lab=qb4}
C {lab_pin.sym} 2070 830 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2070 800 0 1 {name=l300 lab=vss}
