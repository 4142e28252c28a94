ifdsm whole modulator from power-up, -6 dBFS tone at IF + 1 MHz
Xdut vinp vinn clk ibias d1 d2 d3 d4 ph1 ph2 ph3 ph4 vddi 0 ifdsm

* supply ramped from zero through its bond wire and pad
Vdd vdd 0 pwl(0 0 20n {vdd})
Rsup vdd vddi 0.5

* bias from a PMOS mirror off the same supply
* An ideal 10 uA source would lift the pin far above the ramping supply.
Bbias vddi ibias i=10u*(1-exp(-max(v(vddi)-v(ibias),0)/0.05))

* input, 151 MHz, -6 dBFS differential (half the peak a side), 50 ohm each side, common mode following the supply
Bsp sp 0 v=v(vdd)/2 + {vdd*0.2505936}*sin(2*pi*151e6*time)
Bsn sn 0 v=v(vdd)/2 - {vdd*0.2505936}*sin(2*pi*151e6*time)
Rsp sp vinp 50
Rsn sn vinn 50

* clock, 600 MHz, 50 ps edges, 50 ohm, starting after the supply
Vclk ck 0 pulse(0 {vdd} 50n 50p 50p 783.3p 1.66667n)
Rck ck clk 50

* outputs: a standard-cell input and 20 fF of wire each, on their own supply
Vload vload 0 pwl(0 0 20n {vdd})
XL1 nl1 d1 vload 0 sg13g2_inv_1
XL2 nl2 d2 vload 0 sg13g2_inv_1
XL3 nl3 d3 vload 0 sg13g2_inv_1
XL4 nl4 d4 vload 0 sg13g2_inv_1
XL5 nl5 ph1 vload 0 sg13g2_inv_1
XL6 nl6 ph2 vload 0 sg13g2_inv_1
XL7 nl7 ph3 vload 0 sg13g2_inv_1
XL8 nl8 ph4 vload 0 sg13g2_inv_1
XW1 d1 0 cparasitic C=20f
XW2 d2 0 cparasitic C=20f
XW3 d3 0 cparasitic C=20f
XW4 d4 0 cparasitic C=20f
XW5 ph1 0 cparasitic C=20f
XW6 ph2 0 cparasitic C=20f
XW7 ph3 0 cparasitic C=20f
XW8 ph4 0 cparasitic C=20f

* KLU and a 100 ps step ceiling run about 1.4 times faster than Sparse at 50 ps. At ff_hot the tone gain
* agrees within 0.001 dB; at the slow corners two runs that differ in numerics differ by up to 0.55 dB.
.options klu
.save v(d1) v(d2) v(d3) v(d4) v(ph1) v(ph2) v(ph3) v(ph4) i(vdd)
.tran 100p 1.62u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata modulator.dat v(d1) v(d2) v(d3) v(d4) v(ph1) v(ph2) v(ph3) v(ph4) i(vdd)
.endc
.end
