# Design failures

Each failure met while designing, with its cause and the fix.

## Path leak twice the planned value

The plan's values (Rin 2 kOhm a side with C1 = 13 pF, Ro 4 kOhm a side with C2 = 6.7 pF) gave an ideal loop SQNR
of 62 dB at -3 dBFS, 10 dB short of the budget. Rf is connected in every window as well as Rin, so each window
leaks tau/(Rside C), twice the a1 that the plan used. The capacitors were doubled first, which gave 72 dB, but the
OTA then needed gm = 8 mS a side (next entry). The resistances were doubled instead (Rin = Rf1 = 4 kOhm,
Ro = Rf2 = 8 kOhm a side) with the plan's capacitors, which gives the same 72 dB (`python3 -m model.ideal`) at half
the OTA transconductance.

## OTA input capacitance at 8 mS a side

The first OTA met gm = 8 mS and Ro = 4 kOhm a side at 0.58 mW, but its input capacitance was 650 to 710 fF a side
with the output open and its output capacitance 165 fF. From 230 uA, 8 mS needs gm/Id near 19 and about 345 um of
gate a side, whose overlap capacitance alone is about 300 fF. The loop was rescaled to gm = 4 mS and Ro = 8 kOhm a
side (previous entry).

## OTA first cut, smaller faults

- The ss_cold operating point failed with reltol=1e-4 and ngspice fell back to a transient one, so the cmfb bench
  read -180 degrees. The option was removed from the bench.
- Replica mirrors at L = 0.13 um were off by up to 50%, because their finger width and drain voltage differed from
  the main devices'. Replicas now use the same finger width and are cascoded.
- A plain-mirror tail ran the CMFB error amplifier 45% high (22 mV common-mode error). A cascoded two-finger
  replica fixed it.
- Long-channel cascode-bias diodes did not follow the short-channel threshold, leaving 70 mV across the input
  device at ss_cold. Diodes at the main devices' current density replaced them.
- Start-up took about 6 us with 200 kOhm gate-bias resistors, because the input common-mode step couples through
  the large coupling capacitors. 60 kOhm brought it to 1.7 to 3.1 us.

## DAC weight moved by D switches

With a D switch in series with each Rf1, the switch resistance is part of the DAC resistor (355 to 710 Ohm at
ss_cold for the path-switch sizes), so the DAC weight moved by about 10% over corners. The DAC resistors now
connect the path capacitor's plate to a tri-state driver whose stack resistance (320 to 640 Ohm) is taken off Rf at
its typical value; it moves about 2% over corners.

## Input fed forward through the switch resistance

The first whole-modulator run at tt (`make sim`, transistors) gave a tone gain of -0.31 dB against the ideal
-1.42 dB, an error of +1.11 dB beyond the 1 dB limit. The DACs then drove the path capacitor's plates, so only the
input current crossed the path switch, and the OTA, which senses the IF node, saw Ron/Rin of the input (8% at tt,
18% at ss_cold) on top of v1, amplified A1 times. A loop model with switch resistance, node capacitance and
non-overlap reproduced it (+1.5 dB at tt, +3.4 dB at ss_cold). Rf now joins the IF node, so the switch carries the
integrator's own current, and Rf is scaled by the enabled share of the window. The same model then gives +0.3,
+1.0 and +0.1 dB at tt, ss_cold and ff_hot.

## OTA overloaded by the switch drop

With the DAC on the IF node, the first ss_cold run of the whole modulator stuck: d1 stayed low and d2 to d4 high
for tens of frames, the IF1 node swung 0.6 V differential, the OTA's outputs sat at the rails and the path
capacitor plates went below ground. The OTA sensed the IF node, which carries Ron times the integrator's current on
top of the plate voltage, and that current holds the full DAC step in every window (0.13 V a side at the OTA's
input in the loop model, against a linear range of 50 mV). Each path now has a Kelvin switch per side from its
capacitor plate to a separate sense node that feeds the OTA and carries no signal current.

## Operating point at some corners

The whole modulator's operating point failed at tt once and at ss_cold once (gmin and source stepping, then the
transient operating point, all failed). The idle tri-state drivers leave stack nodes with no DC path. A 1 GOhm
shunt on every node (`rshunt`) in the modulator bench made it converge at all three corners.

## Floating capacitors lost their common mode

