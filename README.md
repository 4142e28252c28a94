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
configuration fails the image from timing at ss_cold, the model rows and the test mode, which stand in
signoff/pending with their reasons, so it ends in SIGNOFF OPEN. The tone gain meets its rows at every locked corner
and at the worst crossing, now that the OTA's common-mode loop no longer lets the comparators' inputs sag at ss_cold
(doc/failures.md, "Limit cycle at the slow corner") and the Kelvin switches are four times wider (doc/failures.md,
"Tone gain high at the slow, hot, low-supply crossing"). With the earlier, narrower Kelvin switches the tone gain at
ss_cold met its 1.5 dB only with the drawn cells' fingers joined, as every modulator run simulates them (`make
merged`); that comparison has not been repeated on the present circuit.

Every figure below names the run that made it. The modulator, comparator, cmfb and paths rows are from a `.ci/run`
on a clean clone of commit 489a436 (`signoff run signoff/ifdsm.toml`, 36 minutes in all), with the input resonator
and the OTA simulated from their extracted layouts and every other block from its schematic. Mismatch rows use the
fixed seeds 1 to N.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Tone gain against the ideal signal transfer (-6 dBFS at 151 MHz) | within 1 dB at tt, 1.5 dB at every corner | +0.42 dB | +0.53 dB | -0.01 dB |
| Paths whose decisions toggle | 4 | 4 | 4 | 4 |
| Supply power, clock generator included | at most 3 mW at tt | 2.38 mW | 1.80 mW | 3.05 mW |
| Latest decision after its comparator's clock | read at ph(i+3), 3.33 ns | 0.82 ns | 2.26 ns | 0.71 ns |
| Comparator offset sigma, 30 seeds | at most 8 mV | 1.75 mV | 1.55 mV | 1.90 mV |
| CMFB phase margin, worse of one path on and all off with the OTA inputs held at mid-supply through 2 kOhm (drawn OTA) | at least 55 deg | 81.5 deg | 84.0 deg | 74.7 deg |
| Tone gain with mismatch, seeds 1 and 2 (project row) | within 1.5 dB | +0.12, +0.24 dB | +0.63, +0.25 dB | -0.02, +0.05 dB |
| Paths active with mismatch, seeds 1 and 2 (project row) | 4 | 4, 4 | 4, 4 | 4, 4 |
| Image from the DAC1 weights, worst of 8 seeds (project row) | at most -62 dBc | -66.7 dBc | -66.4 dBc | -67.0 dBc |
| IF residual from the DAC1 offsets, worst of 8 (project row) | at most -66 dBc | -75.6 dBc | -77.3 dBc | -73.9 dBc |
| IF residual from switch charge, comparators and DAC2, worst of 8 (project row) | at most -60 dBc | -61.3 dBc | -61.5 dBc | -61.0 dBc |
| Image from window and enable timing, worst of 8 (project row) | at most -62 dBc | -67.1 dBc | -60.6 dBc (missed, 3 of 8) | -66.4 dBc |
| OTA output offset, largest of 8 seeds | none | 183 mV | 127 mV | 244 mV |
| Peak SNDR and image (model) | 54 dB, -55 dBc | not built | | |
| Model against transistors | 1 dB | not built | | |

The mismatch draws depend on the order of every device in the netlist, so the redrawn Kelvin switches drew new
samples for the path-matching rows. With them the IF residual meets its budget in every sample (it had one sample
at ff_hot 0.6 dB over, from comparator offsets of up to 4.9 mV in that draw), the DAC1 image's worst sample moved
from -72.2 to -66.4 dBc, and the timing image's from -57.9 to -60.6 dBc. The DAC1 and timing terms are other draws
of unchanged circuits; the IF residual also carries the Kelvin switches' charge, which changed with them.

The ideal signal transfer is -1.42 dB (`python3 -m model.ideal`, model), most of it the window's averaging of the
IF over a quarter cycle, and the ideal loop's SQNR at -3 dBFS is 72.2 dB. A whole-modulator corner takes 18 to 32
minutes of one ngspice thread on this machine (1.62 us of transient from power-up, KLU with a 100 ps step ceiling).
That solver and step replaced Sparse at 50 ps to shorten CI. On the same circuit (489a436) the two agree at ff_hot
(-0.012 dB either way), but at tt they gave +0.30 and +0.42 dB and at ss_cold -0.02 and +0.53 dB (runs kelvin16_tt,
kelvin16_ss_cold and kelvin16_ff_hot against fast_tt, fast_ss_cold and fast_ff_hot, whose deck a hand script wrote
with the same two changes as the present bench). At the slow corners any change of
numerics moves the tone gain of one run by tenths of a dB (at ss_cold over a 1 dB span, below), so a margin under
about 1 dB there is not a margin.

The spectra below are the CI run's own records of the modulator bench at tt and ss_cold (600 output samples after
0.6 us, plotted with `benches/sim.py --dat`). The tt record shows the noise notch at the IF; the ss_cold record
barely does.

![Output spectrum at tt, modulator bench of the CI run of 489a436](doc/spectrum_tt.png)
![Output spectrum at ss_cold, modulator bench of the CI run of 489a436](doc/spectrum_ss_cold.png)

At ss_cold the noise near the IF depends on the numerics far more than the tone does. Summed within 5 MHz of the
IF, with the tone's bins left out, the ideal loop's record holds -38 dB against the tone, and the transistor runs
at tt and ff_hot -31 to -43 dB. At ss_cold the same circuit gives -26.5 dB with Sparse at 50 ps (run
kelvin16_ss_cold), -10.4 dB with KLU at 50 ps (run ss_cold_klu50), -7.6 dB with Sparse at 100 ps (run
ss_cold_sparse100) and -10.8 dB with the present bench (CI run; mismatch seeds 1 and 2 -18.7 and -26.5 dB), while
the tone gain of those runs spans -0.02 to +0.53 dB. The decisions then run in blocks of up to 11 equal frames,
against 4 in the ideal loop. An earlier circuit came within 1 dB of the ideal floor at ss_cold with reltol = 1e-4
(design review, the row on the simulator's default tolerance), but the present one does not: with reltol = 1e-4 and
Gear integration it gives -18.4 dB with the present bench (run tight_klu100_ss_cold, tone gain -0.41 dB) and
-20.7 dB with Sparse at 50 ps (run tight_sparse50_ss_cold, +0.32 dB), with blocks of up to 14 equal frames. So at
ss_cold the loop itself has excess noise near the IF, and its tone gain spans -0.41 to +0.63 dB over these runs and the
CI's mismatch seeds. The circuit before the wider Kelvin switches shows the same excess (-22.8 dB with Sparse at
50 ps, run old_ss_cold on 5c6ecb8, where this machine gave +1.46 dB of tone gain against the +1.25 dB of its CI
run). The cause is not found yet and stands in signoff/pending.

Records too long for CI are make targets, run by hand and kept in doc/runs/:

| Record | Run | Circuit | Tone gain error | Paths active |
|---|---|---|---|---|
| Clock 1.05 us after the supply, ss_cold | latestart_ss_cold | 97e57ef | +1.26 dB | 4 |
| +3 dBFS for 0.2 us, then -6 dBFS, last 1 us, ss_cold | overload_ss_cold | 97e57ef | +1.29 dB | 4 |
| Clock 1.05 us after the supply, tt | latestart_tt | b383025 | +0.56 dB | 4 |
| +3 dBFS for 0.2 us, then -6 dBFS, last 1 us, tt | overload_tt | b383025 | +0.65 dB | 4 |

The crossed corners are in doc/crossed_corners.md (cmfb, comparator, clock generator and the drawn input resonator,
all within their limits on commit 97e57ef). The whole modulator at ss devices, 85 C and 1.08 V with slow passives,
the crossing where the block runs come worst, gave a tone gain 2.14 dB above the ideal with the first, 4/0.4 um
Kelvin switches (run cross_ss_hot_low, 97e57ef). With the present 16/0.4 um switches it gives +0.88 dB with four
active paths (run kelvin16_ss_hot_low, `benches/sim.py --corner ss_hot_low` on the circuit of 489a436, with the
bench's earlier Sparse solver and 50 ps step), inside the
1.5 dB of every corner (doc/failures.md, "Tone gain high at the slow, hot, low-supply crossing"). The sequencer
fixture, run at all nine crossings (runs seq_CROSSING, 489a436), meets its rows at eight; at ss devices, 85 C and
1.08 V the clock generator's phases overlap while the clock is stopped and the sequencer releases clr for a few
nanoseconds before the clock starts (doc/failures.md, "Phases that overlap while the clock is stopped"). That
stands in signoff/pending. Block fixtures (`make fixtures CORNER=...`, schematic) are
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
| d1 to d4 | output | latched path decisions; d_i settles at most 2.46 ns after ph(i+1) rises (ss_cold, mismatch seed 1, CI run of 489a436) and holds until ph(i+1) rises again, so read it at the rise of ph(i+3) |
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
