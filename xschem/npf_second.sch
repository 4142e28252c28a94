v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ifp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=ifn}
C {opin.sym} -600 80 0 0 {name=p3 lab=c2p1}
C {opin.sym} -600 120 0 0 {name=p4 lab=c2n1}
C {opin.sym} -600 160 0 0 {name=p5 lab=c2p2}
C {opin.sym} -600 200 0 0 {name=p6 lab=c2n2}
C {opin.sym} -600 240 0 0 {name=p7 lab=c2p3}
C {opin.sym} -600 280 0 0 {name=p8 lab=c2n3}
C {opin.sym} -600 320 0 0 {name=p9 lab=c2p4}
C {opin.sym} -600 360 0 0 {name=p10 lab=c2n4}
C {ipin.sym} -600 400 0 0 {name=p11 lab=p1}
C {ipin.sym} -600 440 0 0 {name=p12 lab=p2}
C {ipin.sym} -600 480 0 0 {name=p13 lab=p3}
C {ipin.sym} -600 520 0 0 {name=p14 lab=p4}
C {ipin.sym} -600 560 0 0 {name=p15 lab=ph1}
C {ipin.sym} -600 600 0 0 {name=p16 lab=ph2}
C {ipin.sym} -600 640 0 0 {name=p17 lab=ph3}
C {ipin.sym} -600 680 0 0 {name=p18 lab=ph4}
C {ipin.sym} -600 720 0 0 {name=p19 lab=q1}
C {ipin.sym} -600 760 0 0 {name=p20 lab=qb1}
C {ipin.sym} -600 800 0 0 {name=p21 lab=q2}
C {ipin.sym} -600 840 0 0 {name=p22 lab=qb2}
C {ipin.sym} -600 880 0 0 {name=p23 lab=q3}
C {ipin.sym} -600 920 0 0 {name=p24 lab=qb3}
C {ipin.sym} -600 960 0 0 {name=p25 lab=q4}
C {ipin.sym} -600 1000 0 0 {name=p26 lab=qb4}
C {ipin.sym} -600 1040 0 0 {name=p29 lab=clr}
C {ipin.sym} -600 1080 0 0 {name=p30 lab=run}
C {iopin.sym} -600 1120 0 0 {name=p27 lab=vdd}
C {iopin.sym} -600 1160 0 0 {name=p28 lab=vss}
T {path 1} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSP1 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=ifp}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 20 -170 0 1 {name=l31 lab=c2p1}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=vss}
T {Ron 1420 at ss_cold, 18% of Ro} 50 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MSN1 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l33 lab=ifn}
C {lab_pin.sym} -20 -80 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 20 -50 0 1 {name=l35 lab=c2n1}
C {lab_pin.sym} 20 -80 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 -200 0 0 {name=CA1 model=cap_cmim w=46.3e-6 l=46.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -230 0 1 {name=l37 lab=c2p1}
C {lab_pin.sym} 250 -170 0 1 {name=l38 lab=c2n1}
T {6.45 pF floating as two anti-parallel halves, 6.7 pF with the plate caps} 280 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 -80 0 0 {name=CB1 model=cap_cmim w=46.3e-6 l=46.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -110 0 1 {name=l39 lab=c2n1}
C {lab_pin.sym} 250 -50 0 1 {name=l40 lab=c2p1}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CGP1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l41 lab=c2p1}
C {lab_pin.sym} 400 -170 0 1 {name=l42 lab=vss}
T {0.5 pF a plate holds the comparator's input common mode against the switches' charge} 430 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -80 0 0 {name=CGN1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -110 0 1 {name=l43 lab=c2n1}
C {lab_pin.sym} 400 -50 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=RFP1 w=2e-6 l=52.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 50 0 1 {name=l45 lab=ifp}
C {lab_pin.sym} 0 110 0 1 {name=l46 lab=fp1}
T {Rf2 = Ro x 0.962 less driver Ron; 2 um is enough, DAC2 errors are divided by A1} 30 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 80 0 0 {name=RFN1 w=2e-6 l=52.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 50 0 1 {name=l47 lab=ifn}
C {lab_pin.sym} 250 110 0 1 {name=l48 lab=fn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MDPU1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l57 lab=up1}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 20 470 0 1 {name=l59 lab=rp1}
C {lab_pin.sym} 20 500 0 1 {name=l60 lab=vdd}
T {half the first DAC's driver for twice its Rf} 50 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MEPU1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l61 lab=fp1}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=enb1}
C {lab_pin.sym} 20 570 0 1 {name=l63 lab=up1}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MEPD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l65 lab=fp1}
C {lab_pin.sym} -20 700 0 0 {name=l66 lab=ph1}
C {lab_pin.sym} 20 730 0 1 {name=l67 lab=dp1}
C {lab_pin.sym} 20 700 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MDPD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l69 lab=dp1}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=q1}
C {lab_pin.sym} 20 830 0 1 {name=l71 lab=sp1}
C {lab_pin.sym} 20 800 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 500 0 0 {name=MDNU1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 530 0 1 {name=l73 lab=un1}
C {lab_pin.sym} 230 500 0 0 {name=l74 lab=qb1}
C {lab_pin.sym} 270 470 0 1 {name=l75 lab=rn1}
C {lab_pin.sym} 270 500 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MENU1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 630 0 1 {name=l77 lab=fn1}
C {lab_pin.sym} 230 600 0 0 {name=l78 lab=enb1}
C {lab_pin.sym} 270 570 0 1 {name=l79 lab=un1}
C {lab_pin.sym} 270 600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 700 0 0 {name=MEND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 670 0 1 {name=l81 lab=fn1}
C {lab_pin.sym} 230 700 0 0 {name=l82 lab=ph1}
C {lab_pin.sym} 270 730 0 1 {name=l83 lab=dn1}
C {lab_pin.sym} 270 700 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=MDND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 1 {name=l85 lab=dn1}
C {lab_pin.sym} 230 800 0 0 {name=l86 lab=qb1}
C {lab_pin.sym} 270 830 0 1 {name=l87 lab=sn1}
C {lab_pin.sym} 270 800 0 1 {name=l88 lab=vss}
T {path 2} 600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MSP2 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l89 lab=ifp}
C {lab_pin.sym} 580 -200 0 0 {name=l90 lab=p2}
C {lab_pin.sym} 620 -170 0 1 {name=l91 lab=c2p2}
C {lab_pin.sym} 620 -200 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MSN2 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l93 lab=ifn}
C {lab_pin.sym} 580 -80 0 0 {name=l94 lab=p2}
C {lab_pin.sym} 620 -50 0 1 {name=l95 lab=c2n2}
C {lab_pin.sym} 620 -80 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 850 -200 0 0 {name=CA2 model=cap_cmim w=46.3e-6 l=46.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 -230 0 1 {name=l97 lab=c2p2}
C {lab_pin.sym} 850 -170 0 1 {name=l98 lab=c2n2}
C {sg13g2_pr/cap_cmim.sym} 850 -80 0 0 {name=CB2 model=cap_cmim w=46.3e-6 l=46.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 -110 0 1 {name=l99 lab=c2n2}
C {lab_pin.sym} 850 -50 0 1 {name=l100 lab=c2p2}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CGP2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l101 lab=c2p2}
C {lab_pin.sym} 1000 -170 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -80 0 0 {name=CGN2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -110 0 1 {name=l103 lab=c2n2}
C {lab_pin.sym} 1000 -50 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 600 80 0 0 {name=RFP2 w=2e-6 l=52.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 50 0 1 {name=l105 lab=ifp}
C {lab_pin.sym} 600 110 0 1 {name=l106 lab=fp2}
C {sg13g2_pr/rppd.sym} 850 80 0 0 {name=RFN2 w=2e-6 l=52.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 50 0 1 {name=l107 lab=ifn}
C {lab_pin.sym} 850 110 0 1 {name=l108 lab=fn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MDPU2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l117 lab=up2}
C {lab_pin.sym} 580 500 0 0 {name=l118 lab=q2}
C {lab_pin.sym} 620 470 0 1 {name=l119 lab=rp2}
C {lab_pin.sym} 620 500 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MEPU2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l121 lab=fp2}
C {lab_pin.sym} 580 600 0 0 {name=l122 lab=enb2}
C {lab_pin.sym} 620 570 0 1 {name=l123 lab=up2}
C {lab_pin.sym} 620 600 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MEPD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l125 lab=fp2}
C {lab_pin.sym} 580 700 0 0 {name=l126 lab=ph2}
C {lab_pin.sym} 620 730 0 1 {name=l127 lab=dp2}
C {lab_pin.sym} 620 700 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MDPD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l129 lab=dp2}
C {lab_pin.sym} 580 800 0 0 {name=l130 lab=q2}
C {lab_pin.sym} 620 830 0 1 {name=l131 lab=sp2}
C {lab_pin.sym} 620 800 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 500 0 0 {name=MDNU2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 530 0 1 {name=l133 lab=un2}
C {lab_pin.sym} 830 500 0 0 {name=l134 lab=qb2}
C {lab_pin.sym} 870 470 0 1 {name=l135 lab=rn2}
C {lab_pin.sym} 870 500 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 600 0 0 {name=MENU2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 630 0 1 {name=l137 lab=fn2}
C {lab_pin.sym} 830 600 0 0 {name=l138 lab=enb2}
C {lab_pin.sym} 870 570 0 1 {name=l139 lab=un2}
C {lab_pin.sym} 870 600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 700 0 0 {name=MEND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 670 0 1 {name=l141 lab=fn2}
C {lab_pin.sym} 830 700 0 0 {name=l142 lab=ph2}
C {lab_pin.sym} 870 730 0 1 {name=l143 lab=dn2}
C {lab_pin.sym} 870 700 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 800 0 0 {name=MDND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 770 0 1 {name=l145 lab=dn2}
C {lab_pin.sym} 830 800 0 0 {name=l146 lab=qb2}
C {lab_pin.sym} 870 830 0 1 {name=l147 lab=sn2}
C {lab_pin.sym} 870 800 0 1 {name=l148 lab=vss}
T {path 3} 1200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MSP3 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l149 lab=ifp}
C {lab_pin.sym} 1180 -200 0 0 {name=l150 lab=p3}
C {lab_pin.sym} 1220 -170 0 1 {name=l151 lab=c2p3}
C {lab_pin.sym} 1220 -200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MSN3 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l153 lab=ifn}
C {lab_pin.sym} 1180 -80 0 0 {name=l154 lab=p3}
C {lab_pin.sym} 1220 -50 0 1 {name=l155 lab=c2n3}
C {lab_pin.sym} 1220 -80 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1450 -200 0 0 {name=CA3 model=cap_cmim w=46.3e-6 l=46.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -230 0 1 {name=l157 lab=c2p3}
C {lab_pin.sym} 1450 -170 0 1 {name=l158 lab=c2n3}
C {sg13g2_pr/cap_cmim.sym} 1450 -80 0 0 {name=CB3 model=cap_cmim w=46.3e-6 l=46.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -110 0 1 {name=l159 lab=c2n3}
C {lab_pin.sym} 1450 -50 0 1 {name=l160 lab=c2p3}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=CGP3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l161 lab=c2p3}
C {lab_pin.sym} 1600 -170 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -80 0 0 {name=CGN3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -110 0 1 {name=l163 lab=c2n3}
C {lab_pin.sym} 1600 -50 0 1 {name=l164 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 80 0 0 {name=RFP3 w=2e-6 l=52.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 50 0 1 {name=l165 lab=ifp}
C {lab_pin.sym} 1200 110 0 1 {name=l166 lab=fp3}
C {sg13g2_pr/rppd.sym} 1450 80 0 0 {name=RFN3 w=2e-6 l=52.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 50 0 1 {name=l167 lab=ifn}
C {lab_pin.sym} 1450 110 0 1 {name=l168 lab=fn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MDPU3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l177 lab=up3}
C {lab_pin.sym} 1180 500 0 0 {name=l178 lab=q3}
C {lab_pin.sym} 1220 470 0 1 {name=l179 lab=rp3}
C {lab_pin.sym} 1220 500 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MEPU3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l181 lab=fp3}
C {lab_pin.sym} 1180 600 0 0 {name=l182 lab=enb3}
C {lab_pin.sym} 1220 570 0 1 {name=l183 lab=up3}
C {lab_pin.sym} 1220 600 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MEPD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l185 lab=fp3}
C {lab_pin.sym} 1180 700 0 0 {name=l186 lab=ph3}
C {lab_pin.sym} 1220 730 0 1 {name=l187 lab=dp3}
C {lab_pin.sym} 1220 700 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MDPD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l189 lab=dp3}
C {lab_pin.sym} 1180 800 0 0 {name=l190 lab=q3}
C {lab_pin.sym} 1220 830 0 1 {name=l191 lab=sp3}
C {lab_pin.sym} 1220 800 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 500 0 0 {name=MDNU3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 530 0 1 {name=l193 lab=un3}
C {lab_pin.sym} 1430 500 0 0 {name=l194 lab=qb3}
C {lab_pin.sym} 1470 470 0 1 {name=l195 lab=rn3}
C {lab_pin.sym} 1470 500 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 600 0 0 {name=MENU3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 630 0 1 {name=l197 lab=fn3}
C {lab_pin.sym} 1430 600 0 0 {name=l198 lab=enb3}
C {lab_pin.sym} 1470 570 0 1 {name=l199 lab=un3}
C {lab_pin.sym} 1470 600 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 700 0 0 {name=MEND3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 670 0 1 {name=l201 lab=fn3}
C {lab_pin.sym} 1430 700 0 0 {name=l202 lab=ph3}
C {lab_pin.sym} 1470 730 0 1 {name=l203 lab=dn3}
C {lab_pin.sym} 1470 700 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 800 0 0 {name=MDND3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 770 0 1 {name=l205 lab=dn3}
C {lab_pin.sym} 1430 800 0 0 {name=l206 lab=qb3}
C {lab_pin.sym} 1470 830 0 1 {name=l207 lab=sn3}
C {lab_pin.sym} 1470 800 0 1 {name=l208 lab=vss}
T {path 4} 1800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MSP4 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l209 lab=ifp}
C {lab_pin.sym} 1780 -200 0 0 {name=l210 lab=p4}
C {lab_pin.sym} 1820 -170 0 1 {name=l211 lab=c2p4}
C {lab_pin.sym} 1820 -200 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -80 0 0 {name=MSN4 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 1 {name=l213 lab=ifn}
C {lab_pin.sym} 1780 -80 0 0 {name=l214 lab=p4}
C {lab_pin.sym} 1820 -50 0 1 {name=l215 lab=c2n4}
C {lab_pin.sym} 1820 -80 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2050 -200 0 0 {name=CA4 model=cap_cmim w=46.3e-6 l=46.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2050 -230 0 1 {name=l217 lab=c2p4}
C {lab_pin.sym} 2050 -170 0 1 {name=l218 lab=c2n4}
C {sg13g2_pr/cap_cmim.sym} 2050 -80 0 0 {name=CB4 model=cap_cmim w=46.3e-6 l=46.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2050 -110 0 1 {name=l219 lab=c2n4}
C {lab_pin.sym} 2050 -50 0 1 {name=l220 lab=c2p4}
C {sg13g2_pr/cap_cmim.sym} 2200 -200 0 0 {name=CGP4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 1 {name=l221 lab=c2p4}
C {lab_pin.sym} 2200 -170 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 -80 0 0 {name=CGN4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -110 0 1 {name=l223 lab=c2n4}
C {lab_pin.sym} 2200 -50 0 1 {name=l224 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 80 0 0 {name=RFP4 w=2e-6 l=52.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 50 0 1 {name=l225 lab=ifp}
C {lab_pin.sym} 1800 110 0 1 {name=l226 lab=fp4}
C {sg13g2_pr/rppd.sym} 2050 80 0 0 {name=RFN4 w=2e-6 l=52.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2050 50 0 1 {name=l227 lab=ifn}
C {lab_pin.sym} 2050 110 0 1 {name=l228 lab=fn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MDPU4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l237 lab=up4}
C {lab_pin.sym} 1780 500 0 0 {name=l238 lab=q4}
C {lab_pin.sym} 1820 470 0 1 {name=l239 lab=rp4}
C {lab_pin.sym} 1820 500 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MEPU4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l241 lab=fp4}
C {lab_pin.sym} 1780 600 0 0 {name=l242 lab=enb4}
C {lab_pin.sym} 1820 570 0 1 {name=l243 lab=up4}
C {lab_pin.sym} 1820 600 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MEPD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l245 lab=fp4}
C {lab_pin.sym} 1780 700 0 0 {name=l246 lab=ph4}
C {lab_pin.sym} 1820 730 0 1 {name=l247 lab=dp4}
C {lab_pin.sym} 1820 700 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MDPD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l249 lab=dp4}
C {lab_pin.sym} 1780 800 0 0 {name=l250 lab=q4}
C {lab_pin.sym} 1820 830 0 1 {name=l251 lab=sp4}
C {lab_pin.sym} 1820 800 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 500 0 0 {name=MDNU4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 530 0 1 {name=l253 lab=un4}
C {lab_pin.sym} 2030 500 0 0 {name=l254 lab=qb4}
C {lab_pin.sym} 2070 470 0 1 {name=l255 lab=rn4}
C {lab_pin.sym} 2070 500 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 600 0 0 {name=MENU4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 630 0 1 {name=l257 lab=fn4}
C {lab_pin.sym} 2030 600 0 0 {name=l258 lab=enb4}
C {lab_pin.sym} 2070 570 0 1 {name=l259 lab=un4}
C {lab_pin.sym} 2070 600 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 700 0 0 {name=MEND4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 670 0 1 {name=l261 lab=fn4}
C {lab_pin.sym} 2030 700 0 0 {name=l262 lab=ph4}
C {lab_pin.sym} 2070 730 0 1 {name=l263 lab=dn4}
C {lab_pin.sym} 2070 700 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 800 0 0 {name=MDND4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 770 0 1 {name=l265 lab=dn4}
C {lab_pin.sym} 2030 800 0 0 {name=l266 lab=qb4}
C {lab_pin.sym} 2070 830 0 1 {name=l267 lab=sn4}
C {lab_pin.sym} 2070 800 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MCL1 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l1292 lab=c2p1}
C {lab_pin.sym} -20 1460 0 0 {name=l1293 lab=clr}
C {lab_pin.sym} 20 1490 0 1 {name=l1294 lab=c2n1}
C {lab_pin.sym} 20 1460 0 1 {name=l1295 lab=vss}
T {clear: shorts C2 while clr is high} 50 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1460 0 0 {name=MCL2 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 1 {name=l1320 lab=c2p2}
C {lab_pin.sym} 580 1460 0 0 {name=l1321 lab=clr}
C {lab_pin.sym} 620 1490 0 1 {name=l1322 lab=c2n2}
C {lab_pin.sym} 620 1460 0 1 {name=l1323 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1460 0 0 {name=MCL3 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l1348 lab=c2p3}
C {lab_pin.sym} 1180 1460 0 0 {name=l1349 lab=clr}
C {lab_pin.sym} 1220 1490 0 1 {name=l1350 lab=c2n3}
C {lab_pin.sym} 1220 1460 0 1 {name=l1351 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1460 0 0 {name=MCL4 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l1376 lab=c2p4}
C {lab_pin.sym} 1780 1460 0 0 {name=l1377 lab=clr}
C {lab_pin.sym} 1820 1490 0 1 {name=l1378 lab=c2n4}
C {lab_pin.sym} 1820 1460 0 1 {name=l1379 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MIP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l2379 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l2380 lab=ph1}
C {lab_pin.sym} 20 990 0 1 {name=l2381 lab=enb1}
C {lab_pin.sym} 20 960 0 1 {name=l2382 lab=vdd}
T {enable inverter} 50 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 960 0 0 {name=MIN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 930 0 1 {name=l2383 lab=enb1}
C {lab_pin.sym} 230 960 0 0 {name=l2384 lab=ph1}
C {lab_pin.sym} 270 990 0 1 {name=l2385 lab=vss}
C {lab_pin.sym} 270 960 0 1 {name=l2386 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MRPU1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l2387 lab=vdd}
C {lab_pin.sym} -20 1060 0 0 {name=l2388 lab=clr}
C {lab_pin.sym} 20 1090 0 1 {name=l2389 lab=rp1}
C {lab_pin.sym} 20 1060 0 1 {name=l2390 lab=vdd}
T {run devices keep the stacks off during a clear; twice the stack's width} 50 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1060 0 0 {name=MRNU1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1030 0 1 {name=l2391 lab=vdd}
C {lab_pin.sym} 230 1060 0 0 {name=l2392 lab=clr}
C {lab_pin.sym} 270 1090 0 1 {name=l2393 lab=rn1}
C {lab_pin.sym} 270 1060 0 1 {name=l2394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MRPD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l2395 lab=sp1}
C {lab_pin.sym} -20 1160 0 0 {name=l2396 lab=run}
C {lab_pin.sym} 20 1190 0 1 {name=l2397 lab=vss}
C {lab_pin.sym} 20 1160 0 1 {name=l2398 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1160 0 0 {name=MRND1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1130 0 1 {name=l2399 lab=sn1}
C {lab_pin.sym} 230 1160 0 0 {name=l2400 lab=run}
C {lab_pin.sym} 270 1190 0 1 {name=l2401 lab=vss}
C {lab_pin.sym} 270 1160 0 1 {name=l2402 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=MIP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l2403 lab=vdd}
C {lab_pin.sym} 580 960 0 0 {name=l2404 lab=ph2}
C {lab_pin.sym} 620 990 0 1 {name=l2405 lab=enb2}
C {lab_pin.sym} 620 960 0 1 {name=l2406 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 960 0 0 {name=MIN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 930 0 1 {name=l2407 lab=enb2}
C {lab_pin.sym} 830 960 0 0 {name=l2408 lab=ph2}
C {lab_pin.sym} 870 990 0 1 {name=l2409 lab=vss}
C {lab_pin.sym} 870 960 0 1 {name=l2410 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1060 0 0 {name=MRPU2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l2411 lab=vdd}
C {lab_pin.sym} 580 1060 0 0 {name=l2412 lab=clr}
C {lab_pin.sym} 620 1090 0 1 {name=l2413 lab=rp2}
C {lab_pin.sym} 620 1060 0 1 {name=l2414 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1060 0 0 {name=MRNU2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 1030 0 1 {name=l2415 lab=vdd}
C {lab_pin.sym} 830 1060 0 0 {name=l2416 lab=clr}
C {lab_pin.sym} 870 1090 0 1 {name=l2417 lab=rn2}
C {lab_pin.sym} 870 1060 0 1 {name=l2418 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1160 0 0 {name=MRPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 1 {name=l2419 lab=sp2}
C {lab_pin.sym} 580 1160 0 0 {name=l2420 lab=run}
C {lab_pin.sym} 620 1190 0 1 {name=l2421 lab=vss}
C {lab_pin.sym} 620 1160 0 1 {name=l2422 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1160 0 0 {name=MRND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1130 0 1 {name=l2423 lab=sn2}
C {lab_pin.sym} 830 1160 0 0 {name=l2424 lab=run}
C {lab_pin.sym} 870 1190 0 1 {name=l2425 lab=vss}
C {lab_pin.sym} 870 1160 0 1 {name=l2426 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MIP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l2427 lab=vdd}
C {lab_pin.sym} 1180 960 0 0 {name=l2428 lab=ph3}
C {lab_pin.sym} 1220 990 0 1 {name=l2429 lab=enb3}
C {lab_pin.sym} 1220 960 0 1 {name=l2430 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 960 0 0 {name=MIN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 930 0 1 {name=l2431 lab=enb3}
C {lab_pin.sym} 1430 960 0 0 {name=l2432 lab=ph3}
C {lab_pin.sym} 1470 990 0 1 {name=l2433 lab=vss}
C {lab_pin.sym} 1470 960 0 1 {name=l2434 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1060 0 0 {name=MRPU3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l2435 lab=vdd}
C {lab_pin.sym} 1180 1060 0 0 {name=l2436 lab=clr}
C {lab_pin.sym} 1220 1090 0 1 {name=l2437 lab=rp3}
C {lab_pin.sym} 1220 1060 0 1 {name=l2438 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 1060 0 0 {name=MRNU3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 1030 0 1 {name=l2439 lab=vdd}
C {lab_pin.sym} 1430 1060 0 0 {name=l2440 lab=clr}
C {lab_pin.sym} 1470 1090 0 1 {name=l2441 lab=rn3}
C {lab_pin.sym} 1470 1060 0 1 {name=l2442 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=MRPD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l2443 lab=sp3}
C {lab_pin.sym} 1180 1160 0 0 {name=l2444 lab=run}
C {lab_pin.sym} 1220 1190 0 1 {name=l2445 lab=vss}
C {lab_pin.sym} 1220 1160 0 1 {name=l2446 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1160 0 0 {name=MRND3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 1130 0 1 {name=l2447 lab=sn3}
C {lab_pin.sym} 1430 1160 0 0 {name=l2448 lab=run}
C {lab_pin.sym} 1470 1190 0 1 {name=l2449 lab=vss}
C {lab_pin.sym} 1470 1160 0 1 {name=l2450 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MIP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l2451 lab=vdd}
C {lab_pin.sym} 1780 960 0 0 {name=l2452 lab=ph4}
C {lab_pin.sym} 1820 990 0 1 {name=l2453 lab=enb4}
C {lab_pin.sym} 1820 960 0 1 {name=l2454 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 960 0 0 {name=MIN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 930 0 1 {name=l2455 lab=enb4}
C {lab_pin.sym} 2030 960 0 0 {name=l2456 lab=ph4}
C {lab_pin.sym} 2070 990 0 1 {name=l2457 lab=vss}
C {lab_pin.sym} 2070 960 0 1 {name=l2458 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1060 0 0 {name=MRPU4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l2459 lab=vdd}
C {lab_pin.sym} 1780 1060 0 0 {name=l2460 lab=clr}
C {lab_pin.sym} 1820 1090 0 1 {name=l2461 lab=rp4}
C {lab_pin.sym} 1820 1060 0 1 {name=l2462 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 1060 0 0 {name=MRNU4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 1030 0 1 {name=l2463 lab=vdd}
C {lab_pin.sym} 2030 1060 0 0 {name=l2464 lab=clr}
C {lab_pin.sym} 2070 1090 0 1 {name=l2465 lab=rn4}
C {lab_pin.sym} 2070 1060 0 1 {name=l2466 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1160 0 0 {name=MRPD4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l2467 lab=sp4}
C {lab_pin.sym} 1780 1160 0 0 {name=l2468 lab=run}
C {lab_pin.sym} 1820 1190 0 1 {name=l2469 lab=vss}
C {lab_pin.sym} 1820 1160 0 1 {name=l2470 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1160 0 0 {name=MRND4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 1130 0 1 {name=l2471 lab=sn4}
C {lab_pin.sym} 2030 1160 0 0 {name=l2472 lab=run}
C {lab_pin.sym} 2070 1190 0 1 {name=l2473 lab=vss}
C {lab_pin.sym} 2070 1160 0 1 {name=l2474 lab=vss}
