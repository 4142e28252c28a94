# ifdsm: 150 MHz IF bandpass delta-sigma modulator in IHP SG13G2

ifdsm digitizes a narrowband IF signal at 150 MHz (2 MHz band) for the receive chain of a radio chip. It is a
fourth-order, partially time-interleaved bandpass delta-sigma modulator on sg13_lv devices, running from a 600 MHz
clock and one 1.08 to 1.32 V supply over -40 to 85 C. The 600 MHz clock is divided into four non-overlapping 25%
phases at 150 MHz. Each phase closes one path of two passive N-path resonators, so each path sees the IF as a
baseband signal and runs as a second-order lowpass loop at 150 MS/s. The four path decisions, read in turn, form a
600 MS/s bitstream whose noise notch sits at the IF.

One class-AB OTA is shared by all four paths. It sits open-loop between the two resonators, and its output
resistance is the input resistor of the second resonator. Only the comparators and the feedback DACs are
interleaved, so the input resistors, the OTA and its bias are common to every path.

```
            Rin (4k a side)                          OTA, shared             Ro (8k a side)
 vinp/vinn --/\/\--+--[S1..S4]--C1,i--[K1..K4]--+  gm, Ro, CMFB      +--[S1..S4]--C2,i --> comparator i (on ph(i+1))
                   |  IF1                 sense +------>|>-------+ IF2                 StrongARM + NAND latch
                   +--/\/\--< DAC1,i                             +--/\/\--< DAC2,i              |
                       Rf1  (tri-state, on ph i)                      Rf2                       v
                                                                          d_i --> both DACs of path i
 clk 600 MHz --> two-flop Johnson divider --> gated closing edges --> p1..p4 (switches), ph1..ph4 (logic)
 sequencer: clears C1, C2 and the OTA's gates and holds the DACs off at power-up, with no clock, and on overload
```

The bitstream is `Dout[4k+i-1] = d_i[k]`.

## Results

Every figure below names the run that made it. "Transistors" means the schematic netlists of every block in one
ngspice transient, with estimated wire loads.

All figures are from the schematics with estimated wire loads; nothing is drawn or extracted yet. The
modulator rows come from `make sim` at each corner (`benches/sim.py`, the same deck and measurement as the
modulator bench; runs sim_g of this design), the block rows from `signoff sim` on the comparator and cmfb benches.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Tone gain against the ideal signal transfer (-6 dBFS at 151 MHz) | within 1 dB at tt, 1.5 dB at every corner | +0.21 dB | +0.21 dB | +0.00 dB | transistors, whole modulator |
| Paths whose decisions toggle | 4 | 4 | 4 | 4 | transistors, whole modulator |
| Supply power, clock generator included | at most 3 mW at tt | 1.76 mW | 1.36 mW | 2.27 mW | transistors, whole modulator |
| Comparator offset sigma, 30 fixed-seed samples | at most 8 mV | 2.77 mV | 2.52 mV | 3.22 mV | schematic mismatch |
| CMFB phase margin, worse of one path on and all off | at least 55 deg | 77.0 deg | 74.5 deg | 81.5 deg | transistors |
| Peak SNDR and image (model) | 54 dB, -55 dBc | not built | | | see signoff/pending |
| Model against transistors | 1 dB | not built | | | see signoff/pending |

The ideal signal transfer is -1.42 dB (`python3 -m model.ideal`, model), most of it the window's averaging of the
IF over a quarter cycle. The ideal loop's SQNR at -3 dBFS is 72.2 dB. A whole-modulator corner takes 18 to 22
minutes of one ngspice thread on this machine (1.52 us of transient). The spectrum below is the tt run's 600
output samples (doc/spectrum_tt.png, transistors); the notch at the IF is visible even in so short a record.

![Output spectrum at tt, 600 samples, transistors](doc/spectrum_tt.png)

Block fixtures (`make fixtures CORNER=...`, schematic) are recorded in doc/fixtures/. A `.ci/run` on a clean
clone of this design printed the same modulator, comparator and cmfb figures and ended in SIGNOFF OPEN, with every
open row in signoff/pending.

## Blocks

