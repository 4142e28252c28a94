* OTA common-mode loop: phase margin with the loop broken at cmo/cmi, settling from either rail
.param tramp=20n thi=1.5u tlo=2.2u thold=50n tstop=3u
.csparam tramp=20n thi=1.5u tlo=2.2u thold=50n tstop=3u
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* path 1 closed, DAC 1 driving complementary levels
Xon inp1 inn1 outp1 outn1 cmo1 cmi1 ibias1 0 vdd vdd 0 ota
Xsecon outn1 outp1 a1p1 a1n1 a1p2 a1n2 a1p3 a1n3 a1p4 a1n4 vdd 0 0 0 vdd 0 0 0
+ vdd 0 0 0 0 0 0 0 0 vdd vdd 0 npf_second
Ib1 vdd ibias1 10u
Rp1 inp1 mid 2k
Rn1 inn1 mid 2k

* every path open, the inputs held at mid-supply through 2 kOhm; in the IP they are the input resonator's
* Kelvin nodes and float with every path open, so this case claims nothing for that state
Xoff inp2 inn2 outp2 outn2 cmo2 cmi2 ibias2 0 vdd vdd 0 ota
Xsecoff outn2 outp2 a2p1 a2n1 a2p2 a2n2 a2p3 a2n3 a2p4 a2n4 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 vdd vdd 0 npf_second
Ib2 vdd ibias2 10u
Rp2 inp2 mid 2k
Rn2 inn2 mid 2k

* The break must not unload cmo: it drives the cmi input of an idle copy, biased like the OTA under test,
* as it drives its own cmi when the loop is closed.
Xonr rinp1 rinn1 routp1 routn1 rcmo1 cmo1 ribias1 0 vdd vdd 0 ota
Ibr1 vdd ribias1 10u
Rrp1 rinp1 mid 2k
Rrn1 rinn1 mid 2k
Xoffr rinp2 rinn2 routp2 routn2 rcmo2 cmo2 ribias2 0 vdd vdd 0 ota
Ibr2 vdd ribias2 10u
Rrp2 rinp2 mid 2k
Rrn2 rinn2 mid 2k

* loop break: cmi copies cmo through a 1e9 s low-pass and adds the test signal
Rb1 cmo1 f1 1e9
Cb1 f1 0 1
Eb1 cmi1 inj f1 0 1
Rb2 cmo2 f2 1e9
Cb2 f2 0 1
Eb2 cmi2 inj f2 0 1
Vinj inj 0 dc 0 ac 1

* closed loop for the transient, path 1 closed, supply ramped from zero
Vdt vdt 0 pwl(0 0 {tramp} {vdd})
Xtr inp3 inn3 outp3 outn3 cm3 cm3 ibias3 0 vdt vdt 0 ota
Xsectr outn3 outp3 a3p1 a3n1 a3p2 a3n2 a3p3 a3n3 a3p4 a3n4 vdt 0 0 0 vdt 0 0 0
+ vdt 0 0 0 0 0 0 0 0 vdt vdt 0 npf_second
* Bias current with the compliance of a PMOS mirror; an ideal source would lift the pin far above the ramping supply.
Bib3 vdt ibias3 i=10u*(1-exp(-max(v(vdt)-v(ibias3),0)/0.05))
Rp3 inp3 mid3 2k
Rn3 inn3 mid3 2k
Emid mid3 0 vdt 0 0.5

* outputs clamped to vdd, then to ground, 50 ns each, through 50 ohm switches
Vhi hi 0 pwl(0 0 {thi} 0 {thi+1n} 1 {thi+thold} 1 {thi+thold+1n} 0)
Vlo lo 0 pwl(0 0 {tlo} 0 {tlo+1n} 1 {tlo+thold} 1 {tlo+thold+1n} 0)
Shp outp3 vdt hi 0 clamp
Shn outn3 vdt hi 0 clamp
Slp outp3 0 lo 0 clamp
Sln outn3 0 lo 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=50 roff=1e12

.control
set num_threads=1

* A 1e12 ohm shunt on every node lets the ss_cold operating point of this many-instance deck converge.
option rshunt=1e12

* loop gain with the phase unwrapped from DC
ac dec 50 10 10e9
let pm = vector(2)
let k = 0
foreach side 1 2
  let t = -v(cmo$side)/v(cmi$side)
  let mag = abs(t)
  let ph = cph(t)*180/pi
  if ph[0] gt 90
    let ph = ph - 360
  end
  let pm[k] = -180
  let j = 1
  while j lt length(mag)
    if (mag[j-1] ge 1) & (mag[j] lt 1)
      let x = (mag[j-1] - 1)/(mag[j-1] - mag[j])
      let pm[k] = 180 + ph[j-1] + x*(ph[j] - ph[j-1])
      break
    end
    let j = j + 1
  end
  let k = k + 1
end
let phase_margin_deg = vecmin(pm)
print phase_margin_deg

* release from each rail, settled within 10 mV of the value just before the next event
save v(outp3) v(outn3)
tran 5n $&tstop
let ocm = (v(outp3) + v(outn3))/2
let tevent = vector(3)
let tevent[0] = tramp
let tevent[1] = thi + thold
let tevent[2] = tlo + thold
let tnext = vector(3)
let tnext[0] = thi
let tnext[1] = tlo
let tnext[2] = tstop
let settle = vector(3)
let k = 0
while k lt 3
  let tend = tnext[k] - 20n
  let final = 0
  let j = 0
  while j lt length(time)
    if time[j] le tend
      let final = ocm[j]
    end
    let j = j + 1
  end
  let tlast = tevent[k]
  let j = 0
  while j lt length(time)
    if (time[j] gt tevent[k]) & (time[j] le tend) & (abs(ocm[j] - final) gt 0.01)
      let tlast = time[j]
    end
    let j = j + 1
  end
  let settle[k] = (tlast - tevent[k])*1e9
  let k = k + 1
end
let startup_ns = settle[0]
let settle_ns = vecmax(settle[1,2])
print startup_ns
print settle_ns
.endc
.end
