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

The OTA senses each path's capacitor through a second, Kelvin switch per side (4/0.4 um), which carries no
signal current. The first whole-modulator runs sensed the IF node itself, and a path switch of resistance Ron
then put Ron times the window's current on top of v1. With the DAC on the capacitor's plate, only the input
current crossed the switch, and the OTA saw a share Ron/Rin of the input directly, A1 times over: the tone gain
came out 1.1 dB above the ideal at tt. With the DAC on the IF node, the OTA saw Ron times the integrator's current,
which carries the full DAC step. At ss_cold (Ron 715 Ohm) that was 0.13 V a side at the OTA's input, which
saturated it and stalled the loop. With the Kelvin switch, the loop model puts the OTA's input within 19 mV a side
at every corner. The DAC stays on the IF node, so that its current and the input current see the same switch.

Rin charges the IF node during the non-overlap too, and that charge passes to the next path, while a DAC drives
only while it is enabled. Rf is therefore Rin (or Ro) times 0.962, the typical enabled share of a window, less the
driver's typical stack resistance (439 Ohm for DAC1 and 895 Ohm for DAC2 at tt, 100 mV across).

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
at 0.54 V of drive. The IF1 switches (16/0.4 um) measure 715 Ohm and the IF2 switches (8/0.4 um) 1432 Ohm at
ss_cold, 18% of the resistor on their node (switch_ron fixture at ss_cold, schematic).

## OTA

The OTA is a cascoded class-AB inverter pair per side. The input reaches the NMOS and PMOS gates through
cap_cmim coupling capacitors (1 and 1.5 pF), and each gate is biased through 240 kOhm of rhigh: the NMOS gates from
a cascoded replica of one input finger fed by ibias, the PMOS gates from the CMFB. A 10.8 kOhm rppd pair between
the outputs senses the common mode and, with the cascoded devices' own resistance, sets Ro. The cascodes keep the
Miller capacitance at the input near twice Cgd whatever the load. It inverts, so the top level crosses its outputs
over to IF2. The fixture gives gm = 4.06 mS, Ro = 7.9 kOhm and A1 = 32 a side, 79 fF at the input with the output
held by a path, 33 fF at the output and 0.53 mW at tt (ota fixture, schematic).

## Comparator

Each comparator is a StrongARM latch with a 13/0.6 um NMOS input pair, followed by two inverters a side and a NAND
SR latch. The inverters keep the latch's held state off the StrongARM's output nodes, where it gave about 1 mV of
hysteresis. A 1 mV input decides in 0.53 ns at tt and 0.92 ns at ss_cold (comparator_timing fixture, schematic).

## Clock generator

Two C2MOS master-slave flops form the Johnson divider. NOR gates decode the four states and close every window
through the same pin, with the inputs of the ph2 and ph4 gates swapped. Each window opens only after the previous
phase's closing edge has passed an RC and an inverter into the same NAND pin of every phase, so the non-overlap is
equal for all four windows. With the real switch loads the fixture gives 70 ps of non-overlap, 43 ps edges, an
alternating window-center component below 0.001 ps and 0.71 mW at tt (clkgen fixture, schematic). The drivers
were sized for switches twice the present width, so they have margin to give back.

## Node capacitance

The node fixture gives 123 fF a side on IF1, 124 fF on the OTA's sense node and 129 fF on IF2 at tt (schematic,
every path open). On IF2 this is Cnode*Rside/tau = 0.62, three times the plan's budget, because the four Rf2 ends,
the four switch drains and the OTA's cascoded output all sit there. The whole modulator still meets its tone gain
at every corner, but its effect on the quantization noise waits for the model, and the node stands in the pending
list.
