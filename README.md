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

The design is not signed off. The drawn input resonator and OTA end in SIGNOFF PASS. The modulator's
configuration fails the image from timing, one IF-residual sample at ff_hot, the model rows and the test mode, which
stand in signoff/pending with their reasons, so it ends in SIGNOFF OPEN. The tone gain now meets its rows at every
locked corner, because the OTA's common-mode loop no longer lets the comparators' inputs sag at ss_cold
(doc/failures.md, "Limit cycle at the slow corner"). At ss_cold this holds only with the drawn cells' fingers
joined, as every modulator run simulates them (`make merged`): with each finger of the drawn input resonator and
OTA kept as its own device, the tone gain at ss_cold fails the 1.5 dB.

Every figure below names the run that made it. The modulator, comparator, cmfb and paths rows are from a `.ci/run`
on a clean clone of commit 97e57ef (`signoff run signoff/ifdsm.toml`), with the input resonator and the OTA
simulated from their extracted layouts and every other block from its schematic. Mismatch rows use the fixed seeds
1 to N.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Tone gain against the ideal signal transfer (-6 dBFS at 151 MHz) | within 1 dB at tt, 1.5 dB at every corner | +0.63 dB | +1.25 dB | +0.17 dB |
| Paths whose decisions toggle | 4 | 4 | 4 | 4 |
| Supply power, clock generator included | at most 3 mW at tt | 2.34 mW | 1.80 mW | 3.00 mW |
| Latest decision after its comparator's clock | read at ph(i+3), 3.33 ns | 0.84 ns | 2.10 ns | 0.61 ns |
| Comparator offset sigma, 30 seeds | at most 8 mV | 1.75 mV | 1.55 mV | 1.90 mV |
| CMFB phase margin, worse of one path on and all off with the OTA inputs held at mid-supply through 2 kOhm (drawn OTA) | at least 55 deg | 81.5 deg | 84.0 deg | 74.7 deg |
| Tone gain with mismatch, seeds 1 and 2 (project row) | within 1.5 dB | +0.64, +0.54 dB | +1.37, +1.23 dB | +0.17, +0.01 dB |
| Paths active with mismatch, seeds 1 and 2 (project row) | 4 | 4, 4 | 4, 4 | 4, 4 |
| Image from the DAC1 weights, worst of 8 seeds (project row) | at most -62 dBc | -72.4 dBc | -72.2 dBc | -72.6 dBc |
| IF residual from the DAC1 offsets, worst of 8 (project row) | at most -66 dBc | -73.0 dBc | -75.0 dBc | -71.2 dBc |
| IF residual from switch charge, comparators and DAC2, worst of 8 (project row) | at most -60 dBc | -62.2 dBc | -64.1 dBc | -59.4 dBc (missed, seed 5) |
| Image from window and enable timing, worst of 8 (project row) | at most -62 dBc | -59.6 dBc (missed) | -57.9 dBc (missed) | -64.8 dBc |
| OTA output offset, largest of 8 seeds | none | 183 mV | 127 mV | 244 mV |
| Peak SNDR and image (model) | 54 dB, -55 dBc | not built | | |
| Model against transistors | 1 dB | not built | | |

The mismatch draws depend on the order of every device in the netlist, so the OTA's four added hold devices drew
new samples for the path-matching rows. The same seeds that met the IF residual before now put one sample at ff_hot
0.6 dB over it, from comparator offsets of up to 4.9 mV in that draw.

The ideal signal transfer is -1.42 dB (`python3 -m model.ideal`, model), most of it the window's averaging of the
IF over a quarter cycle, and the ideal loop's SQNR at -3 dBFS is 72.2 dB. A whole-modulator corner takes 25 to 60
minutes of one ngspice thread on this machine (1.62 us of transient from power-up).

The spectra below are the CI run's own records of the modulator bench at tt and ss_cold (600 output samples after
0.6 us, plotted with `benches/sim.py --dat`). Both show the noise notch at the IF.

