v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up timer} -100 -300 0 0 0.4 0.4 {}
T {with C2: hold loses 5% a frame} -60 45 0 0 0.15 0.15 {}
T {ratio to C1 sets start-up and clear length} 140 45 0 0 0.15 0.15 {}
T {0.1 to 0.3 uA: raises hold once the clock stops} 740 45 0 0 0.15 0.15 {}
T {fills hold in a few ns on a trip} 940 45 0 0 0.15 0.15 {}
T {Schmitt trigger} 1300 -300 0 0 0.4 0.4 {}
T {feedback sets the falling threshold} 1540 -155 0 0 0.15 0.15 {}
T {feedback sets the rising threshold} 1540 445 0 0 0.15 0.15 {}
T {Non-overlapping clr and run drivers} 2100 -300 0 0 0.4 0.4 {}
T {weak pull-up: trips at 0.4 to 0.48 vdd} 2140 -155 0 0 0.15 0.15 {}
T {0.55 pF in 0.2 ns at ss_cold} 2740 -155 0 0 0.15 0.15 {}
T {same as MP7} 2940 -155 0 0 0.15 0.15 {}
T {0.25 pF in 0.2 ns at ss_cold} 3540 -155 0 0 0.15 0.15 {}
T {Watchdog threshold} -100 700 0 0 0.4 0.4 {}
T {own well: equal stack gives vdd/2} -60 1045 0 0 0.15 0.15 {}
T {same as MP15} -60 1245 0 0 0.15 0.15 {}
T {matches the flag PMOS: trip at vdd/2} 140 1045 0 0 0.15 0.15 {}
T {same as MN15} 340 1245 0 0 0.15 0.15 {}
T {Watchdog, two run timers per path} 900 700 0 0 0.4 0.4 {}
T {180x C4: vdd/2 after 80 to 200 frames} 940 1045 0 0 0.15 0.15 {}
T {smallest MIM} 1140 1045 0 0 0.15 0.15 {}
T {refills the timer within one frame} 1340 1045 0 0 0.15 0.15 {}
T {same as MP17} 1940 1045 0 0 0.15 0.15 {}
T {same as C3} 2140 1045 0 0 0.15 0.15 {}
T {same as C4} 2340 1045 0 0 0.15 0.15 {}
T {same as MP19} 2540 1045 0 0 0.15 0.15 {}
T {ties the pair to the held timer during clr} 3340 1045 0 0 0.15 0.15 {}
T {same as C3} 940 1545 0 0 0.15 0.15 {}
T {same as C4} 1140 1545 0 0 0.15 0.15 {}
T {same as MP19} 1340 1545 0 0 0.15 0.15 {}
T {same as C3} 2140 1545 0 0 0.15 0.15 {}
T {same as C4} 2340 1545 0 0 0.15 0.15 {}
T {same as MP19} 2540 1545 0 0 0.15 0.15 {}
T {same as C3} 940 2045 0 0 0.15 0.15 {}
T {same as C4} 1140 2045 0 0 0.15 0.15 {}
T {same as MP19} 1340 2045 0 0 0.15 0.15 {}
T {same as C3} 2140 2045 0 0 0.15 0.15 {}
T {same as C4} 2340 2045 0 0 0.15 0.15 {}
T {same as MP19} 2540 2045 0 0 0.15 0.15 {}
T {same as C3} 940 2545 0 0 0.15 0.15 {}
T {same as C4} 1140 2545 0 0 0.15 0.15 {}
T {same as MP19} 1340 2545 0 0 0.15 0.15 {}
T {same as C3} 2140 2545 0 0 0.15 0.15 {}
T {same as C4} 2340 2545 0 0 0.15 0.15 {}
T {same as MP19} 2540 2545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=hold}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=share}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ph1}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=share}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=share}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ph3}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=hold}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=flag_b}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 1420 -170 0 1 {name=l23 lab=hold_p}
C {lab_pin.sym} 1420 -200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=hold_p}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 1420 30 0 1 {name=l27 lab=hold_b}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1580 -200 0 0 {name=l30 lab=hold_b}
C {lab_pin.sym} 1620 -170 0 1 {name=l31 lab=hold_p}
C {lab_pin.sym} 1620 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l33 lab=hold_n}
C {lab_pin.sym} 1380 400 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 1420 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l37 lab=hold_b}
C {lab_pin.sym} 1380 200 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1420 230 0 1 {name=l39 lab=hold_n}
C {lab_pin.sym} 1420 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l41 lab=hold_n}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=hold_b}
C {lab_pin.sym} 1620 430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l46 lab=hold_b}
C {lab_pin.sym} 1820 -170 0 1 {name=l47 lab=timer_high}
C {lab_pin.sym} 1820 -200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l49 lab=timer_high}
C {lab_pin.sym} 1780 200 0 0 {name=l50 lab=hold_b}
C {lab_pin.sym} 1820 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2180 -200 0 0 {name=l54 lab=run}
C {lab_pin.sym} 2220 -170 0 1 {name=l55 lab=run_low}
C {lab_pin.sym} 2220 -200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l57 lab=run_low}
C {lab_pin.sym} 2180 200 0 0 {name=l58 lab=run}
C {lab_pin.sym} 2220 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2220 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l62 lab=timer_high}
C {lab_pin.sym} 2420 -170 0 1 {name=l63 lab=clr_b}
C {lab_pin.sym} 2420 -200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l66 lab=run_low}
C {lab_pin.sym} 2620 -170 0 1 {name=l67 lab=clr_b}
C {lab_pin.sym} 2620 -200 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l69 lab=clr_b}
C {lab_pin.sym} 2380 200 0 0 {name=l70 lab=timer_high}
C {lab_pin.sym} 2420 230 0 1 {name=l71 lab=clr_stack}
C {lab_pin.sym} 2420 200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MN9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l73 lab=clr_stack}
C {lab_pin.sym} 2380 400 0 0 {name=l74 lab=run_low}
C {lab_pin.sym} 2420 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MP10 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2780 -200 0 0 {name=l78 lab=clr_b}
C {lab_pin.sym} 2820 -170 0 1 {name=l79 lab=clr}
C {lab_pin.sym} 2820 -200 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MN10 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l81 lab=clr}
C {lab_pin.sym} 2780 200 0 0 {name=l82 lab=clr_b}
C {lab_pin.sym} 2820 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2820 200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2980 -200 0 0 {name=l86 lab=clr}
C {lab_pin.sym} 3020 -170 0 1 {name=l87 lab=clr_low}
C {lab_pin.sym} 3020 -200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l89 lab=clr_low}
C {lab_pin.sym} 2980 200 0 0 {name=l90 lab=clr}
C {lab_pin.sym} 3020 230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3020 200 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3180 -200 0 0 {name=l94 lab=hold_b}
C {lab_pin.sym} 3220 -170 0 1 {name=l95 lab=run_b}
C {lab_pin.sym} 3220 -200 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -200 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3380 -200 0 0 {name=l98 lab=clr_low}
C {lab_pin.sym} 3420 -170 0 1 {name=l99 lab=run_b}
C {lab_pin.sym} 3420 -200 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MN12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l101 lab=run_b}
C {lab_pin.sym} 3180 200 0 0 {name=l102 lab=hold_b}
C {lab_pin.sym} 3220 230 0 1 {name=l103 lab=run_stack}
C {lab_pin.sym} 3220 200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=MN13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l105 lab=run_stack}
C {lab_pin.sym} 3180 400 0 0 {name=l106 lab=clr_low}
C {lab_pin.sym} 3220 430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3220 400 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=MP14 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3580 -200 0 0 {name=l110 lab=run_b}
C {lab_pin.sym} 3620 -170 0 1 {name=l111 lab=run}
C {lab_pin.sym} 3620 -200 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MN14 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l113 lab=run}
C {lab_pin.sym} 3580 200 0 0 {name=l114 lab=run_b}
C {lab_pin.sym} 3620 230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 3620 200 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP15 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l118 lab=half}
C {lab_pin.sym} 20 1030 0 1 {name=l119 lab=half}
C {lab_pin.sym} 20 1000 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP16 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l121 lab=half}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=half}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MP17 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l126 lab=half}
C {lab_pin.sym} 220 1030 0 1 {name=l127 lab=mirror}
C {lab_pin.sym} 220 1000 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MN15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l129 lab=mirror}
C {lab_pin.sym} 180 1200 0 0 {name=l130 lab=mirror}
C {lab_pin.sym} 220 1230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN16 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l133 lab=flag}
C {lab_pin.sym} 380 1200 0 0 {name=l134 lab=mirror}
C {lab_pin.sym} 420 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MP18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l138 lab=flag}
C {lab_pin.sym} 620 1030 0 1 {name=l139 lab=flag_b}
C {lab_pin.sym} 620 1000 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l141 lab=flag_b}
C {lab_pin.sym} 580 1200 0 0 {name=l142 lab=flag}
C {lab_pin.sym} 620 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=C3 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l145 lab=ones1}
C {lab_pin.sym} 1000 1030 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C4 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l147 lab=ones1_share}
C {lab_pin.sym} 1200 1030 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MP19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l150 lab=d1}
C {lab_pin.sym} 1420 1030 0 1 {name=l151 lab=ones1}
C {lab_pin.sym} 1420 1000 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MN18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l153 lab=ones1}
C {lab_pin.sym} 1580 1000 0 0 {name=l154 lab=ph1}
C {lab_pin.sym} 1620 1030 0 1 {name=l155 lab=ones1_share}
C {lab_pin.sym} 1620 1000 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MN19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l157 lab=ones1_share}
C {lab_pin.sym} 1780 1000 0 0 {name=l158 lab=ph3}
C {lab_pin.sym} 1820 1030 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MP20 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l162 lab=ones1}
C {lab_pin.sym} 2020 1030 0 1 {name=l163 lab=flag}
C {lab_pin.sym} 2020 1000 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2200 1000 0 0 {name=C5 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 970 0 1 {name=l165 lab=zeros1}
C {lab_pin.sym} 2200 1030 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 1000 0 0 {name=C6 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 1 {name=l167 lab=zeros1_share}
C {lab_pin.sym} 2400 1030 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=MP21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2580 1000 0 0 {name=l170 lab=db1}
C {lab_pin.sym} 2620 1030 0 1 {name=l171 lab=zeros1}
C {lab_pin.sym} 2620 1000 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MN20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l173 lab=zeros1}
C {lab_pin.sym} 2780 1000 0 0 {name=l174 lab=ph1}
C {lab_pin.sym} 2820 1030 0 1 {name=l175 lab=zeros1_share}
C {lab_pin.sym} 2820 1000 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=MN21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l177 lab=zeros1_share}
C {lab_pin.sym} 2980 1000 0 0 {name=l178 lab=ph3}
C {lab_pin.sym} 3020 1030 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3020 1000 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1000 0 0 {name=MP22 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 3180 1000 0 0 {name=l182 lab=zeros1}
C {lab_pin.sym} 3220 1030 0 1 {name=l183 lab=flag}
C {lab_pin.sym} 3220 1000 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1000 0 0 {name=MP23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 970 0 1 {name=l185 lab=zeros1}
C {lab_pin.sym} 3380 1000 0 0 {name=l186 lab=clr_low}
C {lab_pin.sym} 3420 1030 0 1 {name=l187 lab=ones1}
C {lab_pin.sym} 3420 1000 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=C7 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l189 lab=ones2}
C {lab_pin.sym} 1000 1530 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C8 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l191 lab=ones2_share}
C {lab_pin.sym} 1200 1530 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MP24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1380 1500 0 0 {name=l194 lab=d2}
C {lab_pin.sym} 1420 1530 0 1 {name=l195 lab=ones2}
C {lab_pin.sym} 1420 1500 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MN22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l197 lab=ones2}
C {lab_pin.sym} 1580 1500 0 0 {name=l198 lab=ph1}
C {lab_pin.sym} 1620 1530 0 1 {name=l199 lab=ones2_share}
C {lab_pin.sym} 1620 1500 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MN23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l201 lab=ones2_share}
C {lab_pin.sym} 1780 1500 0 0 {name=l202 lab=ph3}
C {lab_pin.sym} 1820 1530 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MP25 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1980 1500 0 0 {name=l206 lab=ones2}
C {lab_pin.sym} 2020 1530 0 1 {name=l207 lab=flag}
C {lab_pin.sym} 2020 1500 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2200 1500 0 0 {name=C9 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1470 0 1 {name=l209 lab=zeros2}
C {lab_pin.sym} 2200 1530 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 1500 0 0 {name=C10 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 1 {name=l211 lab=zeros2_share}
C {lab_pin.sym} 2400 1530 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1500 0 0 {name=MP26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 2580 1500 0 0 {name=l214 lab=db2}
C {lab_pin.sym} 2620 1530 0 1 {name=l215 lab=zeros2}
C {lab_pin.sym} 2620 1500 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MN24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l217 lab=zeros2}
C {lab_pin.sym} 2780 1500 0 0 {name=l218 lab=ph1}
C {lab_pin.sym} 2820 1530 0 1 {name=l219 lab=zeros2_share}
C {lab_pin.sym} 2820 1500 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1500 0 0 {name=MN25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l221 lab=zeros2_share}
C {lab_pin.sym} 2980 1500 0 0 {name=l222 lab=ph3}
C {lab_pin.sym} 3020 1530 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 3020 1500 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1500 0 0 {name=MP27 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 3180 1500 0 0 {name=l226 lab=zeros2}
C {lab_pin.sym} 3220 1530 0 1 {name=l227 lab=flag}
C {lab_pin.sym} 3220 1500 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1500 0 0 {name=MP28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1470 0 1 {name=l229 lab=zeros2}
C {lab_pin.sym} 3380 1500 0 0 {name=l230 lab=clr_low}
C {lab_pin.sym} 3420 1530 0 1 {name=l231 lab=ones2}
C {lab_pin.sym} 3420 1500 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 2000 0 0 {name=C11 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 1 {name=l233 lab=ones3}
C {lab_pin.sym} 1000 2030 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=C12 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 1 {name=l235 lab=ones3_share}
C {lab_pin.sym} 1200 2030 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MP29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1380 2000 0 0 {name=l238 lab=d3}
C {lab_pin.sym} 1420 2030 0 1 {name=l239 lab=ones3}
C {lab_pin.sym} 1420 2000 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MN26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l241 lab=ones3}
C {lab_pin.sym} 1580 2000 0 0 {name=l242 lab=ph1}
C {lab_pin.sym} 1620 2030 0 1 {name=l243 lab=ones3_share}
C {lab_pin.sym} 1620 2000 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MN27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l245 lab=ones3_share}
C {lab_pin.sym} 1780 2000 0 0 {name=l246 lab=ph3}
C {lab_pin.sym} 1820 2030 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1820 2000 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MP30 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1980 2000 0 0 {name=l250 lab=ones3}
C {lab_pin.sym} 2020 2030 0 1 {name=l251 lab=flag}
C {lab_pin.sym} 2020 2000 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2200 2000 0 0 {name=C13 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1970 0 1 {name=l253 lab=zeros3}
C {lab_pin.sym} 2200 2030 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 2000 0 0 {name=C14 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 1 {name=l255 lab=zeros3_share}
C {lab_pin.sym} 2400 2030 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2000 0 0 {name=MP31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1970 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2580 2000 0 0 {name=l258 lab=db3}
C {lab_pin.sym} 2620 2030 0 1 {name=l259 lab=zeros3}
C {lab_pin.sym} 2620 2000 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2000 0 0 {name=MN28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 1 {name=l261 lab=zeros3}
C {lab_pin.sym} 2780 2000 0 0 {name=l262 lab=ph1}
C {lab_pin.sym} 2820 2030 0 1 {name=l263 lab=zeros3_share}
C {lab_pin.sym} 2820 2000 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2000 0 0 {name=MN29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 1 {name=l265 lab=zeros3_share}
C {lab_pin.sym} 2980 2000 0 0 {name=l266 lab=ph3}
C {lab_pin.sym} 3020 2030 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 3020 2000 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2000 0 0 {name=MP32 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1970 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 3180 2000 0 0 {name=l270 lab=zeros3}
C {lab_pin.sym} 3220 2030 0 1 {name=l271 lab=flag}
C {lab_pin.sym} 3220 2000 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 2000 0 0 {name=MP33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1970 0 1 {name=l273 lab=zeros3}
C {lab_pin.sym} 3380 2000 0 0 {name=l274 lab=clr_low}
C {lab_pin.sym} 3420 2030 0 1 {name=l275 lab=ones3}
C {lab_pin.sym} 3420 2000 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 2500 0 0 {name=C15 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 1 {name=l277 lab=ones4}
C {lab_pin.sym} 1000 2530 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 2500 0 0 {name=C16 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 1 {name=l279 lab=ones4_share}
C {lab_pin.sym} 1200 2530 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2500 0 0 {name=MP34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1380 2500 0 0 {name=l282 lab=d4}
C {lab_pin.sym} 1420 2530 0 1 {name=l283 lab=ones4}
C {lab_pin.sym} 1420 2500 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2500 0 0 {name=MN30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2470 0 1 {name=l285 lab=ones4}
C {lab_pin.sym} 1580 2500 0 0 {name=l286 lab=ph1}
C {lab_pin.sym} 1620 2530 0 1 {name=l287 lab=ones4_share}
C {lab_pin.sym} 1620 2500 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2500 0 0 {name=MN31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2470 0 1 {name=l289 lab=ones4_share}
C {lab_pin.sym} 1780 2500 0 0 {name=l290 lab=ph3}
C {lab_pin.sym} 1820 2530 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 1820 2500 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2500 0 0 {name=MP35 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2470 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 1980 2500 0 0 {name=l294 lab=ones4}
C {lab_pin.sym} 2020 2530 0 1 {name=l295 lab=flag}
C {lab_pin.sym} 2020 2500 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2200 2500 0 0 {name=C17 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 2470 0 1 {name=l297 lab=zeros4}
C {lab_pin.sym} 2200 2530 0 1 {name=l298 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 2500 0 0 {name=C18 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2470 0 1 {name=l299 lab=zeros4_share}
C {lab_pin.sym} 2400 2530 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2500 0 0 {name=MP36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2470 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 2580 2500 0 0 {name=l302 lab=db4}
C {lab_pin.sym} 2620 2530 0 1 {name=l303 lab=zeros4}
C {lab_pin.sym} 2620 2500 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2500 0 0 {name=MN32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2470 0 1 {name=l305 lab=zeros4}
C {lab_pin.sym} 2780 2500 0 0 {name=l306 lab=ph1}
C {lab_pin.sym} 2820 2530 0 1 {name=l307 lab=zeros4_share}
C {lab_pin.sym} 2820 2500 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2500 0 0 {name=MN33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2470 0 1 {name=l309 lab=zeros4_share}
C {lab_pin.sym} 2980 2500 0 0 {name=l310 lab=ph3}
C {lab_pin.sym} 3020 2530 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 3020 2500 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2500 0 0 {name=MP37 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2470 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 3180 2500 0 0 {name=l314 lab=zeros4}
C {lab_pin.sym} 3220 2530 0 1 {name=l315 lab=flag}
C {lab_pin.sym} 3220 2500 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 2500 0 0 {name=MP38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 2470 0 1 {name=l317 lab=zeros4}
C {lab_pin.sym} 3380 2500 0 0 {name=l318 lab=clr_low}
C {lab_pin.sym} 3420 2530 0 1 {name=l319 lab=ones4}
C {lab_pin.sym} 3420 2500 0 1 {name=l320 lab=vdd}
C {ipin.sym} -500 0 0 0 {name=p1 lab=ph1}
C {ipin.sym} -500 50 0 0 {name=p2 lab=ph3}
C {ipin.sym} -500 100 0 0 {name=p3 lab=d1}
C {ipin.sym} -500 150 0 0 {name=p4 lab=db1}
C {ipin.sym} -500 200 0 0 {name=p5 lab=d2}
C {ipin.sym} -500 250 0 0 {name=p6 lab=db2}
C {ipin.sym} -500 300 0 0 {name=p7 lab=d3}
C {ipin.sym} -500 350 0 0 {name=p8 lab=db3}
C {ipin.sym} -500 400 0 0 {name=p9 lab=d4}
C {ipin.sym} -500 450 0 0 {name=p10 lab=db4}
C {opin.sym} -500 500 0 0 {name=p11 lab=clr}
C {opin.sym} -500 550 0 0 {name=p12 lab=run}
C {iopin.sym} -500 600 0 0 {name=p13 lab=vdd}
C {iopin.sym} -500 650 0 0 {name=p14 lab=vss}
