# Design failures

Each failure met while designing, with its cause and the fix.

## Path leak twice the plan's value

The plan's C1 of 13 pF and C2 of 6.7 pF gave an ideal loop SQNR of 62 dB at -3 dBFS, 10 dB short of the plan's
budget. The cause is that Rf is connected in every window as well as Rin, so each window leaks tau/(Rside C), twice
the a1 that the plan used. C1 and C2 were doubled to 26 pF and 13.4 pF, which gives 72 dB (`python3 -m model.ideal`).

## DAC gain moved by the D switches

With a D switch in series with each Rf1, the switch resistance (150 Ohm at tt, 355 Ohm at ss_cold for the path
switch size) is part of the DAC resistor, so the DAC weight moved by about 12% over corners. The DAC resistors now
connect the path capacitor's plate to a tri-state driver whose stack resistance (160 to 320 Ohm) is taken off Rf
at its typical value; it moves less than 2% over corners.