![Output spectrum at tt, modulator bench of the CI run of 97e57ef](doc/spectrum_tt.png)
![Output spectrum at ss_cold, modulator bench of the CI run of 97e57ef](doc/spectrum_ss_cold.png)

Records too long for CI are make targets, run by hand and kept in doc/runs/:

| Record | Run | Circuit | Tone gain error | Paths active |
|---|---|---|---|---|
| Clock 1.05 us after the supply, ss_cold | latestart_ss_cold | 97e57ef | +1.26 dB | 4 |
| +3 dBFS for 0.2 us, then -6 dBFS, last 1 us, ss_cold | overload_ss_cold | 97e57ef | +1.29 dB | 4 |
| Clock 1.05 us after the supply, tt | latestart_tt | b383025 | +0.56 dB | 4 |
| +3 dBFS for 0.2 us, then -6 dBFS, last 1 us, tt | overload_tt | b383025 | +0.65 dB | 4 |

The crossed corners are in doc/crossed_corners.md (cmfb, comparator, clock generator and the drawn input resonator,
all within their limits on commit 97e57ef). The whole modulator at ss devices, 85 C and 1.08 V with slow passives,
the crossing where the block runs come worst, gave a tone gain 2.14 dB above the ideal with four active paths (run
cross_ss_hot_low, `benches/sim.py --corner ss_hot_low`, 97e57ef), over the 1.5 dB of every corner; it stands in
signoff/pending. Its cause is not DAC1, as first thought, but mostly the input resonator's path and Kelvin switch
resistance against the sense node's capacitance: with those gates driven at 1.3 VDD in a diagnosis copy of the top
level the crossing gave +0.78 dB (run diag_boost_input_ss_hot_low, 6ae3aae), and the half-circuit loop of
`python3 -m model.nodes` shows the same trend over corners (doc/failures.md). The sequencer fixture has not been run
at the crossings. Block fixtures (`make fixtures CORNER=...`, schematic) are
recorded in doc/fixtures/ from the first circuit and were not rerun on this one. The 2400-sample records have not
been made (about six hours a corner here, signoff/pending).

## Blocks

| Cell | View | Contents |
|---|---|---|
| npf_input | xschem/npf_input.sch, layout/npf_input.tcl | Rin pair; four paths of two NMOS switches (16/0.4 um), two Kelvin sense switches (16/0.4 um, four fingers) to the OTA, a 13 pF C1 (floating pair plus 1 pF a plate to ground) and a clear switch; per path an Rf1 pair (rppd 7 x 100.2 um) from IF1 to tri-state drivers enabled on ph_i, their decisions gated by run and clr |
| ota | xschem/ota.sch, layout/ota.tcl | cascoded class-AB inverter pair with AC-coupled gates, replica bias from ibias, CMFB through a resistive sense pair that also sets Ro (105 ns common-mode pole); transmission gates that tie the gates to their bias during a clear |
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
| d1 to d4 | output | latched path decisions; d_i settles at most 2.24 ns after ph(i+1) rises (ss_cold, run overload_ss_cold) and holds until ph(i+1) rises again, so read it at the rise of ph(i+3) |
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
| `python3 benches/sim.py --corner C --dat FILE --png OUT` | tone gain and spectrum of a modulator record already made, such as a sign-off run's modulator.dat |
| `make fixtures CORNER=ss_cold` | block fixtures at one corner, recorded in doc/fixtures/ |
| `python3 -m model.ideal` | ideal signal transfer and SQNR of the nominal loop |
| `python3 -m model.nodes` | tone gain error of a half-circuit loop with the node capacitances and switch resistances, per corner |
| `python3 benches/sim.py --corner C --boost input` | diagnosis only: the modulator with one resonator's switch gates driven at 1.3 VDD, in a copy of the top level |

Design notes are in doc/design.md, the review findings in doc/design_review.rst and the failures met in
doc/failures.md.