After the Kelvin switches, tt ran with the tone 3.9 dB above the ideal and no noise notch, and ss_cold stuck with
one path active. A debug run at tt showed both plates of C1 dropping by about 0.78 V, to -0.17 V, each time their
switches opened. A floating pair's plates have only the switch junctions (about 25 fF) to ground, so the switches'
channel charge and gate overlap moved their common mode by most of a volt. Below ground the off switches conduct
from the IF node into every idle path, and at ss_cold the C2 plates' common mode fell below what the comparator's
NMOS pair needs. Each C1 plate now has 1 pF and each C2 plate 0.5 pF of cap_cmim to ground, and the floating
capacitors are smaller by half of that, so the differential capacitance is unchanged.

## Start from the operating point

At ss_cold every decision stuck low from the first frames. The operating point treats the path capacitors as open
and the switches of the path that is closed at t = 0 as closed, so that path's C1 and C2 started charged to the
DAC's full level (0.5 V differential, against a working range near 50 mV). The OTA and the loop saturated and never
recovered. The modulator bench now holds every path capacitor plate at VDD/2 while the operating point is solved
(`.ic`), then releases them, so the transient starts with the capacitors discharged.

## Comparator

- A NAND SR latch placed directly on the StrongARM outputs gave about 1 mV of hysteresis, because its gate charge
  depends on the held state. Two inverters a side now buffer the latch from those nodes.
- A NOR SR latch behind single inverters was too slow at ss_cold (series PMOS), and q had not settled after 2 ns.
  The NAND latch with a skewed second inverter decides 1 mV in 0.92 ns.
- The first sizing gave 3.8 mV of offset sigma. A larger latch NMOS and smaller reset PMOS brought it to 2.8 mV.
- At ss_cold the decision first took 2.5 ns, because the input pair's channel charge pushed the internal nodes up
  at the clock edge and the latch regenerated near threshold. A wider pair at similar area, a strong tail and
  L = 0.25 um in the latch fixed it.
- A high-threshold first inverter saved 40 to 60 ps but let the losing side trip at ff_hot (a 0.27 V glitch on
  qb). It was kept balanced.

## Clock generator

- The p edges rose in 76 ps instead of 32 ps with single-finger wide devices. Every device is now in fingers of
  about 4 um.
- Non-overlap set by tap delays alternated 81/120 ps with unequal tap loads, and ran 37 to 118 ps over corners as
  the difference of two long chains. Each window now opens after the previous phase's closing edge.
- A poly RC straight into the NAND made its delay vary fourfold over corners. An inverter after the RC fixed it.
- The closing taps of the Q and Qb sides differed by one stage, which put p2 and p4 18 ps off the quarter-frame
  grid. A 0.7 um slave NMOS brought it within 5 ps.

## OTA second cut

- The cascode bias ran out of room at ss_cold: the bias sources left saturation and the input devices were left
  with 0.13 V, giving 3% compression. Low-Vdsat long-channel mirrors and rppd drop resistors fixed it.
- The output common mode was off by up to 26 mV, from a 20% error in the CMFB tail and too little error gain. A
  wider, longer pair and cross-coupled loads brought it under 7 mV.
- With an ideal 10 uA source, the ibias pin rose to about 7.5 V during the supply ramp and start-up hung for up to
  2.6 us. The cmfb bench now feeds ibias from a source that stops at the supply, and the bias has no self-starting
  loop; start-up takes 0.23 to 0.65 us.
- The operating point of the cmfb bench's several instances failed at ss_cold. A 1 TOhm shunt on every node
  (`rshunt`) fixed it.

## DAC enables late after the gating with run

The first start-up change gated each DAC driver's enable with `run` (a NAND with the logic phase, then an
inverter), next to enable devices six times wider than before. The enables then turned on 145 ps after the path
switch and off 270 ps after it (tt, schematic), so a quarter of each DAC's charge landed in the next path's
window (paths deck at tt, schematic: 23% of the DAC charge after its own window). The gating moved to the
decision side, where timing does not matter: each stack's decision device now takes a NAND with `run` or a NOR
with `clr`, so a clear turns both stacks off. The NMOS enables take the logic phase directly, the PMOS enables
one inverter of it, and the clock generator's phase drivers were doubled for the larger load. The enables now
follow the window within 20 to 60 ps (NMOS) and 60 to 100 ps (PMOS) at tt.

## Symbols on one point in a label-style schematic

The decision gates added to the input resonator were placed on the same coordinates as the clear switches, and
xschem joined the labels that shared points. The netlist had each path's NAND pull-down on the capacitor plates
(`XMGUNC1 c1p1 clr c1n1`), so one stack could never pull up, with no warning from xschem. It was found by reading
the netlist before drawing the layout. The clear switches moved, and `tests/test_schematics.py` now fails on any
two symbols or two different labels on one point.