| Cell | View | Contents |
|---|---|---|
| npf_input | xschem/npf_input.sch, layout/npf_input.tcl | Rin pair; four paths of two NMOS switches (16/0.4 um), two Kelvin sense switches (4/0.4 um) to the OTA, a 13 pF C1 (floating pair plus 1 pF a plate to ground) and a clear switch; per path an Rf1 pair (rppd 7 x 100.2 um) from IF1 to tri-state drivers enabled on ph_i, their decisions gated by run and clr |
| ota | xschem/ota.sch, layout/ota.tcl | cascoded class-AB inverter pair with AC-coupled gates, replica bias from ibias, CMFB through a resistive sense pair that also sets Ro; hold switches that tie the gates to their bias during a clear |
| npf_second | xschem/npf_second.sch | four paths of two NMOS switches (8/0.4 um), a 6.7 pF C2 (floating pair plus 0.5 pF a plate to ground) and a clear switch; Rf2 pairs and drivers as in npf_input |
| comparator | xschem/comparator.sch | StrongARM with long-channel NMOS inputs and a NAND SR latch |
| clkgen | xschem/clkgen.sch | clock buffer, two-flop divider, window gates and switch and logic phase drivers |
| sequencer | xschem/sequencer.sch | power-on and clock-run timer, overload watchdog (two timers a path), non-overlapping clr and run |
| ifdsm | spice/ifdsm.spice | top level: the blocks and supply decoupling |

The drawn cells are checked by `signoff run signoff/npf_input.toml` and `signoff/ota.toml` (DRC, LVS, extraction
and a row each on the extracted netlist). Every modulator run simulates them from that extraction with the
fingers of each transistor joined again (`make merged`).

| Drawn cell | Outline | Area |
|---|---|---|
| npf_input | 309.2 x 417.1 um | 128,967 um2 |
| ota | 77 x 117 um | 9,021 um2 |

![Input resonator layout](doc/layout_npf_input.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential IF input, common mode VDD/2, 4 kOhm into each pin |
| clk | input | 600 MHz CMOS clock; only rising edges are used |
| ibias | input | 10 uA bias current into the pin |
| d1 to d4 | output | latched path decisions; d_i settles at most @DLATEST@ ns after ph(i+1) rises (ss_cold) and holds until ph(i+1) rises again, so read it at the rise of ph(i+3) |
| ph1 to ph4 | output | buffered phases for the test mode and for capture |
| vdd, vss | supply | 1.08 to 1.32 V |

Full scale (0 dBFS) is a differential sine of peak VDD, because the DACs switch between the rails.

## Where each row is measured

| Row | Bench | Cell it measures |
|---|---|---|
| Tone gain against the ideal signal transfer, typical and every corner; paths active; power at typical | benches/modulator.py with benches/modulator.sp | spice/ifdsm.spice, every block |
| Comparator offset sigma | benches/comparator.sp | xschem/comparator.sch |
| CMFB phase margin | benches/cmfb.sp | xschem/ota.sch (drawn, layout/ota.tcl), loaded by xschem/npf_second.sch |
| Path matching terms (project rows dac_image, dac_residual, other_residual, timing_image) | benches/paths.sp with benches/paths.py | every block, one fixture around each |
| Tone gain and paths with mismatch (project rows stf_mismatch, paths_active_mismatch) | benches/modulator.py | spice/ifdsm.spice, every block |
| DAC1 image on the drawn cell (signoff/npf_input.toml) | benches/npf_input.sp | xschem/npf_input.sch, drawn in layout/npf_input.tcl |
| Peak SNDR, image, model agreement, test mode, flow | not built yet (see signoff/pending) | |

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Magic, Python 3 with numpy, scipy and
matplotlib, the klayout module in `PYTHON_EXE`, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff` is signed off;
SIGNOFF OPEN means that every failure is on the pending list (`signoff/pending`).

| Command | What it does |
|---|---|
| `make test` | what CI runs (`.ci/run` calls it): netlists, layouts, extraction, the unit tests, then `signoff run` on every configuration in signoff/ |
| `make sim` | whole modulator at typical: prints the tone gain and power and writes build/sim/tt/spectrum.png, showing ngspice's progress |
| `make overload`, `make latestart CORNER=ss_cold` | +3 dBFS burst, and a clock 1 us after the supply, recorded in doc/runs/ |
| `make longrun CORNER=tt` | 2400 samples at -3 dBFS with reltol=1e-4, recorded in doc/runs/ (about six hours a corner here) |
| `make crossed` | each block's shortest bench at the crossed corners, recorded in doc/crossed_corners.md |
| `make fixtures CORNER=ss_cold` | block fixtures at one corner, recorded in doc/fixtures/ |
| `python3 -m model.ideal` | ideal signal transfer and SQNR of the nominal loop |

Design notes are in doc/design.md, the review findings in doc/design_review.rst and the failures met in
doc/failures.md.
