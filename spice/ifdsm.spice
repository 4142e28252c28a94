* ifdsm: four-path bandpass delta-sigma modulator, top level
.subckt ifdsm vinp vinn clk ibias d1 d2 d3 d4 ph1 ph2 ph3 ph4 vdd vss

* phases
Xclk clk p1 p2 p3 p4 ph1 ph2 ph3 ph4 vdd vss clkgen

* start-up and overload: clears the path capacitors and holds the DACs off
Xseq ph1 ph3 d1 db1 d2 db2 d3 db3 d4 db4 clr run vdd vss sequencer

* input resonator and first DAC
Xin vinp vinn if1p if1n sen1p sen1n p1 p2 p3 p4 ph1 ph2 ph3 ph4 d1 db1 d2 db2 d3 db3 d4 db4 clr run vdd vss npf_input

* shared IF amplifier
* It inverts, so its outputs cross over to IF2. cmo and cmi close the CMFB loop here, where the cmfb bench breaks it.
* Its inputs are the Kelvin sense nodes of the input resonator, which carry no signal current.
Xota sen1p sen1n if2n if2p cm cm ibias clr run vdd vss ota

* second resonator and second DAC
Xsec if2p if2n c2p1 c2n1 c2p2 c2n2 c2p3 c2n3 c2p4 c2n4 p1 p2 p3 p4 ph1 ph2 ph3 ph4
+ d1 db1 d2 db2 d3 db3 d4 db4 clr run vdd vss npf_second

* comparators, path i on ph(i+1)
Xcmp1 c2p1 c2n1 ph2 d1 db1 vdd vss comparator
Xcmp2 c2p2 c2n2 ph3 d2 db2 vdd vss comparator
Xcmp3 c2p3 c2n3 ph4 d3 db3 vdd vss comparator
Xcmp4 c2p4 c2n4 ph1 d4 db4 vdd vss comparator

* supply decoupling, 100 pF
XCD1 vdd vss cap_cmim w=129e-6 l=129e-6 m=1
XCD2 vdd vss cap_cmim w=129e-6 l=129e-6 m=1
XCD3 vdd vss cap_cmim w=129e-6 l=129e-6 m=1
XCD4 vdd vss cap_cmim w=129e-6 l=129e-6 m=1

* estimated wire loads
* Switch phases run past both resonators (about 400 um of wide metal); the rest are local. IF1 lies inside the
* drawn input resonator and the OTA's inner nets inside the drawn OTA, so their extraction carries them.
XWP1 p1 vss cparasitic C=50f
XWP2 p2 vss cparasitic C=50f
XWP3 p3 vss cparasitic C=50f
XWP4 p4 vss cparasitic C=50f
XWH1 ph1 vss cparasitic C=30f
XWH2 ph2 vss cparasitic C=30f
XWH3 ph3 vss cparasitic C=30f
XWH4 ph4 vss cparasitic C=30f
XWD1 d1 vss cparasitic C=15f
XWD2 d2 vss cparasitic C=15f
XWD3 d3 vss cparasitic C=15f
XWD4 d4 vss cparasitic C=15f
XWB1 db1 vss cparasitic C=15f
XWB2 db2 vss cparasitic C=15f
XWB3 db3 vss cparasitic C=15f
XWB4 db4 vss cparasitic C=15f
XWS1 sen1p vss cparasitic C=15f
XWS2 sen1n vss cparasitic C=15f
XWO1 if2p vss cparasitic C=15f
XWO2 if2n vss cparasitic C=15f
XWC1 c2p1 vss cparasitic C=5f
XWC2 c2n1 vss cparasitic C=5f
XWC3 c2p2 vss cparasitic C=5f
XWC4 c2n2 vss cparasitic C=5f
XWC5 c2p3 vss cparasitic C=5f
XWC6 c2n3 vss cparasitic C=5f
XWC7 c2p4 vss cparasitic C=5f
XWC8 c2n4 vss cparasitic C=5f
.ends ifdsm
