ifdsm characterization of the four paths: DAC weights, switch charge, timing, comparators and OTA
.param tclk=1.66667n tframe='4*tclk' tstart=4n tstop='tstart+10*tframe'
.csparam tstop={4n+40*1.66667n}
.csparam vsupply={vdd}

* clocked chain: supply ramped from zero, so the many operating points of the static chain below are solved
* with it off, then clock, bias and mid-supply
Vsup vsrc 0 pwl(0 0 3n {vdd})
Rsup vsrc vdd 0.5
Vclk clk_src 0 pulse(0 {vdd} {tstart} 50p 50p {tclk/2-50p} {tclk})
Rclk clk_src clk 50
Bbias vdd ibias i=10u*(1-exp(-max(v(vdd)-v(ibias),0)/0.05))
Emid mid_src 0 vsrc 0 0.5
Rmid mid_src mid 50
Emidh mid_hold 0 vsrc 0 0.5

* the clock generator with its real loads
Xclk clk p1 p2 p3 p4 ph1 ph2 ph3 ph4 vdd 0 clkgen
XWP1 p1 0 cparasitic C=50f
XWP2 p2 0 cparasitic C=50f
XWP3 p3 0 cparasitic C=50f
XWP4 p4 0 cparasitic C=50f
XWH1 ph1 0 cparasitic C=30f
XWH2 ph2 0 cparasitic C=30f
XWH3 ph3 0 cparasitic C=30f
XWH4 ph4 0 cparasitic C=30f
Xin mid mid if1p if1n sen1p sen1n p1 p2 p3 p4 ph1 ph2 ph3 ph4 q1 qb1 q2 qb2 q3 qb3 q4 qb4 0 vdd vdd 0
+ npf_input
Xota sen1p sen1n if2n if2p cm cm ibias 0 vdd vdd 0 ota
Xsec if2p if2n c2p1 c2n1 c2p2 c2n2 c2p3 c2n3 c2p4 c2n4 p1 p2 p3 p4 ph1 ph2 ph3 ph4
+ q1 qb1 q2 qb2 q3 qb3 q4 qb4 0 vdd vdd 0 npf_second
XWS1 sen1p 0 cparasitic C=15f
XWS2 sen1n 0 cparasitic C=15f

* The sequencer is here as the load it puts on ph1 and ph3 and on the decisions; the deck characterizes the
* running loop, so the cells above take clr low and run high directly and the sequencer's outputs go nowhere.
Xseq ph1 ph3 q1 qb1 q2 qb2 q3 qb3 q4 qb4 seq_clr seq_run vdd 0 sequencer

* IF nodes and path capacitor plates held at mid-supply through meters
* The IF meters read each DAC's charge per window, the plate meters each switch's charge.
Vif1p if1p mid_hold 0
Vif1n if1n mid_hold 0
Vif2p if2p mid_hold 0
Vif2n if2n mid_hold 0
Vc1p1 xin.c1p1 mid_hold 0
Vc1n1 xin.c1n1 mid_hold 0
Vc1p2 xin.c1p2 mid_hold 0
Vc1n2 xin.c1n2 mid_hold 0
Vc1p3 xin.c1p3 mid_hold 0
Vc1n3 xin.c1n3 mid_hold 0
Vc1p4 xin.c1p4 mid_hold 0
Vc1n4 xin.c1n4 mid_hold 0
Vc2p1 c2p1 mid_hold 0
Vc2n1 c2n1 mid_hold 0
Vc2p2 c2p2 mid_hold 0
Vc2n2 c2n2 mid_hold 0
Vc2p3 c2p3 mid_hold 0
Vc2n3 c2n3 mid_hold 0
Vc2p4 c2p4 mid_hold 0
Vc2n4 c2n4 mid_hold 0

* decisions: paths 1 and 3 toggle every frame, 2 and 4 every other frame, sampled in window i+2
* Each sampler is 100 ohm into 1 pF while its phase is high, so a DAC never sees its decision change.
Vpat1 pat1 0 pulse(0 {vdd} 0 50p 50p {tframe-50p} {2*tframe})
Vpat2 pat2 0 pulse(0 {vdd} 0 50p 50p {2*tframe-50p} {4*tframe})
Bs1 pat1 smp1 i=(v(pat1)-v(smp1))*0.01*(1+tanh((v(ph3)-0.5*v(vdd))/0.05))/2
Bs2 pat2 smp2 i=(v(pat2)-v(smp2))*0.01*(1+tanh((v(ph4)-0.5*v(vdd))/0.05))/2
Bs3 pat1 smp3 i=(v(pat1)-v(smp3))*0.01*(1+tanh((v(ph1)-0.5*v(vdd))/0.05))/2
Bs4 pat2 smp4 i=(v(pat2)-v(smp4))*0.01*(1+tanh((v(ph2)-0.5*v(vdd))/0.05))/2
Csmp1 smp1 0 1p
Csmp2 smp2 0 1p
Csmp3 smp3 0 1p
Csmp4 smp4 0 1p
Eq1 qs1 0 smp1 0 1
Eq2 qs2 0 smp2 0 1
Eq3 qs3 0 smp3 0 1
Eq4 qs4 0 smp4 0 1
Eqb1 qbs1 0 vdd smp1 1
Eqb2 qbs2 0 vdd smp2 1
Eqb3 qbs3 0 vdd smp3 1
Eqb4 qbs4 0 vdd smp4 1
Rq1 qs1 q1 50
Rq2 qs2 q2 50
Rq3 qs3 q3 50
Rq4 qs4 q4 50
Rqb1 qbs1 qb1 50
Rqb2 qbs2 qb2 50
Rqb3 qbs3 qb3 50
Rqb4 qbs4 qb4 50

