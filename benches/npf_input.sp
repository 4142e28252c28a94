* npf_input DAC1 weights: charge per window into the held IF1 nodes at both decisions
.param period=6.6667n
.param quarter={period/4}
.param start=0.5n
.param gap=70p
.param edge=40p
.param width={quarter-gap-edge}

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Xdut inp inn ifp ifn senp senn p1 p2 p3 p4 ph1 ph2 ph3 ph4 q1 qb1 q2 qb2 q3 qb3 q4 qb4 clr run vdd 0 npf_input

* IF1 held at mid-supply; the DAC charge is read through these sources
Vifp ifp mid 0
Vifn ifn mid 0

* inputs at the common mode, OTA input on the sense nodes
Rinp inp mid 50
Rinn inn mid 50
XCsp senp 0 cparasitic C=79f
XCsn senn 0 cparasitic C=79f

* path capacitors start empty, both plates at mid-supply
.ic v(xdut.c1p1)={vdd/2} v(xdut.c1n1)={vdd/2} v(xdut.c1p2)={vdd/2} v(xdut.c1n2)={vdd/2}
.ic v(xdut.c1p3)={vdd/2} v(xdut.c1n3)={vdd/2} v(xdut.c1p4)={vdd/2} v(xdut.c1n4)={vdd/2}

* DACs enabled, clear off
Vrun run_source 0 {vdd}
Rrun run_source run 50
Vclr clr_source 0 0
Rclr clr_source clr 50

* switch and logic phases, 25% with 70 ps between windows at the 50% points
Vp1 p1_source 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {width} {period})
Vp2 p2_source 0 pulse(0 {vdd} {start+quarter-edge/2} {edge} {edge} {width} {period})
Vp3 p3_source 0 pulse(0 {vdd} {start+2*quarter-edge/2} {edge} {edge} {width} {period})
Vp4 p4_source 0 pulse(0 {vdd} {start+3*quarter-edge/2} {edge} {edge} {width} {period})
Rp1 p1_source p1 50
Rp2 p2_source p2 50
Rp3 p3_source p3 50
Rp4 p4_source p4 50
Vh1 ph1_source 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {width} {period})
Vh2 ph2_source 0 pulse(0 {vdd} {start+quarter-edge/2} {edge} {edge} {width} {period})
Vh3 ph3_source 0 pulse(0 {vdd} {start+2*quarter-edge/2} {edge} {edge} {width} {period})
Vh4 ph4_source 0 pulse(0 {vdd} {start+3*quarter-edge/2} {edge} {edge} {width} {period})
Rh1 ph1_source ph1 50
Rh2 ph2_source ph2 50
Rh3 ph3_source ph3 50
Rh4 ph4_source ph4 50

* Decisions are 1 up to window 12 and 0 after it, all changing in the middle of that window.
* Window n (from 0) belongs to path n mod 4 + 1; windows 8 to 11 and 16 to 19 are read, each
* after at least three windows at its own decision, because a driver's output node keeps
* discharging into IF1 for about a window after it turns off.
.param change={start+12.5*quarter}
Vq1 q1_source 0 pwl(0 {vdd} {change} {vdd} {change+edge} 0)
Vq2 q2_source 0 pwl(0 {vdd} {change} {vdd} {change+edge} 0)
Vq3 q3_source 0 pwl(0 {vdd} {change} {vdd} {change+edge} 0)
Vq4 q4_source 0 pwl(0 {vdd} {change} {vdd} {change+edge} 0)
Vb1 qb1_source 0 pwl(0 0 {change} 0 {change+edge} {vdd})
Vb2 qb2_source 0 pwl(0 0 {change} 0 {change+edge} {vdd})
Vb3 qb3_source 0 pwl(0 0 {change} 0 {change+edge} {vdd})
Vb4 qb4_source 0 pwl(0 0 {change} 0 {change+edge} {vdd})
Rq1 q1_source q1 50
Rq2 q2_source q2 50
Rq3 q3_source q3 50
Rq4 q4_source q4 50
Rb1 qb1_source qb1 50
Rb2 qb2_source qb2 50
Rb3 qb3_source qb3 50
Rb4 qb4_source qb4 50

* Charge per window: a quarter period from the middle of the gap before ph_i
.param one={start+8*quarter-gap/2}
.param zero={start+16*quarter-gap/2}
.meas tran p1_one integ i(Vifp) from={one} to={one+1*quarter}
.meas tran n1_one integ i(Vifn) from={one} to={one+1*quarter}
.meas tran p2_one integ i(Vifp) from={one+1*quarter} to={one+2*quarter}
.meas tran n2_one integ i(Vifn) from={one+1*quarter} to={one+2*quarter}
.meas tran p3_one integ i(Vifp) from={one+2*quarter} to={one+3*quarter}
.meas tran n3_one integ i(Vifn) from={one+2*quarter} to={one+3*quarter}
.meas tran p4_one integ i(Vifp) from={one+3*quarter} to={one+4*quarter}
.meas tran n4_one integ i(Vifn) from={one+3*quarter} to={one+4*quarter}
.meas tran p1_zero integ i(Vifp) from={zero} to={zero+1*quarter}
.meas tran n1_zero integ i(Vifn) from={zero} to={zero+1*quarter}
.meas tran p2_zero integ i(Vifp) from={zero+1*quarter} to={zero+2*quarter}
.meas tran n2_zero integ i(Vifn) from={zero+1*quarter} to={zero+2*quarter}
.meas tran p3_zero integ i(Vifp) from={zero+2*quarter} to={zero+3*quarter}
.meas tran n3_zero integ i(Vifn) from={zero+2*quarter} to={zero+3*quarter}
.meas tran p4_zero integ i(Vifp) from={zero+3*quarter} to={zero+4*quarter}
.meas tran n4_zero integ i(Vifn) from={zero+3*quarter} to={zero+4*quarter}

* weight of path i: half the difference of the differential charge at the two decisions, in fC
.meas tran weight1_fc param='(p1_zero-n1_zero-p1_one+n1_one)/4*1e15'
.meas tran weight2_fc param='(p2_zero-n2_zero-p2_one+n2_one)/4*1e15'
.meas tran weight3_fc param='(p3_zero-n3_zero-p3_one+n3_one)/4*1e15'
.meas tran weight4_fc param='(p4_zero-n4_zero-p4_one+n4_one)/4*1e15'
.meas tran dac_image_dbc param='20*log10(abs(weight1_fc-weight2_fc+weight3_fc-weight4_fc)/abs(weight1_fc+weight2_fc+weight3_fc+weight4_fc))'

.tran 10p {start+20*quarter} 0 10p
.end
