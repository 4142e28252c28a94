ifdsm whole modulator, -6 dBFS tone at IF + 1 MHz
Xdut vinp vinn clk ibias d1 d2 d3 d4 ph1 ph2 ph3 ph4 vddi 0 ifdsm

* supply through its bond wire and pad
Vdd vdd 0 {vdd}
Rsup vdd vddi 0.5
Ibias vddi ibias 10u

* input, 151 MHz, -6 dBFS differential, 50 ohm each side
Vinp sp 0 sin({vdd/2} {vdd/4} 151e6)
Vinn sn 0 sin({vdd/2} {-vdd/4} 151e6)
Rsp sp vinp 50
Rsn sn vinn 50

* clock, 600 MHz, 50 ps edges, 50 ohm
Vclk ck 0 pulse(0 {vdd} 0.2n 50p 50p 783.3p 1.66667n)
Rck ck clk 50

* outputs: a standard-cell input and 20 fF of wire each
XL1 nl1 d1 vddi 0 sg13g2_inv_1
XL2 nl2 d2 vddi 0 sg13g2_inv_1
XL3 nl3 d3 vddi 0 sg13g2_inv_1
XL4 nl4 d4 vddi 0 sg13g2_inv_1
XL5 nl5 ph1 vddi 0 sg13g2_inv_1
XL6 nl6 ph2 vddi 0 sg13g2_inv_1
XL7 nl7 ph3 vddi 0 sg13g2_inv_1
XL8 nl8 ph4 vddi 0 sg13g2_inv_1
XW1 d1 0 cparasitic C=20f
XW2 d2 0 cparasitic C=20f
XW3 d3 0 cparasitic C=20f
XW4 d4 0 cparasitic C=20f
XW5 ph1 0 cparasitic C=20f
XW6 ph2 0 cparasitic C=20f
XW7 ph3 0 cparasitic C=20f
XW8 ph4 0 cparasitic C=20f

* The idle tri-state drivers leave stack nodes with no DC path, and the operating point fails at some corners
* without a 1 GOhm shunt on every node, which is over 4000 times the largest resistor in the IP.
.option rshunt=1e9

* path capacitors discharged at the start
* The operating point is solved with these plates held, then released. Left free, the operating point charges
* the path that is closed at t = 0 to the DAC's full level, and the loop starts far outside its range.
.ic v(xdut.xin.c1p1)={vdd/2} v(xdut.c2p1)={vdd/2}
.ic v(xdut.xin.c1n1)={vdd/2} v(xdut.c2n1)={vdd/2}
.ic v(xdut.xin.c1p2)={vdd/2} v(xdut.c2p2)={vdd/2}
.ic v(xdut.xin.c1n2)={vdd/2} v(xdut.c2n2)={vdd/2}
.ic v(xdut.xin.c1p3)={vdd/2} v(xdut.c2p3)={vdd/2}
.ic v(xdut.xin.c1n3)={vdd/2} v(xdut.c2n3)={vdd/2}
.ic v(xdut.xin.c1p4)={vdd/2} v(xdut.c2p4)={vdd/2}
.ic v(xdut.xin.c1n4)={vdd/2} v(xdut.c2n4)={vdd/2}

.save v(d1) v(d2) v(d3) v(d4) v(ph1) v(ph2) v(ph3) v(ph4) i(vdd)
.tran 50p 1.52u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata modulator.dat v(d1) v(d2) v(d3) v(d4) v(ph1) v(ph2) v(ph3) v(ph4) i(vdd)
.endc
.end