* comparators on their clocks, each input searching its trip point: 8 mV in the first frame, halving every frame
Xc1 cin1p cin1n ph2 cq1 cqb1 vdd 0 comparator
Xc2 cin2p cin2n ph3 cq2 cqb2 vdd 0 comparator
Xc3 cin3p cin3n ph4 cq3 cqb3 vdd 0 comparator
Xc4 cin4p cin4n ph1 cq4 cqb4 vdd 0 comparator
XCq1 cq1 0 cparasitic C=40f
XCq2 cq2 0 cparasitic C=40f
XCq3 cq3 0 cparasitic C=40f
XCq4 cq4 0 cparasitic C=40f
XCb1 cqb1 0 cparasitic C=40f
XCb2 cqb2 0 cparasitic C=40f
XCb3 cqb3 0 cparasitic C=40f
XCb4 cqb4 0 cparasitic C=40f
Et1p ct1p mid_hold trk1 0 0.5
Et1n ct1n mid_hold trk1 0 -0.5
Et2p ct2p mid_hold trk2 0 0.5
Et2n ct2n mid_hold trk2 0 -0.5
Et3p ct3p mid_hold trk3 0 0.5
Et3n ct3n mid_hold trk3 0 -0.5
Et4p ct4p mid_hold trk4 0 0.5
Et4n ct4n mid_hold trk4 0 -0.5
Rc1p ct1p cin1p 100
Rc1n ct1n cin1n 100
Rc2p ct2p cin2p 100
Rc2n ct2n cin2n 100
Rc3p ct3p cin3p 100
Rc3n ct3n cin3n 100
Rc4p ct4p cin4p 100
Rc4n ct4n cin4n 100
XCc1 cin1p cin1n cap_cmim w=66.83u l=66.83u
XCc2 cin2p cin2n cap_cmim w=66.83u l=66.83u
XCc3 cin3p cin3n cap_cmim w=66.83u l=66.83u
XCc4 cin4p cin4n cap_cmim w=66.83u l=66.83u
Btrk1 0 trk1 i=(time < {tstart} ? 0 : 1.7u*exp(-0.693*(time-{tstart})/{tframe}))*(v(cq1) > 0.5*v(vdd) ? -1 : 1)
Btrk2 0 trk2 i=(time < {tstart} ? 0 : 1.7u*exp(-0.693*(time-{tstart})/{tframe}))*(v(cq2) > 0.5*v(vdd) ? -1 : 1)
Btrk3 0 trk3 i=(time < {tstart} ? 0 : 1.7u*exp(-0.693*(time-{tstart})/{tframe}))*(v(cq3) > 0.5*v(vdd) ? -1 : 1)
Btrk4 0 trk4 i=(time < {tstart} ? 0 : 1.7u*exp(-0.693*(time-{tstart})/{tframe}))*(v(cq4) > 0.5*v(vdd) ? -1 : 1)
Ctrk1 trk1 0 1p
Ctrk2 trk2 0 1p
Ctrk3 trk3 0 1p
Ctrk4 trk4 0 1p

