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
C {ipin.sym} -600 880 0 0 {name=p25 lab=clr}
C {ipin.sym} -600 920 0 0 {name=p26 lab=run}
C {iopin.sym} -600 960 0 0 {name=p23 lab=vdd}
C {iopin.sym} -600 1000 0 0 {name=p24 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -200 0 0 {name=MKP1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -230 0 1 {name=l37 lab=c1p1}
C {lab_pin.sym} -270 -200 0 0 {name=l38 lab=p1}
C {lab_pin.sym} -230 -170 0 1 {name=l39 lab=senp}
C {lab_pin.sym} -230 -200 0 1 {name=l40 lab=vss}
T {Kelvin sense: no signal current crosses these, so the OTA sees the plate, not Ron times the current. Four fingers, the two inner strips on the sense node: at 4 um the sense node settled too slowly at ss and low supply.} -200 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -80 0 0 {name=MKN1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=RFP1 w=7e-6 l=100.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 50 0 1 {name=l53 lab=ifp}
C {lab_pin.sym} 0 110 0 1 {name=l54 lab=fp1}
C {sg13g2_pr/rppd.sym} 250 80 0 0 {name=RFN1 w=7e-6 l=100.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 50 0 1 {name=l55 lab=ifn}
C {lab_pin.sym} 250 110 0 1 {name=l56 lab=fn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MDPU1 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l65 lab=up1}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=qdu1}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MEPU1 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=fp1}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=enb1}
C {lab_pin.sym} 20 570 0 1 {name=l71 lab=up1}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MEPD1 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l73 lab=fp1}
C {lab_pin.sym} -20 700 0 0 {name=l74 lab=ph1}
C {lab_pin.sym} 20 730 0 1 {name=l75 lab=dp1}
C {lab_pin.sym} 20 700 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MDPD1 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l77 lab=dp1}
C {lab_pin.sym} -20 800 0 0 {name=l78 lab=qdd1}
C {lab_pin.sym} 20 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 500 0 0 {name=MDNU1 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 530 0 1 {name=l81 lab=un1}
C {lab_pin.sym} 230 500 0 0 {name=l82 lab=qbu1}
C {lab_pin.sym} 270 470 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 270 500 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MENU1 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 630 0 1 {name=l85 lab=fn1}
C {lab_pin.sym} 230 600 0 0 {name=l86 lab=enb1}
C {lab_pin.sym} 270 570 0 1 {name=l87 lab=un1}
C {lab_pin.sym} 270 600 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 700 0 0 {name=MEND1 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 670 0 1 {name=l89 lab=fn1}
C {lab_pin.sym} 230 700 0 0 {name=l90 lab=ph1}
C {lab_pin.sym} 270 730 0 1 {name=l91 lab=dn1}
C {lab_pin.sym} 270 700 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=MDND1 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 1 {name=l93 lab=dn1}
C {lab_pin.sym} 230 800 0 0 {name=l94 lab=qbdd1}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -200 0 0 {name=MKP2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -230 0 1 {name=l105 lab=c1p2}
C {lab_pin.sym} 330 -200 0 0 {name=l106 lab=p2}
C {lab_pin.sym} 370 -170 0 1 {name=l107 lab=senp}
C {lab_pin.sym} 370 -200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -80 0 0 {name=MKN2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 600 80 0 0 {name=RFP2 w=7e-6 l=100.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 50 0 1 {name=l121 lab=ifp}
C {lab_pin.sym} 600 110 0 1 {name=l122 lab=fp2}
C {sg13g2_pr/rppd.sym} 850 80 0 0 {name=RFN2 w=7e-6 l=100.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 50 0 1 {name=l123 lab=ifn}
C {lab_pin.sym} 850 110 0 1 {name=l124 lab=fn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MDPU2 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l133 lab=up2}
C {lab_pin.sym} 580 500 0 0 {name=l134 lab=qdu2}
C {lab_pin.sym} 620 470 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MEPU2 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l137 lab=fp2}
C {lab_pin.sym} 580 600 0 0 {name=l138 lab=enb2}
C {lab_pin.sym} 620 570 0 1 {name=l139 lab=up2}
C {lab_pin.sym} 620 600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MEPD2 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l141 lab=fp2}
C {lab_pin.sym} 580 700 0 0 {name=l142 lab=ph2}
C {lab_pin.sym} 620 730 0 1 {name=l143 lab=dp2}
C {lab_pin.sym} 620 700 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MDPD2 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l145 lab=dp2}
C {lab_pin.sym} 580 800 0 0 {name=l146 lab=qdd2}
C {lab_pin.sym} 620 830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 500 0 0 {name=MDNU2 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 530 0 1 {name=l149 lab=un2}
C {lab_pin.sym} 830 500 0 0 {name=l150 lab=qbu2}
C {lab_pin.sym} 870 470 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 870 500 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 600 0 0 {name=MENU2 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 630 0 1 {name=l153 lab=fn2}
C {lab_pin.sym} 830 600 0 0 {name=l154 lab=enb2}
C {lab_pin.sym} 870 570 0 1 {name=l155 lab=un2}
C {lab_pin.sym} 870 600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 700 0 0 {name=MEND2 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 670 0 1 {name=l157 lab=fn2}
C {lab_pin.sym} 830 700 0 0 {name=l158 lab=ph2}
C {lab_pin.sym} 870 730 0 1 {name=l159 lab=dn2}
C {lab_pin.sym} 870 700 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 800 0 0 {name=MDND2 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 770 0 1 {name=l161 lab=dn2}
C {lab_pin.sym} 830 800 0 0 {name=l162 lab=qbdd2}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -200 0 0 {name=MKP3 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -230 0 1 {name=l173 lab=c1p3}
C {lab_pin.sym} 930 -200 0 0 {name=l174 lab=p3}
C {lab_pin.sym} 970 -170 0 1 {name=l175 lab=senp}
C {lab_pin.sym} 970 -200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -80 0 0 {name=MKN3 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 1200 80 0 0 {name=RFP3 w=7e-6 l=100.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 50 0 1 {name=l189 lab=ifp}
C {lab_pin.sym} 1200 110 0 1 {name=l190 lab=fp3}
C {sg13g2_pr/rppd.sym} 1450 80 0 0 {name=RFN3 w=7e-6 l=100.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 50 0 1 {name=l191 lab=ifn}
C {lab_pin.sym} 1450 110 0 1 {name=l192 lab=fn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MDPU3 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l201 lab=up3}
C {lab_pin.sym} 1180 500 0 0 {name=l202 lab=qdu3}
C {lab_pin.sym} 1220 470 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1220 500 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MEPU3 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l205 lab=fp3}
C {lab_pin.sym} 1180 600 0 0 {name=l206 lab=enb3}
C {lab_pin.sym} 1220 570 0 1 {name=l207 lab=up3}
C {lab_pin.sym} 1220 600 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MEPD3 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l209 lab=fp3}
C {lab_pin.sym} 1180 700 0 0 {name=l210 lab=ph3}
C {lab_pin.sym} 1220 730 0 1 {name=l211 lab=dp3}
C {lab_pin.sym} 1220 700 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MDPD3 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l213 lab=dp3}
C {lab_pin.sym} 1180 800 0 0 {name=l214 lab=qdd3}
C {lab_pin.sym} 1220 830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 500 0 0 {name=MDNU3 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 530 0 1 {name=l217 lab=un3}
C {lab_pin.sym} 1430 500 0 0 {name=l218 lab=qbu3}
C {lab_pin.sym} 1470 470 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1470 500 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 600 0 0 {name=MENU3 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 630 0 1 {name=l221 lab=fn3}
C {lab_pin.sym} 1430 600 0 0 {name=l222 lab=enb3}
C {lab_pin.sym} 1470 570 0 1 {name=l223 lab=un3}
C {lab_pin.sym} 1470 600 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 700 0 0 {name=MEND3 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 670 0 1 {name=l225 lab=fn3}
C {lab_pin.sym} 1430 700 0 0 {name=l226 lab=ph3}
C {lab_pin.sym} 1470 730 0 1 {name=l227 lab=dn3}
C {lab_pin.sym} 1470 700 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 800 0 0 {name=MDND3 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 770 0 1 {name=l229 lab=dn3}
C {lab_pin.sym} 1430 800 0 0 {name=l230 lab=qbdd3}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 0 0 {name=MKP4 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -230 0 1 {name=l241 lab=c1p4}
C {lab_pin.sym} 1530 -200 0 0 {name=l242 lab=p4}
C {lab_pin.sym} 1570 -170 0 1 {name=l243 lab=senp}
C {lab_pin.sym} 1570 -200 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -80 0 0 {name=MKN4 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 1800 80 0 0 {name=RFP4 w=7e-6 l=100.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 50 0 1 {name=l257 lab=ifp}
C {lab_pin.sym} 1800 110 0 1 {name=l258 lab=fp4}
C {sg13g2_pr/rppd.sym} 2050 80 0 0 {name=RFN4 w=7e-6 l=100.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2050 50 0 1 {name=l259 lab=ifn}
C {lab_pin.sym} 2050 110 0 1 {name=l260 lab=fn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MDPU4 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l269 lab=up4}
C {lab_pin.sym} 1780 500 0 0 {name=l270 lab=qdu4}
C {lab_pin.sym} 1820 470 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1820 500 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MEPU4 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l273 lab=fp4}
C {lab_pin.sym} 1780 600 0 0 {name=l274 lab=enb4}
C {lab_pin.sym} 1820 570 0 1 {name=l275 lab=up4}
C {lab_pin.sym} 1820 600 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MEPD4 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l277 lab=fp4}
C {lab_pin.sym} 1780 700 0 0 {name=l278 lab=ph4}
C {lab_pin.sym} 1820 730 0 1 {name=l279 lab=dp4}
C {lab_pin.sym} 1820 700 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MDPD4 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l281 lab=dp4}
C {lab_pin.sym} 1780 800 0 0 {name=l282 lab=qdd4}
C {lab_pin.sym} 1820 830 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 500 0 0 {name=MDNU4 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 530 0 1 {name=l285 lab=un4}
C {lab_pin.sym} 2030 500 0 0 {name=l286 lab=qbu4}
C {lab_pin.sym} 2070 470 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 2070 500 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 600 0 0 {name=MENU4 l=0.26u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 630 0 1 {name=l289 lab=fn4}
C {lab_pin.sym} 2030 600 0 0 {name=l290 lab=enb4}
C {lab_pin.sym} 2070 570 0 1 {name=l291 lab=un4}
C {lab_pin.sym} 2070 600 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 700 0 0 {name=MEND4 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 670 0 1 {name=l293 lab=fn4}
C {lab_pin.sym} 2030 700 0 0 {name=l294 lab=ph4}
C {lab_pin.sym} 2070 730 0 1 {name=l295 lab=dn4}
C {lab_pin.sym} 2070 700 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 800 0 0 {name=MDND4 l=0.26u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 770 0 1 {name=l297 lab=dn4}
C {lab_pin.sym} 2030 800 0 0 {name=l298 lab=qbdd4}
C {lab_pin.sym} 2070 830 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2070 800 0 1 {name=l300 lab=vss}
T {Rf1 = Rin x 0.962 less the stack: Rin also charges IF1 in the non-overlap. 7 um wide because their mismatch sets the DAC1 image} 30 70 0 0 0.2 0.2 {}
T {6x the first cut at L = 0.26 um: stack mismatch sets each path's offset} 50 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MCL1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l1340 lab=c1p1}
C {lab_pin.sym} -20 1660 0 0 {name=l1341 lab=clr}
C {lab_pin.sym} 20 1690 0 1 {name=l1342 lab=c1n1}
C {lab_pin.sym} 20 1660 0 1 {name=l1343 lab=vss}
T {clear: shorts C1 while clr is high, 9 ns at ss_cold} 50 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1660 0 0 {name=MCL2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 1 {name=l1384 lab=c1p2}
C {lab_pin.sym} 580 1660 0 0 {name=l1385 lab=clr}
C {lab_pin.sym} 620 1690 0 1 {name=l1386 lab=c1n2}
C {lab_pin.sym} 620 1660 0 1 {name=l1387 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1660 0 0 {name=MCL3 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=l1428 lab=c1p3}
C {lab_pin.sym} 1180 1660 0 0 {name=l1429 lab=clr}
C {lab_pin.sym} 1220 1690 0 1 {name=l1430 lab=c1n3}
C {lab_pin.sym} 1220 1660 0 1 {name=l1431 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1660 0 0 {name=MCL4 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 1 {name=l1472 lab=c1p4}
C {lab_pin.sym} 1780 1660 0 0 {name=l1473 lab=clr}
C {lab_pin.sym} 1820 1690 0 1 {name=l1474 lab=c1n4}
C {lab_pin.sym} 1820 1660 0 1 {name=l1475 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MIP1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l2475 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l2476 lab=ph1}
C {lab_pin.sym} 20 990 0 1 {name=l2477 lab=enb1}
C {lab_pin.sym} 20 960 0 1 {name=l2478 lab=vdd}
T {enable inverter: the PMOS enables' 250 fF, off within 90 ps of the window} 50 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 960 0 0 {name=MIN1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 930 0 1 {name=l2479 lab=enb1}
C {lab_pin.sym} 230 960 0 0 {name=l2480 lab=ph1}
C {lab_pin.sym} 270 990 0 1 {name=l2481 lab=vss}
C {lab_pin.sym} 270 960 0 1 {name=l2482 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MGUPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l2483 lab=vdd}
C {lab_pin.sym} -20 1060 0 0 {name=l2484 lab=qb1}
C {lab_pin.sym} 20 1090 0 1 {name=l2485 lab=qdu1}
C {lab_pin.sym} 20 1060 0 1 {name=l2486 lab=vdd}
T {decision gates: NAND with run and NOR with clr turn both stacks off during a clear, away from the enable timing} 50 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1060 0 0 {name=MGUPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1030 0 1 {name=l2487 lab=vdd}
C {lab_pin.sym} 230 1060 0 0 {name=l2488 lab=run}
C {lab_pin.sym} 270 1090 0 1 {name=l2489 lab=qdu1}
C {lab_pin.sym} 270 1060 0 1 {name=l2490 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MGUPC1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l2491 lab=qdu1}
C {lab_pin.sym} -20 1160 0 0 {name=l2492 lab=qb1}
C {lab_pin.sym} 20 1190 0 1 {name=l2493 lab=gup1}
C {lab_pin.sym} 20 1160 0 1 {name=l2494 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1160 0 0 {name=MGUPD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1130 0 1 {name=l2495 lab=gup1}
C {lab_pin.sym} 230 1160 0 0 {name=l2496 lab=run}
C {lab_pin.sym} 270 1190 0 1 {name=l2497 lab=vss}
C {lab_pin.sym} 270 1160 0 1 {name=l2498 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1060 0 0 {name=MGDPA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=l2499 lab=vdd}
C {lab_pin.sym} 480 1060 0 0 {name=l2500 lab=qb1}
C {lab_pin.sym} 520 1090 0 1 {name=l2501 lab=gdp1}
C {lab_pin.sym} 520 1060 0 1 {name=l2502 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1160 0 0 {name=MGDPB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 1 {name=l2503 lab=gdp1}
C {lab_pin.sym} 480 1160 0 0 {name=l2504 lab=clr}
C {lab_pin.sym} 520 1190 0 1 {name=l2505 lab=qdd1}
C {lab_pin.sym} 520 1160 0 1 {name=l2506 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1060 0 0 {name=MGDPC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1030 0 1 {name=l2507 lab=qdd1}
C {lab_pin.sym} 730 1060 0 0 {name=l2508 lab=qb1}
C {lab_pin.sym} 770 1090 0 1 {name=l2509 lab=vss}
C {lab_pin.sym} 770 1060 0 1 {name=l2510 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1160 0 0 {name=MGDPD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1130 0 1 {name=l2511 lab=qdd1}
C {lab_pin.sym} 730 1160 0 0 {name=l2512 lab=clr}
C {lab_pin.sym} 770 1190 0 1 {name=l2513 lab=vss}
C {lab_pin.sym} 770 1160 0 1 {name=l2514 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MGUNA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l2515 lab=vdd}
C {lab_pin.sym} -20 1360 0 0 {name=l2516 lab=q1}
C {lab_pin.sym} 20 1390 0 1 {name=l2517 lab=qbu1}
C {lab_pin.sym} 20 1360 0 1 {name=l2518 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1360 0 0 {name=MGUNB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1330 0 1 {name=l2519 lab=vdd}
C {lab_pin.sym} 230 1360 0 0 {name=l2520 lab=run}
C {lab_pin.sym} 270 1390 0 1 {name=l2521 lab=qbu1}
C {lab_pin.sym} 270 1360 0 1 {name=l2522 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MGUNC1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l2523 lab=qbu1}
C {lab_pin.sym} -20 1460 0 0 {name=l2524 lab=q1}
C {lab_pin.sym} 20 1490 0 1 {name=l2525 lab=gun1}
C {lab_pin.sym} 20 1460 0 1 {name=l2526 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1460 0 0 {name=MGUND1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1430 0 1 {name=l2527 lab=gun1}
C {lab_pin.sym} 230 1460 0 0 {name=l2528 lab=run}
C {lab_pin.sym} 270 1490 0 1 {name=l2529 lab=vss}
C {lab_pin.sym} 270 1460 0 1 {name=l2530 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1360 0 0 {name=MGDNA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1330 0 1 {name=l2531 lab=vdd}
C {lab_pin.sym} 480 1360 0 0 {name=l2532 lab=q1}
C {lab_pin.sym} 520 1390 0 1 {name=l2533 lab=gdn1}
C {lab_pin.sym} 520 1360 0 1 {name=l2534 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1460 0 0 {name=MGDNB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1430 0 1 {name=l2535 lab=gdn1}
C {lab_pin.sym} 480 1460 0 0 {name=l2536 lab=clr}
C {lab_pin.sym} 520 1490 0 1 {name=l2537 lab=qbdd1}
C {lab_pin.sym} 520 1460 0 1 {name=l2538 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1360 0 0 {name=MGDNC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1330 0 1 {name=l2539 lab=qbdd1}
C {lab_pin.sym} 730 1360 0 0 {name=l2540 lab=q1}
C {lab_pin.sym} 770 1390 0 1 {name=l2541 lab=vss}
C {lab_pin.sym} 770 1360 0 1 {name=l2542 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1460 0 0 {name=MGDND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1430 0 1 {name=l2543 lab=qbdd1}
C {lab_pin.sym} 730 1460 0 0 {name=l2544 lab=clr}
C {lab_pin.sym} 770 1490 0 1 {name=l2545 lab=vss}
C {lab_pin.sym} 770 1460 0 1 {name=l2546 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=MIP2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l2547 lab=vdd}
C {lab_pin.sym} 580 960 0 0 {name=l2548 lab=ph2}
C {lab_pin.sym} 620 990 0 1 {name=l2549 lab=enb2}
C {lab_pin.sym} 620 960 0 1 {name=l2550 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 960 0 0 {name=MIN2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 930 0 1 {name=l2551 lab=enb2}
C {lab_pin.sym} 830 960 0 0 {name=l2552 lab=ph2}
C {lab_pin.sym} 870 990 0 1 {name=l2553 lab=vss}
C {lab_pin.sym} 870 960 0 1 {name=l2554 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1060 0 0 {name=MGUPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l2555 lab=vdd}
C {lab_pin.sym} 580 1060 0 0 {name=l2556 lab=qb2}
C {lab_pin.sym} 620 1090 0 1 {name=l2557 lab=qdu2}
C {lab_pin.sym} 620 1060 0 1 {name=l2558 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1060 0 0 {name=MGUPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 1030 0 1 {name=l2559 lab=vdd}
C {lab_pin.sym} 830 1060 0 0 {name=l2560 lab=run}
C {lab_pin.sym} 870 1090 0 1 {name=l2561 lab=qdu2}
C {lab_pin.sym} 870 1060 0 1 {name=l2562 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1160 0 0 {name=MGUPC2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 1 {name=l2563 lab=qdu2}
C {lab_pin.sym} 580 1160 0 0 {name=l2564 lab=qb2}
C {lab_pin.sym} 620 1190 0 1 {name=l2565 lab=gup2}
C {lab_pin.sym} 620 1160 0 1 {name=l2566 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1160 0 0 {name=MGUPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1130 0 1 {name=l2567 lab=gup2}
C {lab_pin.sym} 830 1160 0 0 {name=l2568 lab=run}
C {lab_pin.sym} 870 1190 0 1 {name=l2569 lab=vss}
C {lab_pin.sym} 870 1160 0 1 {name=l2570 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1060 0 0 {name=MGDPA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 1 {name=l2571 lab=vdd}
C {lab_pin.sym} 1080 1060 0 0 {name=l2572 lab=qb2}
C {lab_pin.sym} 1120 1090 0 1 {name=l2573 lab=gdp2}
C {lab_pin.sym} 1120 1060 0 1 {name=l2574 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1160 0 0 {name=MGDPB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l2575 lab=gdp2}
C {lab_pin.sym} 1080 1160 0 0 {name=l2576 lab=clr}
C {lab_pin.sym} 1120 1190 0 1 {name=l2577 lab=qdd2}
C {lab_pin.sym} 1120 1160 0 1 {name=l2578 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1060 0 0 {name=MGDPC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1030 0 1 {name=l2579 lab=qdd2}
C {lab_pin.sym} 1330 1060 0 0 {name=l2580 lab=qb2}
C {lab_pin.sym} 1370 1090 0 1 {name=l2581 lab=vss}
C {lab_pin.sym} 1370 1060 0 1 {name=l2582 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1160 0 0 {name=MGDPD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1130 0 1 {name=l2583 lab=qdd2}
C {lab_pin.sym} 1330 1160 0 0 {name=l2584 lab=clr}
C {lab_pin.sym} 1370 1190 0 1 {name=l2585 lab=vss}
C {lab_pin.sym} 1370 1160 0 1 {name=l2586 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1360 0 0 {name=MGUNA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l2587 lab=vdd}
C {lab_pin.sym} 580 1360 0 0 {name=l2588 lab=q2}
C {lab_pin.sym} 620 1390 0 1 {name=l2589 lab=qbu2}
C {lab_pin.sym} 620 1360 0 1 {name=l2590 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1360 0 0 {name=MGUNB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 1330 0 1 {name=l2591 lab=vdd}
C {lab_pin.sym} 830 1360 0 0 {name=l2592 lab=run}
C {lab_pin.sym} 870 1390 0 1 {name=l2593 lab=qbu2}
C {lab_pin.sym} 870 1360 0 1 {name=l2594 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1460 0 0 {name=MGUNC2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 1 {name=l2595 lab=qbu2}
C {lab_pin.sym} 580 1460 0 0 {name=l2596 lab=q2}
C {lab_pin.sym} 620 1490 0 1 {name=l2597 lab=gun2}
C {lab_pin.sym} 620 1460 0 1 {name=l2598 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1460 0 0 {name=MGUND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1430 0 1 {name=l2599 lab=gun2}
C {lab_pin.sym} 830 1460 0 0 {name=l2600 lab=run}
C {lab_pin.sym} 870 1490 0 1 {name=l2601 lab=vss}
C {lab_pin.sym} 870 1460 0 1 {name=l2602 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1360 0 0 {name=MGDNA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1330 0 1 {name=l2603 lab=vdd}
C {lab_pin.sym} 1080 1360 0 0 {name=l2604 lab=q2}
C {lab_pin.sym} 1120 1390 0 1 {name=l2605 lab=gdn2}
C {lab_pin.sym} 1120 1360 0 1 {name=l2606 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1460 0 0 {name=MGDNB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1430 0 1 {name=l2607 lab=gdn2}
C {lab_pin.sym} 1080 1460 0 0 {name=l2608 lab=clr}
C {lab_pin.sym} 1120 1490 0 1 {name=l2609 lab=qbdd2}
C {lab_pin.sym} 1120 1460 0 1 {name=l2610 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1360 0 0 {name=MGDNC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1330 0 1 {name=l2611 lab=qbdd2}
C {lab_pin.sym} 1330 1360 0 0 {name=l2612 lab=q2}
C {lab_pin.sym} 1370 1390 0 1 {name=l2613 lab=vss}
C {lab_pin.sym} 1370 1360 0 1 {name=l2614 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1460 0 0 {name=MGDND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1430 0 1 {name=l2615 lab=qbdd2}
C {lab_pin.sym} 1330 1460 0 0 {name=l2616 lab=clr}
C {lab_pin.sym} 1370 1490 0 1 {name=l2617 lab=vss}
C {lab_pin.sym} 1370 1460 0 1 {name=l2618 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MIP3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l2619 lab=vdd}
C {lab_pin.sym} 1180 960 0 0 {name=l2620 lab=ph3}
C {lab_pin.sym} 1220 990 0 1 {name=l2621 lab=enb3}
C {lab_pin.sym} 1220 960 0 1 {name=l2622 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 960 0 0 {name=MIN3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 930 0 1 {name=l2623 lab=enb3}
C {lab_pin.sym} 1430 960 0 0 {name=l2624 lab=ph3}
C {lab_pin.sym} 1470 990 0 1 {name=l2625 lab=vss}
C {lab_pin.sym} 1470 960 0 1 {name=l2626 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1060 0 0 {name=MGUPA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l2627 lab=vdd}
C {lab_pin.sym} 1180 1060 0 0 {name=l2628 lab=qb3}
C {lab_pin.sym} 1220 1090 0 1 {name=l2629 lab=qdu3}
C {lab_pin.sym} 1220 1060 0 1 {name=l2630 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 1060 0 0 {name=MGUPB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 1030 0 1 {name=l2631 lab=vdd}
C {lab_pin.sym} 1430 1060 0 0 {name=l2632 lab=run}
C {lab_pin.sym} 1470 1090 0 1 {name=l2633 lab=qdu3}
C {lab_pin.sym} 1470 1060 0 1 {name=l2634 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=MGUPC3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l2635 lab=qdu3}
C {lab_pin.sym} 1180 1160 0 0 {name=l2636 lab=qb3}
C {lab_pin.sym} 1220 1190 0 1 {name=l2637 lab=gup3}
C {lab_pin.sym} 1220 1160 0 1 {name=l2638 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1160 0 0 {name=MGUPD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 1130 0 1 {name=l2639 lab=gup3}
C {lab_pin.sym} 1430 1160 0 0 {name=l2640 lab=run}
C {lab_pin.sym} 1470 1190 0 1 {name=l2641 lab=vss}
C {lab_pin.sym} 1470 1160 0 1 {name=l2642 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1060 0 0 {name=MGDPA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 1 {name=l2643 lab=vdd}
C {lab_pin.sym} 1680 1060 0 0 {name=l2644 lab=qb3}
C {lab_pin.sym} 1720 1090 0 1 {name=l2645 lab=gdp3}
C {lab_pin.sym} 1720 1060 0 1 {name=l2646 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1160 0 0 {name=MGDPB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1130 0 1 {name=l2647 lab=gdp3}
C {lab_pin.sym} 1680 1160 0 0 {name=l2648 lab=clr}
C {lab_pin.sym} 1720 1190 0 1 {name=l2649 lab=qdd3}
C {lab_pin.sym} 1720 1160 0 1 {name=l2650 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1060 0 0 {name=MGDPC3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 1030 0 1 {name=l2651 lab=qdd3}
C {lab_pin.sym} 1930 1060 0 0 {name=l2652 lab=qb3}
C {lab_pin.sym} 1970 1090 0 1 {name=l2653 lab=vss}
C {lab_pin.sym} 1970 1060 0 1 {name=l2654 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1160 0 0 {name=MGDPD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 1130 0 1 {name=l2655 lab=qdd3}
C {lab_pin.sym} 1930 1160 0 0 {name=l2656 lab=clr}
C {lab_pin.sym} 1970 1190 0 1 {name=l2657 lab=vss}
C {lab_pin.sym} 1970 1160 0 1 {name=l2658 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1360 0 0 {name=MGUNA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l2659 lab=vdd}
C {lab_pin.sym} 1180 1360 0 0 {name=l2660 lab=q3}
C {lab_pin.sym} 1220 1390 0 1 {name=l2661 lab=qbu3}
C {lab_pin.sym} 1220 1360 0 1 {name=l2662 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 1360 0 0 {name=MGUNB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 1330 0 1 {name=l2663 lab=vdd}
C {lab_pin.sym} 1430 1360 0 0 {name=l2664 lab=run}
C {lab_pin.sym} 1470 1390 0 1 {name=l2665 lab=qbu3}
C {lab_pin.sym} 1470 1360 0 1 {name=l2666 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1460 0 0 {name=MGUNC3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l2667 lab=qbu3}
C {lab_pin.sym} 1180 1460 0 0 {name=l2668 lab=q3}
C {lab_pin.sym} 1220 1490 0 1 {name=l2669 lab=gun3}
C {lab_pin.sym} 1220 1460 0 1 {name=l2670 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1460 0 0 {name=MGUND3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 1430 0 1 {name=l2671 lab=gun3}
C {lab_pin.sym} 1430 1460 0 0 {name=l2672 lab=run}
C {lab_pin.sym} 1470 1490 0 1 {name=l2673 lab=vss}
C {lab_pin.sym} 1470 1460 0 1 {name=l2674 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1360 0 0 {name=MGDNA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1330 0 1 {name=l2675 lab=vdd}
C {lab_pin.sym} 1680 1360 0 0 {name=l2676 lab=q3}
C {lab_pin.sym} 1720 1390 0 1 {name=l2677 lab=gdn3}
C {lab_pin.sym} 1720 1360 0 1 {name=l2678 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1460 0 0 {name=MGDNB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1430 0 1 {name=l2679 lab=gdn3}
C {lab_pin.sym} 1680 1460 0 0 {name=l2680 lab=clr}
C {lab_pin.sym} 1720 1490 0 1 {name=l2681 lab=qbdd3}
C {lab_pin.sym} 1720 1460 0 1 {name=l2682 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1360 0 0 {name=MGDNC3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 1330 0 1 {name=l2683 lab=qbdd3}
C {lab_pin.sym} 1930 1360 0 0 {name=l2684 lab=q3}
C {lab_pin.sym} 1970 1390 0 1 {name=l2685 lab=vss}
C {lab_pin.sym} 1970 1360 0 1 {name=l2686 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1460 0 0 {name=MGDND3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 1430 0 1 {name=l2687 lab=qbdd3}
C {lab_pin.sym} 1930 1460 0 0 {name=l2688 lab=clr}
C {lab_pin.sym} 1970 1490 0 1 {name=l2689 lab=vss}
C {lab_pin.sym} 1970 1460 0 1 {name=l2690 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MIP4 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l2691 lab=vdd}
C {lab_pin.sym} 1780 960 0 0 {name=l2692 lab=ph4}
C {lab_pin.sym} 1820 990 0 1 {name=l2693 lab=enb4}
C {lab_pin.sym} 1820 960 0 1 {name=l2694 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 960 0 0 {name=MIN4 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 930 0 1 {name=l2695 lab=enb4}
C {lab_pin.sym} 2030 960 0 0 {name=l2696 lab=ph4}
C {lab_pin.sym} 2070 990 0 1 {name=l2697 lab=vss}
C {lab_pin.sym} 2070 960 0 1 {name=l2698 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1060 0 0 {name=MGUPA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l2699 lab=vdd}
C {lab_pin.sym} 1780 1060 0 0 {name=l2700 lab=qb4}
C {lab_pin.sym} 1820 1090 0 1 {name=l2701 lab=qdu4}
C {lab_pin.sym} 1820 1060 0 1 {name=l2702 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 1060 0 0 {name=MGUPB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 1030 0 1 {name=l2703 lab=vdd}
C {lab_pin.sym} 2030 1060 0 0 {name=l2704 lab=run}
C {lab_pin.sym} 2070 1090 0 1 {name=l2705 lab=qdu4}
C {lab_pin.sym} 2070 1060 0 1 {name=l2706 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1160 0 0 {name=MGUPC4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l2707 lab=qdu4}
C {lab_pin.sym} 1780 1160 0 0 {name=l2708 lab=qb4}
C {lab_pin.sym} 1820 1190 0 1 {name=l2709 lab=gup4}
C {lab_pin.sym} 1820 1160 0 1 {name=l2710 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1160 0 0 {name=MGUPD4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 1130 0 1 {name=l2711 lab=gup4}
C {lab_pin.sym} 2030 1160 0 0 {name=l2712 lab=run}
C {lab_pin.sym} 2070 1190 0 1 {name=l2713 lab=vss}
C {lab_pin.sym} 2070 1160 0 1 {name=l2714 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1060 0 0 {name=MGDPA4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1030 0 1 {name=l2715 lab=vdd}
C {lab_pin.sym} 2280 1060 0 0 {name=l2716 lab=qb4}
C {lab_pin.sym} 2320 1090 0 1 {name=l2717 lab=gdp4}
C {lab_pin.sym} 2320 1060 0 1 {name=l2718 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1160 0 0 {name=MGDPB4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1130 0 1 {name=l2719 lab=gdp4}
C {lab_pin.sym} 2280 1160 0 0 {name=l2720 lab=clr}
C {lab_pin.sym} 2320 1190 0 1 {name=l2721 lab=qdd4}
C {lab_pin.sym} 2320 1160 0 1 {name=l2722 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1060 0 0 {name=MGDPC4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 1030 0 1 {name=l2723 lab=qdd4}
C {lab_pin.sym} 2530 1060 0 0 {name=l2724 lab=qb4}
C {lab_pin.sym} 2570 1090 0 1 {name=l2725 lab=vss}
C {lab_pin.sym} 2570 1060 0 1 {name=l2726 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1160 0 0 {name=MGDPD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 1130 0 1 {name=l2727 lab=qdd4}
C {lab_pin.sym} 2530 1160 0 0 {name=l2728 lab=clr}
C {lab_pin.sym} 2570 1190 0 1 {name=l2729 lab=vss}
C {lab_pin.sym} 2570 1160 0 1 {name=l2730 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1360 0 0 {name=MGUNA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 1 {name=l2731 lab=vdd}
C {lab_pin.sym} 1780 1360 0 0 {name=l2732 lab=q4}
C {lab_pin.sym} 1820 1390 0 1 {name=l2733 lab=qbu4}
C {lab_pin.sym} 1820 1360 0 1 {name=l2734 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 1360 0 0 {name=MGUNB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 1330 0 1 {name=l2735 lab=vdd}
C {lab_pin.sym} 2030 1360 0 0 {name=l2736 lab=run}
C {lab_pin.sym} 2070 1390 0 1 {name=l2737 lab=qbu4}
C {lab_pin.sym} 2070 1360 0 1 {name=l2738 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1460 0 0 {name=MGUNC4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l2739 lab=qbu4}
C {lab_pin.sym} 1780 1460 0 0 {name=l2740 lab=q4}
C {lab_pin.sym} 1820 1490 0 1 {name=l2741 lab=gun4}
C {lab_pin.sym} 1820 1460 0 1 {name=l2742 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1460 0 0 {name=MGUND4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 1430 0 1 {name=l2743 lab=gun4}
C {lab_pin.sym} 2030 1460 0 0 {name=l2744 lab=run}
C {lab_pin.sym} 2070 1490 0 1 {name=l2745 lab=vss}
C {lab_pin.sym} 2070 1460 0 1 {name=l2746 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1360 0 0 {name=MGDNA4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1330 0 1 {name=l2747 lab=vdd}
C {lab_pin.sym} 2280 1360 0 0 {name=l2748 lab=q4}
C {lab_pin.sym} 2320 1390 0 1 {name=l2749 lab=gdn4}
C {lab_pin.sym} 2320 1360 0 1 {name=l2750 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1460 0 0 {name=MGDNB4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1430 0 1 {name=l2751 lab=gdn4}
C {lab_pin.sym} 2280 1460 0 0 {name=l2752 lab=clr}
C {lab_pin.sym} 2320 1490 0 1 {name=l2753 lab=qbdd4}
C {lab_pin.sym} 2320 1460 0 1 {name=l2754 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1360 0 0 {name=MGDNC4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 1330 0 1 {name=l2755 lab=qbdd4}
C {lab_pin.sym} 2530 1360 0 0 {name=l2756 lab=q4}
C {lab_pin.sym} 2570 1390 0 1 {name=l2757 lab=vss}
C {lab_pin.sym} 2570 1360 0 1 {name=l2758 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1460 0 0 {name=MGDND4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 1430 0 1 {name=l2759 lab=qbdd4}
C {lab_pin.sym} 2530 1460 0 0 {name=l2760 lab=clr}
C {lab_pin.sym} 2570 1490 0 1 {name=l2761 lab=vss}
C {lab_pin.sym} 2570 1460 0 1 {name=l2762 lab=vss}