## Hand-run stimulus at twice the level asked for

benches/sim.py set each side's amplitude to VDD times 10^(dBFS/20), which is the differential peak, so every
hand run was 6 dB hotter than its name (a -6 dBFS run was at 0 dBFS) while the CI bench's own deck was right. The
first whole-modulator runs with the sequencer were made that way and were discarded. Each side now carries half
the differential peak, and the deck's -6 dBFS amplitude is written out exactly (0.2506 VDD a side).

## IF1 capacitance on the drawn input resonator

The extraction of the drawn input resonator put 605 fF a side on IF1 against 355 fF on the schematic, because
IF1 runs across the whole common-centroid array to reach four Rf1 ends, four path switches and Rin. With Rf1
widened to 7 um it is 690 fF. The tone gain still holds at tt and ff_hot, but the node ratio is about 0.8 against
the plan's 0.2. The routing cannot get much shorter with four paths in common centroid, so the node stays in the
pending list for the model to price.

## Rf1 length scaled from the wrong ratio

The first length for the 7 um wide Rf1 was 96.3 um, which came out 3.8% below the 5 um by 71.5 um resistor at
every corner. The contact heads are only a few ohms, so the length must scale almost exactly with the width.
Rf1 is 7 um by 100.2 um, within 0.09% of the earlier value at every resistor corner (ngspice operating point on
the kit's rppd).

## Shield that loaded one side

A vss shield drawn between senp and the IF1 tree row of the input resonator added 22 fF to ifn alone and about
35 fF to each sense line. It was replaced by one thin shield above the first bus track, which removes senn's
coupling to c1p1 and keeps senp, senn and IF1 within 3 fF of their earlier loads.

## Comparator with a larger input pair

With the input pair enlarged for offset, the latch outputs sagged further before they separated, and at ff_hot a
0.2 mV input fully tripped the losing side, so q and qb were both high for part of the window. A first inverter
whose PMOS is half the NMOS width fixed it. A pair built from four separate single-finger devices stopped the
offset bench with "Timestep too small" in 1 to 4 of 30 samples; one four-finger device a side ran all 90 samples
with the same sigma and less drain capacitance.

## Window timing set by small gates

The first clock generator closed every window through NOR gates of the decoded divider state. With fixed-seed
mismatch its window centres alternated by up to 1.84 ps and its widths spread by up to 83 ps at ss_cold, which put
the image from timing at -48 dBc against a budget of -62 dBc. The windows now close on gated clock edges and open
from the gate that closed the previous window, with matched devices split into separate instances. A version that
drove ph from single transistors left 1.1 ps of alternating error on ph; four copies of each brought it to 0.28 ps
at tt. At ss_cold the slow edge of the closing gate still leaves 0.43 ps and 9.7 ps.

## OTA hold switches off at ss_cold

During a clear the OTA's gates are meant to be tied to their bias, by one NMOS (gate clr) on the NMOS gates and one
PMOS (gate run) on the PMOS gates. At ss_cold neither conducts: the NMOS gates sit near 0.67 V and the PMOS gates
near 0.4 to 0.6 V, so each switch has less than a threshold of drive. A schematic run at ss_cold showed the PMOS
gates left near 0.6 V after the clock started, the OTA's outputs and IF2 pulled to ground for the whole clear, and
the CMFB pulling them back only through the 240 kOhm bias resistors. Transmission gates (the other device added,
gate run on the NMOS gates and clr on the PMOS gates) held IF2 at 0.52 V by the end of the clear in the same run.
The transmission gates are now drawn (a 2 um PMOS on each NMOS gate, a 1 um NMOS on each PMOS gate).

## Limit cycle at the slow corner

From its power-up, the whole modulator at ss_cold fell into a large-signal limit cycle: paths held the same
decision for 10 to 40 frames, IF2 swung 0.4 to 0.7 V differential and its common mode wandered between 0.1 and
0.6 V. It happened on the schematic and on the extracted cells, and smaller DAC1 stacks, stronger decision gates
and a fixed OTA hold did not change it.

The cause was the OTA's common-mode loop. Its only path to the outputs ran through the 260 kOhm bias resistors
into the PMOS gates, a 360 ns pole, while the CMFB amplifier itself is fast and saturates. Each common-mode kick
(the release of the clear, DAC2's common-mode current, the rectification of large swings) drove the amplifier to a
rail, the slow pole integrated that into a gate offset, and the output common mode then swung 0.2 to 0.3 V for
hundreds of nanoseconds in a slow relaxation cycle. The comparators see the plates of C2, whose common mode sits a
further 50 mV low because the NMOS path switches conduct better on the low side. Below about 0.36 V at ss_cold the
comparator's NMOS pair cannot resolve within its clock (1 mV takes 0.85 ns at 0.54 V, 1.34 ns at 0.40 V and more
than 3 ns at 0.33 V, comparator alone at ss_cold), so the latch kept its old decision, the loop ran open and the
swings grew. A schematic run with ideal comparators (run icmp) did not cycle, and counting the decisions of the
real one against the sign of C2 at each clock (run dbgF2) showed 8 wrong decisions in 90, all with the plates'
common mode between 0.33 and 0.36 V.

We shortened RPP and RPN to 70 kOhm (a 105 ns pole). In schematic runs at ss_cold over 0.3 to 0.9 us, 33 kOhm
and 65 kOhm made no wrong decision and kept the plates' common mode within 0.41 to 0.57 V (runs e3 and e5), 130
kOhm made one (run e6) and 260 kOhm eight. The phase margin of the extracted OTA's common-mode loop falls as the
resistor shrinks, to 52 deg at ff_hot with 33 kOhm, so 70 kOhm is the choice.

The crossed-corner run of the cmfb bench then gave 52 deg at ff, -40 C and 1.32 V with 70 kOhm, below the 55 deg
that every corner must meet. The CMFB amplifier's cross-coupled load devices were made twice as long (0.4/0.26 um),
which cuts the amplifier's gain and gives 63 deg there. The output common mode moves by at most 16 mV, and a
schematic run at ss_cold still made no wrong decision (run L1, plates' common mode 0.40 to 0.55 V).


## Gate lines coupled in pairs

The characterization deck gave a window-centre alternation of about -0.45 ps on every seed and corner, while the
clock generator's own fixture gave 0.01 ps. In the drawn input resonator the two gate lines of a side ran on
adjacent tracks, so p1 coupled to p2 and p3 to p4 by 6.4 fF and p2-p3, p4-p1 not at all. Only the closing edges of
paths 1 and 3 were followed by a coupled opening edge. Adding 6.4 fF between p2-p3 and p4-p1 in a copy of the deck
removed the alternation (-0.008 ps), and a vss shield between the tracks in the layout now does the same (-0.06 ps,
timing image -83.9 dBc at tt with no mismatch).

## Tone gain high at the slow, hot, low-supply crossing

The whole modulator at ss devices, 85 C and 1.08 V with slow passives gave a tone gain 2.14 dB above the ideal
(run cross_ss_hot_low, extracted cells), against 1.5 dB for every corner, while its spectrum shows a normal noise
notch and no limit cycle. The first account of it, that the DAC1 weight and its spill follow the devices, does not
hold. Hand runs of the characterization deck at tt, ss_cold, ff_hot and this crossing (`signoff sim` of bench
paths, commit 6ae3aae) give a static DAC1 resistance that tracks Rin within 1% at all four (Rin over the DAC
resistance 1.026 to 1.036), a spill of 21 to 25% of a window's DAC1 charge at all four, and an own-window charge of
0.91 to 0.95 of the static current times the window. The ideal loop given each corner's own charge and spill (a hand
calculation with model.loop, each path's own DAC1 charge scaled and the spilled share fed to the next path, not kept
as a script) moves the tone gain by 0.0 to +0.4 dB, not 2 dB. Holding the idle far ends at mid-supply is therefore not the fix.

A half-circuit loop with the deck's node capacitances and switch resistances (`python3 -m model.nodes`) gives
-0.05, +0.87, -0.41 and +0.91 dB at tt, ss_cold, ff_hot and the crossing, against +0.63, +1.25, +0.17 and +2.14 on
transistors. It reproduces most of the spread between the fast and slow corners, with about +0.6 dB common to all
four that it leaves out (the enable timing is one part of that). Most of the spread comes from the sense node:
the Kelvin switch (about 1.3 kOhm at tt and 2.6 kOhm at the slow corners) and the sense node's 207 to 215 fF,
most of it the OTA's input, make the OTA see the previous path's capacitor for the first 0.3 to 0.6 ns of each
window. Without the sense node the same model gives +0.2 dB at the slow corners. It does not explain the 0.9 dB
between ss_cold and the crossing.

A diagnosis run on transistors bears the model out. With the gates of the input resonator's path and Kelvin
switches driven at 1.3 VDD from an ideal source, in a copy of the top level (run diag_boost_input_ss_hot_low on
commit 6ae3aae, 81 minutes of one thread on the loaded machine, made by a hand script whose deck is line for line
the one that `benches/sim.py --corner ss_hot_low --boost input` writes), the crossing's tone
gain error fell from +2.14 dB to +0.78 dB with four paths active; the model put the same change at -1.1 dB. The
next change is to those two switches' resistance against the sense node's capacitance: less OTA input
capacitance, wider Kelvin switches against their charge, or boosted gate drive, which the plan names as the way
to the stretch SNDR. In model.nodes, evaluated by hand, Kelvin switches four times wider (a quarter of the
resistance, 48 fF more on the sense node) take the crossing from +0.91 to +0.24 dB and leave ff_hot at -0.42 dB,
halving the spread between the fast and slow corners; 100 fF less OTA input capacitance gives +0.39 dB; path
switches twice as wide give +0.72 dB. A wider Kelvin switch brings more channel charge onto C1, which the IF
residual from switch charge must still meet.

The fix is the Kelvin switch. It is now four fingers of 4/0.4 um (16/0.4 um) with the two inner strips on the sense
node, in place of one finger. A shorter channel was tried first and dropped before any loop run, because the halo
implants make a short NMOS far worse at the slow corners (design notes, "Switches"). With two fingers (8/0.4 um,
drawn, DRC and LVS clean, not kept) the crossing gave +1.19 dB (run kelvin8_ss_hot_low). With four it gave +0.88 dB
(run kelvin16_ss_hot_low), and the locked corners came to +0.30 dB at tt, -0.02 dB at ss_cold and -0.01 dB at
ff_hot (runs kelvin16_tt, kelvin16_ss_cold and kelvin16_ff_hot), against +0.63, +1.25 and +0.17 dB before. All of
these are `benches/sim.py` runs with extracted cells and four paths active, on the circuit of commit 489a436 (or
its two-finger variant) and with the bench's earlier numerics, Sparse at a 50 ps step. The spread between the crossing and ff_hot fell from 2.0 to
0.9 dB, and over the locked corners from 1.1 to 0.3 dB. Power at tt rose from 2.34
to 2.38 mW, from the larger gate load on the phase drivers.

## Phases that overlap while the clock is stopped

The sequencer fixture at the nine crossings (`signoff sim benches/crossed_corners.toml sequencer --corner C`, runs
seq_CROSSING on commit 489a436) meets its start-up, trip and legal-pattern rows at eight. There it starts 20 to 37
frames after the first clock edge and trips 81 to 148 frames after the decisions stop, with no trip on the legal
pattern. At ss devices, 85 C and 1.08 V its run output rose about 0.25 us
after the supply, with the clock still stopped, so the start-up row read -112 frames against 8 to 100. A hand run
of the fixture's first 1.25 us at that corner shows why. With no clock edge at all, ph1 rises about 0.24 us after the
supply while ph3 is already high, and with both high the start-up timer's switched capacitor connects the hold
node to ground through its two switches. Hold falls through the Schmitt trigger's lower threshold, clr drops for a
few nanoseconds, and hold then settles near 0.98 V, back above it. The clear still runs its full length once the
clock starts (clr falls 33 frames after the first edge), so the loop starts as it should, but the sequencer must not
release the loop without a clock at all.

The divider's C2MOS flops hold their state on floating nodes whenever the clock stops, and at 85 C those nodes leak
within a fraction of a microsecond, so the decode can show two phases at once. That is the likely cause; it has not
been traced node by node. Static flops in the divider, or a decode that cannot assert ph1 and ph3 together, are the
fix. Until then the crossing stands in the pending list.

## Excess noise near the IF at ss_cold

At ss_cold the modulator bench's 600-sample records hold far more noise within 5 MHz of the IF than the ideal
loop (-38 dB against the tone, tone bins left out). With default tolerance the present circuit gives -26.5 dB with
Sparse at 50 ps and -7.6 to -10.8 dB with KLU or a 100 ps step. At reltol = 1e-4 with Gear integration it still
gives -18.4 and -20.7 dB (runs tight_klu100_ss_cold and tight_sparse50_ss_cold, commit 489a436), so the simulator's
tolerance is not the cause, as it was on an earlier circuit. The circuit before the wider Kelvin switches gives
-22.8 dB (run old_ss_cold, commit 5c6ecb8), so the switches did not bring it. The noisier records run their
decisions in blocks of up to 14 equal frames, where the ideal loop has at most 4, while tt and ff_hot stay within
7 dB of the ideal. The tone gain still meets its rows, but it spans -0.41 to +0.63 dB over these runs. The cause has not
been found. The comparators' late decisions at ss_cold (up to 2.46 ns after their clock) and the plates' common
mode are the first things to look at.
