# Design notes

## Loop

Each of the four paths is closed by one 25% phase at 150 MHz, so its window is tau = T/4 = 1.667 ns. During its
window, path i's floating capacitor C1 sees the input through Rin and its own DAC through Rf1, and C2 sees the OTA
through its output resistance Ro and its own DAC through Rf2. Between windows both capacitors hold. With equal
resistors on each capacitor, a window moves the differential voltage of C1 by

    v1 <- v1 + (tau / (2 Rin C1)) (u + vdac - 2 v1)

and that of C2 by the same form with A1 v1 in place of u, where A1 = gm Ro is the OTA's open-circuit gain. The
model integrates these exactly (model/loop.py), with the sinusoidal input carried inside the state so that one
matrix exponential covers a window.

The leak of each capacitor is tau/(Rside C) a window, because both resistors are connected. We hold it at 1/32:

| Quantity | Value |
|---|---|
| Rin, Rf1 | 4 kOhm each side |
| C1 | 13 pF floating per path, two anti-parallel cap_cmim |
| Ro, Rf2 | 8 kOhm each side |
| C2 | 6.7 pF floating per path |
| OTA | gm 4 mS and Ro 8 kOhm each side, A1 = 32 |
| Loop delay | one frame: decided on ph(i+1), used in the next ph(i) |

The ideal loop (ideal switches and OTA, no node capacitance, no noise) gives a tone gain of -1.42 dB for -6 dBFS at
151 MHz under the modulator bench's stimulus and record, and 72.2 dB SQNR in the 2 MHz band at -3 dBFS
(`python3 -m model.ideal`, model). Most of the tone loss is the window's own averaging of the IF over a quarter
cycle (sinc(pi/4), -0.91 dB).

## DACs

Each DAC resistor runs from its resonator's IF node to a tri-state driver, enabled only during ph_i, which puts
the rail chosen by the decision on it. Between windows the far end floats and settles to the IF node's voltage
through the resistor, so it never rests at a rail. This replaced the plan's D switch for two reasons: the D
switch's resistance was part of the DAC resistor and moved its weight by about 10% over corners, and its drain
loaded the IF node. Each driver is a clocked inverter with its enable devices next to the output, so a decision
that changes while the driver is off does not reach Rf.

The OTA senses each path's capacitor through a second, Kelvin switch per side (16/0.4 um), which carries no
signal current. The first whole-modulator runs sensed the IF node itself, and a path switch of resistance Ron
then put Ron times the window's current on top of v1. With the DAC on the capacitor's plate, only the input
current crossed the switch, and the OTA saw a share Ron/Rin of the input directly, A1 times over: the tone gain
came out 1.1 dB above the ideal at tt. With the DAC on the IF node, the OTA saw Ron times the integrator's current,
which carries the full DAC step. At ss_cold (Ron 715 Ohm) that was 0.13 V a side at the OTA's input, which
saturated it and stalled the loop. With the Kelvin switch, the loop model puts the OTA's input within 19 mV a side
at every corner. The DAC stays on the IF node, so that its current and the input current see the same switch.

