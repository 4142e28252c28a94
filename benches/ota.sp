OTA common-mode loop phase margin, worse of one IF2 path closed and all open, and small-signal gain
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* loop broken at cmo/cmi: the inductor closes it at DC only and the capacitor drives cmi above 1 Hz
Vinj inj 0 dc 0 ac 1

* path 1 closed: node capacitance, switch, floating pair and plate capacitors, and the path's DAC
* driving complementary rails through Rf2 and its enabled driver
Xon inp1 inn1 outp1 outn1 cmo1 cmi1 ibias1 0 vdd vdd 0 ota
Ib1 vdd ibias1 10u
Rp1 inp1 mid 2k
Rn1 inn1 mid 2k
Cnodep1 outp1 0 130f
Cnoden1 outn1 0 130f
Rswp1 outp1 c2p 1.4k
Rswn1 outn1 c2n 1.4k
Cpair c2p c2n 6.45p
Cplatep c2p 0 0.5p
Cplaten c2n 0 0.5p
Rdacp1 outp1 vdd 7.7k
Rdacn1 outn1 0 7.7k
Lbreak1 cmo1 cmi1 1e9
Cinject1 inj cmi1 1

* every path open: node capacitance only, the DAC drivers tri-stated. The inputs are held at mid-supply
* through 2 kOhm; in the IP they are the input resonator's Kelvin nodes and float with every path open,
* so this case claims nothing for that state.
Xoff inp2 inn2 outp2 outn2 cmo2 cmi2 ibias2 0 vdd vdd 0 ota
Ib2 vdd ibias2 10u
Rp2 inp2 mid 2k
Rn2 inn2 mid 2k
Cnodep2 outp2 0 130f
Cnoden2 outn2 0 130f
Lbreak2 cmo2 cmi2 1e9
Cinject2 inj cmi2 1

* The break must not unload cmo: it also drives the cmi input of an idle copy, biased like the
* OTA under test, as it drives its own cmi when the loop is closed.
Xonr rinp1 rinn1 routp1 routn1 rcmo1 cmo1 ribias1 0 vdd vdd 0 ota
Ibr1 vdd ribias1 10u
Rrp1 rinp1 mid 2k
Rrn1 rinn1 mid 2k
Rrdacp1 routp1 vdd 7.7k
Rrdacn1 routn1 0 7.7k
Xoffr rinp2 rinn2 routp2 routn2 rcmo2 cmo2 ribias2 0 vdd vdd 0 ota
Ibr2 vdd ribias2 10u
Rrp2 rinp2 mid 2k
Rrn2 rinn2 mid 2k

* gm: outputs shorted to ground at the IF through current probes
Xgm ginp ginn goutp goutn gcm gcm gibias 0 vdd vdd 0 ota
Igm vdd gibias 10u
Rgp gsp ginp 2k
Rgn gsn ginn 2k
Vgsp gsp 0 dc {vdd/2} ac 0.5
Vgsn gsn 0 dc {vdd/2} ac 0.5 180
Vprobep goutp gxp 0
Vproben goutn gxn 0
Cshortp gxp 0 1u
Cshortn gxn 0 1u

* Ro: differential test current into open outputs, inputs at rest
Xro rinp rinn routp routn rcm rcm ribias 0 vdd vdd 0 ota
Iro vdd ribias 10u
Rrp rinp mid 2k
Rrn rinn mid 2k
Itest routn routp dc 0 ac 1

.control
set num_threads=1

* loop gain with the phase unwrapped from DC, so positive feedback reads below zero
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

* gm and gm*Ro a side at the IF
ac lin 1 150e6 150e6
let gm_ms = abs(i(vprobep))/abs(v(ginp))*1e3
let ro_kohm = 1/real(2/(v(routp) - v(routn)))/1e3
let a1 = gm_ms*ro_kohm
print gm_ms a1
.endc
.end