* static chain on its own supply: DAC currents with the IF nodes held, node capacitance and the OTA with
* every path open
Vsups svdd 0 {vdd}
Vsmid smid 0 {vdd/2}
Xins smid smid sf1p sf1n ss1p ss1n 0 0 0 0 sph1 sph2 sph3 sph4 sq sqb sq sqb sq sqb sq sqb 0 srun svdd 0
+ npf_input
Xotas ss1p ss1n sf2n sf2p scm scm sbias 0 svdd svdd 0 ota
Xsecs sf2p sf2n sc2p1 sc2n1 sc2p2 sc2n2 sc2p3 sc2n3 sc2p4 sc2n4 0 0 0 0 sph1 sph2 sph3 sph4
+ sq sqb sq sqb sq sqb sq sqb 0 srun svdd 0 npf_second
Bbiass svdd sbias i=10u*(1-exp(-max(v(svdd)-v(sbias),0)/0.05))
XWT1 sf1p 0 cparasitic C=15f
XWT2 sf1n 0 cparasitic C=15f
XWT3 ss1p 0 cparasitic C=15f
XWT4 ss1n 0 cparasitic C=15f
XWT5 sf2p 0 cparasitic C=15f
XWT6 sf2n 0 cparasitic C=15f
Vsph1 sph1 0 0
Vsph2 sph2 0 0
Vsph3 sph3 0 0
Vsph4 sph4 0 0
Vsrun srun 0 0
Vsq sq 0 0
Bsqb sqb 0 v=v(svdd)-v(sq)
Rh1p sf1p m1p 1e12
Rh1n sf1n m1n 1e12
Rh2p sf2p m2p 1e12
Rh2n sf2n m2n 1e12
Vm1p m1p smid 0
Vm1n m1n smid 0
Vm2p m2p smid 0
Vm2n m2n smid 0
Isf1p 0 sf1p dc 0 ac 0
Isf1n 0 sf1n dc 0 ac 0 180
Iss1p 0 ss1p dc 0 ac 0
Iss1n 0 ss1n dc 0 ac 0 180
Isf2p 0 sf2p dc 0 ac 0
Isf2n 0 sf2n dc 0 ac 0 180
Icp 0 xins.c1p1 dc 0 ac 0
Icn 0 xins.c1n1 dc 0 ac 0 180

.control
* The idle tri-state drivers leave stack nodes with no DC path; a 1 GOhm shunt on every node lets the
* operating point converge.
option rshunt=1e9
set wr_singlescale
set wr_vecnames
option numdgt=12

* OTA output offset, node capacitance and C1, every path open
op
let ota_offset_mv = (v(sf2p) - v(sf2n))*1e3
print ota_offset_mv
alter isf1p acmag=1u
alter isf1n acmag=1u
ac lin 1 150e6 150e6
let cnode_if1_ff = imag(1e-6/v(sf1p))/(2*pi*150e6)*1e15
print cnode_if1_ff
alter isf1p acmag=0
alter isf1n acmag=0
alter iss1p acmag=1u
alter iss1n acmag=1u
ac lin 1 150e6 150e6
let cnode_sense_ff = imag(1e-6/v(ss1p))/(2*pi*150e6)*1e15
print cnode_sense_ff
alter iss1p acmag=0
alter iss1n acmag=0
alter isf2p acmag=1u
alter isf2n acmag=1u
ac lin 1 150e6 150e6
let cnode_if2_ff = imag(1e-6/v(sf2p))/(2*pi*150e6)*1e15
print cnode_if2_ff
alter isf2p acmag=0
alter isf2n acmag=0
alter icp acmag=1u
alter icn acmag=1u
ac lin 1 150e6 150e6
let c1_pf = imag(1e-6/(v(xins.c1p1) - v(xins.c1n1)))/(2*pi*150e6)*1e12
print c1_pf
alter icp acmag=0
alter icn acmag=0

* OTA gain and output resistance at 20 MHz, above its coupling corner and below its output pole
alter isf2p acmag=1u
alter isf2n acmag=1u
ac lin 1 20e6 20e6
let ro_kohm = 1/real(1e-6/v(sf2p))/1e3
print ro_kohm
set ro_value = "$&ro_kohm"
alter isf2p acmag=0
alter isf2n acmag=0
alter iss1p acmag=1u
alter iss1n acmag=1u
ac lin 1 20e6 20e6
let a1 = abs((v(sf2p) - v(sf2n))/(v(ss1n) - v(ss1p)))
let gm_ms = a1/$ro_value
print a1 gm_ms

* OTA output noise at the IF, differential; an estimate, because ngspice has no periodic noise analysis
noise v(sf2p, sf2n) iss1p lin 1 150e6 150e6
let ota_noise_out_nv = onoise_spectrum*1e9
print ota_noise_out_nv
alter iss1p acmag=0
alter iss1n acmag=0

