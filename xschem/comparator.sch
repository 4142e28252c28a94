v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -100 -700 0 0 0.4 0.4 {}
T {NOR set-reset latch} 1500 -700 0 0 0.4 0.4 {}
T {8 um2 gate: 2 mV pair sigma, kickback under 0.2 fC} -60 45 0 0 0.15 0.15 {}
T {same as M1, one matched pair} 340 45 0 0 0.15 0.15 {}
T {tail in triode, sets evaluate current} 140 245 0 0 0.15 0.15 {}
T {latch nmos: area for mismatch, low gate load} -60 -155 0 0 0.15 0.15 {}
T {same as M3} 340 -155 0 0 0.15 0.15 {}
T {latch pmos: area for mismatch} -60 -355 0 0 0.15 0.15 {}
T {same as M5} 340 -355 0 0 0.15 0.15 {}
T {output precharge, small for power} 140 -515 0 0 0.15 0.15 {}
T {same as M7} 540 -515 0 0 0.15 0.15 {}
T {clears xp so no decision memory} -260 -155 0 0 0.15 0.15 {}
T {same as M9} 540 -155 0 0 0.15 0.15 {}
T {buffer: state-independent load on set_n} 940 45 0 0 0.15 0.15 {}
T {weak pull-up keeps threshold low} 940 -155 0 0 0.15 0.15 {}
T {same as M11} 1240 45 0 0 0.15 0.15 {}
T {same as M12} 1240 -155 0 0 0.15 0.15 {}
T {series pull-up into 45 fF} 1640 -515 0 0 0.15 0.15 {}
T {same as M15} 1640 -355 0 0 0.15 0.15 {}
T {single pull-down, fast q fall} 1540 -155 0 0 0.15 0.15 {}
T {same as M17} 1740 -155 0 0 0.15 0.15 {}
T {same as M15} 2140 -515 0 0 0.15 0.15 {}
T {same as M15} 2140 -355 0 0 0.15 0.15 {}
T {same as M17} 2040 -155 0 0 0.15 0.15 {}
T {same as M17} 2240 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=set_n}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=reset_n}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=reset_n}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=set_n}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l21 lab=set_n}
C {lab_pin.sym} -20 -400 0 0 {name=l22 lab=reset_n}
C {lab_pin.sym} 20 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l25 lab=reset_n}
C {lab_pin.sym} 380 -400 0 0 {name=l26 lab=set_n}
C {lab_pin.sym} 420 -430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l29 lab=set_n}
C {lab_pin.sym} 180 -560 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 220 -590 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 220 -560 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l33 lab=reset_n}
C {lab_pin.sym} 580 -560 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 -590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -560 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -170 0 1 {name=l37 lab=xp}
C {lab_pin.sym} -220 -200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -180 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -180 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 -230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l45 lab=set}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=set_n}
C {lab_pin.sym} 1020 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l49 lab=set}
C {lab_pin.sym} 980 -200 0 0 {name=l50 lab=set_n}
C {lab_pin.sym} 1020 -230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=reset}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=reset_n}
C {lab_pin.sym} 1320 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l57 lab=reset}
C {lab_pin.sym} 1280 -200 0 0 {name=l58 lab=reset_n}
C {lab_pin.sym} 1320 -230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1320 -200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -560 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l61 lab=stack_q}
C {lab_pin.sym} 1680 -560 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 1720 -590 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1720 -560 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 1 {name=l65 lab=q}
C {lab_pin.sym} 1680 -400 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1720 -430 0 1 {name=l67 lab=stack_q}
C {lab_pin.sym} 1720 -400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l69 lab=q}
C {lab_pin.sym} 1580 -200 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 1620 -170 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l73 lab=q}
C {lab_pin.sym} 1780 -200 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1820 -170 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -560 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l77 lab=stack_qb}
C {lab_pin.sym} 2180 -560 0 0 {name=l78 lab=set}
C {lab_pin.sym} 2220 -590 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2220 -560 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 2180 -400 0 0 {name=l82 lab=q}
C {lab_pin.sym} 2220 -430 0 1 {name=l83 lab=stack_qb}
C {lab_pin.sym} 2220 -400 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 2080 -200 0 0 {name=l86 lab=set}
C {lab_pin.sym} 2120 -170 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2120 -200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 2280 -200 0 0 {name=l90 lab=q}
C {lab_pin.sym} 2320 -170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2320 -200 0 1 {name=l92 lab=vss}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -350 0 0 {name=p2 lab=inn}
C {ipin.sym} -500 -300 0 0 {name=p3 lab=clk}
C {opin.sym} -500 -250 0 0 {name=p4 lab=q}
C {opin.sym} -500 -200 0 0 {name=p5 lab=qb}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -100 0 0 {name=p7 lab=vss}