The Kelvin switch and the sense node (about 210 fF a side with the first switch, most of it the OTA's input) form
an RC that the OTA
sees at the start of every window, while the node moves from the previous path's capacitor to the next. The
first drawn switch was 4/0.4 um, about 2.6 kOhm at ss and 1.08 V, and the resulting lag put the tone gain 1.25 dB
above the ideal at ss_cold and 2.14 dB above it at ss, 85 C and 1.08 V (doc/failures.md, "Tone gain high at the
slow, hot, low-supply crossing"). The switch is now four fingers of 4/0.4 um with the two inner strips on the sense
node, so a quarter of the resistance costs only one more strip of junction there. A shorter channel would make
it worse (see Switches below).

Rin charges the IF node during the non-overlap too, and that charge passes to the next path, while a DAC drives
only while it is enabled. Rf is therefore Rin (or Ro) times 0.962, the typical enabled share of a window, less the
driver's typical stack resistance (439 Ohm for DAC1 and 895 Ohm for DAC2 at tt, 100 mV across).

### Matching

The four paths must have equal DAC1 weights and equal DAC1 offsets untrimmed, because a weight difference that
alternates between paths folds the tone onto its image and an offset difference puts a tone at the IF. Both come
from mismatch: the weight mostly from the two Rf1 resistors of a path, the offset from the up and down stacks of
its drivers. The first cut (Rf1 2 x 26 um, stacks at L = 0.13 um) gave an image of -53.4 dBc at the worst of 8
seeds, against a budget of -62 dBc. We sized for matching rather than trimming or rotating the drivers. The stacks
are six times wider at L = 0.26 um (PMOS 48 um, NMOS 24 um a stack), which brings their resistance down to about a
tenth of Rf1. Rf1 is rppd 7 um by 100.2 um (two series halves), which should bring one resistor's sigma from the
540 ppm measured at 5 um to about 385 ppm. The cost is IF1 capacitance, because rppd puts about 0.09 fF/um2 of half
its area on each end, and the junctions of the wider stacks on the drivers' floating ends, whose charge spills into
the next window (about 21% of a window's DAC1 charge in the characterization deck, 24% at ss_cold). The spilled
charge lands on the next path with this path's decision. It comes on top of the own window's charge (0.94 of the
static current times the window at tt), not out of it, and the ideal loop given the deck's own and spilled shares
at each corner moves the tone gain by only 0.0 to +0.4 dB (a hand calculation, not kept as a script). On transistors the tone gain error is +0.6 dB at tt,
+1.25 dB at ss_cold and +2.1 dB at the crossing of ss devices, 85 C and 1.08 V (run cross_ss_hot_low), so the slow
corners have little or no margin to the specification's 1.5 dB; the spread comes mostly from the sense node's time
constant, not from DAC1 (Design failures, "Tone gain high at the slow, hot, low-supply crossing").

### Gating

A driver's enables are ph_i itself on the NMOS side and its inverse on the PMOS side, so the DAC window follows the
clock generator's edge with one gate at most. The decision enters through a NAND with run (pull-up side) and a NOR
with clr (pull-down side), so during a clear both stacks are off whatever the decision. Putting run and clr in the
decision path and not in the enables keeps the enable timing identical on all paths. A first version gated the
enables with run and delayed them by two gates, which made the DAC windows late against the path windows.

## Path capacitors

Each path capacitor is a floating pair of cap_cmim halves in anti-parallel, so that both plates see the same
bottom-plate parasitic, plus a capacitor from each plate to ground (1 pF on C1, 0.5 pF on C2). The grounded
capacitors hold the pair's common mode when its switches open. Without them a plate has only about 25 fF of
junction to ground, and the switches' channel charge pulls both plates about 0.8 V down, below ground, where the
idle switches conduct and the comparator's NMOS pair has no overdrive. The floating halves are smaller by half the
grounded capacitance, so the differential capacitance stays at 13 pF and 6.7 pF.

## Switches

The resonator switches are NMOS only, because at ss_cold the PMOS half of a gate at mid-supply is off. At
L = 0.4 um their threshold is lower than at minimum length, which gives the most conductance for the gate area
at 0.54 V of drive. The halo implants raise the threshold steeply below that. At ss_cold a 4 um wide switch at
mid-supply measures 27.8 kOhm at L = 0.13 um, 8.1 kOhm at 0.18 um, 3.7 kOhm at 0.26 um and 2.8 kOhm at 0.4 um
(ngspice operating point of one device, 5 mV across). The IF1 switches (16/0.4 um) measure 715 Ohm and the IF2 switches (8/0.4 um) 1432 Ohm at
ss_cold (switch_ron fixture at ss_cold, schematic). That is 18% of the resistor on their node, but the node sees
its resistors in parallel: against IF1's Thevenin resistance (Rin in parallel with Rf1 and its driver, about
2.0 kOhm) the switch is 36%, and against IF2's (Ro in parallel with Rf2 and its driver, about 3.9 kOhm) 37%. The
plan's 20% budget is not met. The switch's resistance is in series with the capacitor in every window's
exponential, so it lowers each window's charge by the same factor on all paths; the tone gain rows hold at every
corner, and the model carries Ron in both resonators.

## OTA

The OTA is a cascoded class-AB inverter pair per side. The input reaches the NMOS and PMOS gates through
cap_cmim coupling capacitors (1 and 1.5 pF), and each gate is biased through rhigh: the NMOS gates through 260 kOhm
from a cascoded replica of one input finger fed by ibias, the PMOS gates through 70 kOhm from the CMFB. A 10.8 kOhm
rppd pair between
the outputs senses the common mode and, with the cascoded devices' own resistance, sets Ro. The cascodes keep the
Miller capacitance at the input near twice Cgd whatever the load. It inverts, so the top level crosses its outputs
over to IF2. The fixture gives gm = 4.06 mS, Ro = 7.9 kOhm and A1 = 32 a side, 79 fF at the input with the output
held by a path, 33 fF at the output and 0.53 mW at tt (ota fixture, schematic).

The PMOS gates' resistor and coupling capacitor form the common-mode loop's dominant pole, 105 ns with 70 kOhm.
The CMFB amplifier is fast and goes to its rail on every common-mode kick, so a slower pole integrates each kick
into a gate offset that takes hundreds of nanoseconds to unwind. With 260 kOhm the output common mode swung by 0.2
to 0.3 V at ss_cold, far enough down for the comparators to stop resolving (doc/failures.md, "Limit cycle at the
slow corner"). A faster pole costs phase margin on the drawn OTA: 33 kOhm gave 52 deg at ff_hot, and 70 kOhm
gave 52 deg at the crossing of ff, -40 C and 1.32 V. The CMFB amplifier's cross-coupled load devices (MX1, MX2)
are therefore 0.4/0.26 um instead of 0.4/0.13 um, which lowers the amplifier's gain and raises the margin to 63 deg
at that crossing (cmfb bench by hand, extracted), while the output common mode stays within 16 mV of VDD/2 at every
corner. The drawn OTA now gives 82, 81 and 77 deg at tt, ss_cold and ff_hot (signoff run of signoff/ota.toml,
extracted). The NMOS gates' 260 kOhm is in no loop and stays, for the lighter load on IF1.

During a clear each gate is held at its bias by a transmission gate. At ss_cold the NMOS gates sit near 0.67 V and
the PMOS gates near 0.4 V, where a single NMOS or PMOS switch has almost no overdrive, so each hold has a 2 um PMOS
(gate run) beside its 1 um NMOS on the NMOS gates and a 1 um NMOS (gate clr) beside its 2 um PMOS on the PMOS
gates.

## Comparator

Each comparator is a StrongARM latch with a 22/0.66 um NMOS input pair in four fingers a side, followed by two
inverters a side and a NAND SR latch. The inverters keep the latch's held state off the StrongARM's output nodes,
where it gave about 1 mV of hysteresis. The pair's 14.5 um2 gives about 1 mV of threshold sigma a device, and its
shared drains keep the internal nodes light. At ff_hot the pair amplifies only about four times before the latch
regenerates, so the latch NMOS is 4.5/0.3 um in two fingers, and each latch PMOS is two separate 1/0.25 um devices
so that their draws average. The first inverter's PMOS is half the NMOS width, because the deeper common-mode sag
of the larger pair at ff_hot could otherwise trip the losing side.

A comparator's offset refers to the input divided by 8 (4/A1, both resonators leaky with a DC gain of one half),
and it is the largest share of the IF residual. The offset sigma is well inside the specification's 8 mV, but the
team's target of 1.5 mV is not reached at tt and ff_hot. Reaching it at ff_hot would take a pair of about 25 to
30 um2 and about 70 uW at tt.

| Corner | Offset sigma, 30 seeds | Decision, 1 mV input | Power |
|---|---|---|---|
| tt | 1.75 mV | 0.52 ns | 41 uW |
| ss_cold | 1.55 mV | 0.89 ns | 27 uW |
| ff_hot | 1.90 mV | 0.40 ns | 60 uW |

Offsets are from the comparator bench (schematic mismatch), decision time and power from the comparator_timing
fixture (schematic).

## Clock generator

The divider is a two-flop Johnson counter. Its four states all lie in the count, so it needs no reset and settles
into the sequence from any state, including a clock that starts 1 us after the supply. Each window closes on the
rising clock edge that its own gated clock (ckb) passes to the closing gate gn. The next window opens when that gn,
delayed by an rppd RC, turns on the y pull-down. Because every window opens from the gate that closed the one
before, the delays of the clock buffer, the gated clocks and gn drop out of the alternating component of the window
centres, which then depends only on the pull-down and opening delays of each phase. The RC sets most of the
non-overlap. ph is driven from the same y and gn nodes as p, so it lags p by at most 47 ps and the DAC enables follow
the path windows. Matched devices are split into separate instances, because the kit draws a length error for each
instance and the copies average it.

| Figure (clkgen fixture, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Alternating window-centre component, worst of 8 seeds | 0.23 ps | 0.43 ps | 0.18 ps |
| Same on ph | 0.28 ps | 0.55 ps | 0.19 ps |
| Window width spread, worst of 8 seeds | 5.5 ps | 9.7 ps | 4.1 ps |
| Non-overlap | 62 to 65 ps | 86 to 90 ps | 46 to 48 ps |
| p edge, 10 to 90% | 55 ps | 69 ps | 49 ps |
| Supply power with the switch loads | 0.99 mW | 0.75 mW | 1.30 mW |

The first divider closed every window through NOR gates of the decoded state, and the mismatch of its small gates
gave 1.84 ps of alternating centre and 83 ps of width spread at ss_cold. The present cell misses its own targets of
0.35 ps and 6 ps only at ss_cold. There gn rises in about 150 ps and turns threshold mismatch into timing, and the
p pull-down is the largest single share (0.22 ps sigma). A faster gn, paid for by savings in the decode logic
(97 uW) and the clock buffers (87 uW), is the next step.

## Start-up and overload

A path whose capacitor starts charged to the DAC level can hold the loop stuck for good at ss_cold, and both a
clock that starts after the supply and an input burst above full scale leave paths in that state. The sequencer
therefore clears the loop itself, with no reset pin. While its clr output is high, every C1 and C2 pair is shorted
(MCL in both resonators), every DAC stack is off through the decision gates, and the OTA's gates are held at their
bias (its hold switches tie gnp and gnn to ibias and gpp and gpn to the CMFB's node), so the coupling capacitors
lose the stuck level as well. run is clr's non-overlapping complement, and it is low while clr is high.

The start-up timer is a 16 x 16 um MIM capacitor from the hold node to vdd, so hold rises with the supply and clr
is asserted from the first moment. A 3.6 x 3.6 um capacitor, switched to hold on ph1 and to ground on ph3, takes
about 5% of the hold voltage each frame, so the divider must run for about 37 frames before hold crosses the
Schmitt trigger's lower threshold and clr falls. A long-channel PMOS leaks 0.1 to 0.3 uA into hold, which is
nothing against the switched capacitor while the clock runs and raises hold within a few microseconds when it
stops. The order of supply and clock therefore does not matter: without a clock clr stays high, and the count
starts with the first frames.

The watchdog has two timers a path, one for ones and one for zeros. Each is a 16 x 16 um capacitor to vdd that a
decision of the other value refills within one frame and a capacitor 180 times smaller drains a little each frame.
A path whose decisions stay the same for 80 to 200 frames (the spread is the corners') lets its timer fall to
vdd/2, where a flag PMOS matched to the threshold reference fills the hold node in a few nanoseconds, and the clear
runs for the same 37 frames as at power-up. The ideal loop at full scale with the worst OTA offset has runs of
about 30 frames, so no legal input trips it. During a clear every timer pair is tied together so that the loop
restarts with both timers half spent and not full.

At tt the whole modulator starts with the clock 1.05 us after the supply and meets its tone gain (run latestart_tt
in doc/runs/), and after a +3 dBFS burst of 0.2 us it is back within 0.65 dB of the ideal tone gain with four
active paths over the last 1 us of a 3.72 us record (run overload_tt). Both records predate the OTA's common-mode fix. At
ss_cold the loop used to fall into a limit cycle after the clear (doc/failures.md, "Limit cycle at the slow
corner"). With the faster common-mode pole it settles: the modulator bench gives +1.25 dB of tone gain error with
four active paths, and +1.37 and +1.23 dB with mismatch seeds 1 and 2 (CI run of 97e57ef, extracted cells), and
with the clock 1.05 us after the supply the loop meets its tone gain at ss_cold too (+1.26 dB, run
latestart_ss_cold), as it does over the last 1 us after a +3 dBFS burst (+1.29 dB, four active paths, run
overload_ss_cold).

| Sequencer figure (sequencer fixture at ss_cold, nominal, schematic, run with the earlier clock generator) | Value |
|---|---|
| Frames from the first clock edge to run | 37 |
| Frames of constant decisions to a trip | 157 |
| Frames of clear after a trip | 37.5 |
| Trips with a legal decision pattern | 0 |
| Supply power | 2 uW |

## Node capacitance

An IF node's capacitance holds the previous path's voltage when the next switch closes, and the charge it moves
compares with what the resistors move in a window as Cnode times the node's Thevenin resistance over tau. The
characterization deck measures each node with the drawn cells extracted (paths bench in the CI run of 489a436, 8
seeds at each corner): IF1 carries 688 to 693 fF a side, the OTA's sense node 223 to 282 fF with the 16/0.4 um
Kelvin switches, and IF2 125 to 160 fF. One sample (tt, seed 4) reads 167 fF on the sense node and 29 fF on IF2, an
outlier of the deck's reading that has not been traced. Against Rin in
parallel with Rf1 (about 2.0 kOhm) IF1's ratio is 0.83, and against Ro in parallel with Rf2 (about 3.9 kOhm) IF2's
is 0.32. The plan budgets 0.2 on both. On IF1 the wide Rf1 ends (four a side, about 31 fF each), the path switches'
drains and the routing across the common-centroid array add up. The whole modulator meets its tone gain at tt and
ff_hot with them, but their cost in quantization noise needs the model, so the node stands in the pending list.

## Layout

The input resonator with its DACs and the OTA are drawn in Magic Tcl (layout/), checked by the sign-off's DRC and
LVS, and simulated in the modulator from their capacitance extraction with each transistor's fingers joined again
(layout/merge_fingers.py), which cuts their device count by three.

| Cell | Outline | Area |
|---|---|---|
| npf_input | 309.2 x 417.1 um | 128,967 um2 |
| ota | 77 x 117 um | 9,021 um2 |

The four paths of the input resonator sit in common centroid about both axes, with the P side mirrored onto the N
side. Each Rf1 is two series halves of 50.1 um in one column. The two gate lines of a side run over both of its
columns, each on the lower track over its own column, and swap tracks on Metal2 in the gap between the columns, so
every p_i crosses the plate risers of its own path and of one neighbour in the same way. Thin vss shields separate
senn from the plate bus and separate the bus pairs of different paths, so every plate track sees its partner and
one shield. A 0.5 um vss shield also runs between the two gate tracks of each side. Without it p1 coupled to p2
and p3 to p4 by 6.4 fF, so only the closing edges of paths 1 and 3 were followed by a coupled opening edge, which
alternated the window centres by 0.45 ps and put the timing image at -66.5 dBc at tt with no mismatch. With the
shield 0.35 fF is left, at the track swap, and the same run gives -83.9 dBc (characterization deck, extracted).
The four gate lines carry equal wiring loads within 0.4 fF (31.5 fF each). Some asymmetry is left:
senp couples 8.0 fF to ifn against 3.2 fF for senn, and the plates of paths 2 and 3 meet at the axis (4.5 fF).

![Input resonator layout](layout_npf_input.png)
![OTA layout](layout_ota.png)