* DAC currents into the held IF nodes, one path enabled at a time, both decisions in one sweep
alter rh1p = 1
alter rh1n = 1
alter rh2p = 1
alter rh2n = 1
alter vsrun dc = $&vsupply
alter vsph1 dc = $&vsupply
dc vsq 0 $&vsupply $&vsupply
let dac1_current_ua_1 = (i(vm1p)[1] - i(vm1n)[1] - i(vm1p)[0] + i(vm1n)[0])/4*1e6
let dac1_offset_na_1 = (i(vm1p)[1] - i(vm1n)[1] + i(vm1p)[0] - i(vm1n)[0])/4*1e9
let dac2_current_ua_1 = (i(vm2p)[1] - i(vm2n)[1] - i(vm2p)[0] + i(vm2n)[0])/4*1e6
let dac2_offset_na_1 = (i(vm2p)[1] - i(vm2n)[1] + i(vm2p)[0] - i(vm2n)[0])/4*1e9
print dac1_current_ua_1 dac1_offset_na_1 dac2_current_ua_1 dac2_offset_na_1
alter vsph1 dc = 0
alter vsph2 dc = $&vsupply
dc vsq 0 $&vsupply $&vsupply
let dac1_current_ua_2 = (i(vm1p)[1] - i(vm1n)[1] - i(vm1p)[0] + i(vm1n)[0])/4*1e6
let dac1_offset_na_2 = (i(vm1p)[1] - i(vm1n)[1] + i(vm1p)[0] - i(vm1n)[0])/4*1e9
let dac2_current_ua_2 = (i(vm2p)[1] - i(vm2n)[1] - i(vm2p)[0] + i(vm2n)[0])/4*1e6
let dac2_offset_na_2 = (i(vm2p)[1] - i(vm2n)[1] + i(vm2p)[0] - i(vm2n)[0])/4*1e9
print dac1_current_ua_2 dac1_offset_na_2 dac2_current_ua_2 dac2_offset_na_2
alter vsph2 dc = 0
alter vsph3 dc = $&vsupply
dc vsq 0 $&vsupply $&vsupply
let dac1_current_ua_3 = (i(vm1p)[1] - i(vm1n)[1] - i(vm1p)[0] + i(vm1n)[0])/4*1e6
let dac1_offset_na_3 = (i(vm1p)[1] - i(vm1n)[1] + i(vm1p)[0] - i(vm1n)[0])/4*1e9
let dac2_current_ua_3 = (i(vm2p)[1] - i(vm2n)[1] - i(vm2p)[0] + i(vm2n)[0])/4*1e6
let dac2_offset_na_3 = (i(vm2p)[1] - i(vm2n)[1] + i(vm2p)[0] - i(vm2n)[0])/4*1e9
print dac1_current_ua_3 dac1_offset_na_3 dac2_current_ua_3 dac2_offset_na_3
alter vsph3 dc = 0
alter vsph4 dc = $&vsupply
dc vsq 0 $&vsupply $&vsupply
let dac1_current_ua_4 = (i(vm1p)[1] - i(vm1n)[1] - i(vm1p)[0] + i(vm1n)[0])/4*1e6
let dac1_offset_na_4 = (i(vm1p)[1] - i(vm1n)[1] + i(vm1p)[0] - i(vm1n)[0])/4*1e9
let dac2_current_ua_4 = (i(vm2p)[1] - i(vm2n)[1] - i(vm2p)[0] + i(vm2n)[0])/4*1e6
let dac2_offset_na_4 = (i(vm2p)[1] - i(vm2n)[1] + i(vm2p)[0] - i(vm2n)[0])/4*1e9
print dac1_current_ua_4 dac1_offset_na_4 dac2_current_ua_4 dac2_offset_na_4
alter vsph4 dc = 0
alter vsrun dc = 0

* the paths, clocked: edges, DAC charge split, switch charge, comparators
save v(p1) v(p2) v(p3) v(p4) v(ph1) v(ph2) v(ph3) v(ph4) v(q1) v(q2) v(q3) v(q4)
save v(xin.enb1) v(xin.enb2) v(xin.enb3) v(xin.enb4) v(trk1) v(trk2) v(trk3) v(trk4)
save i(vif1p) i(vif1n) i(vif2p) i(vif2n)
save i(vc1p1) i(vc1n1) i(vc1p2) i(vc1n2) i(vc1p3) i(vc1n3) i(vc1p4) i(vc1n4)
save i(vc2p1) i(vc2n1) i(vc2p2) i(vc2n2) i(vc2p3) i(vc2n3) i(vc2p4) i(vc2n4)
option reltol=1e-3
tran 50p $&tstop
wrdata paths.dat v(p1) v(p2) v(p3) v(p4) v(ph1) v(ph2) v(ph3) v(ph4) v(q1) v(q2) v(q3) v(q4) v(xin.enb1) v(xin.enb2) v(xin.enb3) v(xin.enb4) v(trk1) v(trk2) v(trk3) v(trk4) i(vif1p) i(vif1n) i(vif2p) i(vif2n) i(vc1p1) i(vc1n1) i(vc1p2) i(vc1n2) i(vc1p3) i(vc1n3) i(vc1p4) i(vc1n4) i(vc2p1) i(vc2n1) i(vc2p2) i(vc2n2) i(vc2p3) i(vc2n3) i(vc2p4) i(vc2n4)
.endc
.end
