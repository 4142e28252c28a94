Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and worked concrete cases
through it. A second set of cases came later from a reading of the plan and the specification. This table keeps
each finding, its severity, what the design does about it and the run that covers it. Where that run does not
exist yet, the row says so, and the part stands in the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1. A DAC resistor's near end rests at a rail between its windows, and its end capacitance dumps a charge
       comparable with the resistive charge when the path reconnects (-7 dB tone gain).
     - serious
     - No D switch. Each Rf runs from the IF node to a tri-state driver that is enabled only in its phase, so
       between windows the far end floats at the IF node's voltage instead of a rail.
     - Modulator bench, ``gain_error_db`` at tt (transistors). The fixture that prints DAC charge per window for
       both histories is not built yet.
   * - 2. Charge sharing on the IF nodes drains the loop gain and moves the notch once Cnode*Rside/tau exceeds
       about 0.2.
     - serious
     - Without D switches, IF1 carries the four path-switch drains, the ends of Rin and the four Rf1, the OTA
       input and wire. The resistances were later doubled (next table), which halves the node capacitance that
       the ratio allows but brings the OTA's input capacitance down by more.
     - Cnode fixture not built yet; the model with node charge sharing is not built yet.
   * - 3. Switch charge-injection mismatch gives a path offset of dQ*Rin/tau and a residual tone at the IF.
     - serious
     - NMOS switches of budgeted area (16/0.4 um on IF1, 8/0.4 um on IF2).
     - Not built yet: the characterization deck and the model's residual.
   * - 4. Transmission-gate switches cost 1.7 to 4.5 mW of gate drive.
     - serious
     - NMOS-only switches sized to 20% of Rside at ss_cold.
     - Modulator bench, ``power_mw`` at tt (transistors).
   * - 5. A NOR decode with flop 1 on pin A everywhere gives an alternating window-center skew and an image.
     - moderate
     - Gates of ph2 and ph4 take their inputs swapped, so every window opens and closes through the same pins.
     - Clock generator fixture prints the four window centers and their alternating component.
   * - 6. Image terms were added as one; the loop's offset divisor and the SNDR line were off.
     - moderate
     - Image budgeted as a power sum.
     - Not built yet: the model bench.
   * - 7. The cmfb bench cannot fail for swapped error-amplifier inputs.
     - serious
     - Phase read unwrapped from DC, so positive feedback reads below zero; outputs released from each rail.
     - cmfb bench at every corner, and the planted fault ``cmfb_swap`` (the error amplifier's inputs swapped),
       which must fail row cmfb_phase_margin.
   * - 8. The test-mode bench never reaches the counter limits.
     - moderate
     - Directed streams for the test-mode bench.
     - Not built yet: the test mode.
   * - 9. One 1024-frame count cannot resolve the offsets that matter.
     - moderate
     - Windows tile so that a tester can add 16 of them.
     - Not built yet: the test mode.

Changes made while building the first circuit
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - With Rin = 2 kOhm a side and C1 = 13 pF, each path leaks 1/16 a window, not 1/32, because Rf is
       connected in every window as well as Rin. The ideal loop then reaches 62 dB SQNR at -3 dBFS instead of
       about 72 dB.
     - serious
     - Rin = Rf1 = 4 kOhm and Ro = Rf2 = 8 kOhm a side with the plan's C1 and C2, which restores a leak of 1/32
       (72 dB) and halves the OTA's gm to 4 mS a side. A1 stays at 32, which the loop model showed to be better
       than 64.
     - ``python3 -m model.ideal`` prints the ideal loop's SQNR.
   * - An OTA with gm = 8 mS a side from 0.6 mW needs about 345 um of gate a side and shows 650 to 710 fF at its
       input, four times the IF1 budget.
     - serious
     - gm = 4 mS a side by the rescaling above.
     - OTA fixture prints the input and output capacitance; the node fixture prints Cnode on IF1 and IF2.
   * - D switches in series with Rf1 add their resistance to the DAC resistor, which moves the DAC weight by
       about 10% over corners and the tone gain by about 1 dB.
     - serious
     - Tri-state drivers at the far end of Rf, with their typical resistance taken off the resistor.
     - Modulator bench, ``gain_error_db`` at every corner.
   * - With the DAC on the path capacitor's plate, only the input current crosses the path switch, so the OTA
       sees Ron/Rin of the input directly, A1 times over. The tone gain came out 1.1 dB above the ideal at tt on
       transistors, and the extended loop model put ss_cold at +3.4 dB.
     - serious
     - Rf joins the IF node, so the switch carries the integrator's own current. Rf is scaled by the enabled share
       of the window (0.962), because Rin also charges the node in the non-overlap.
     - Modulator bench, ``gain_error_db`` at every corner.
   * - With the DAC on the IF node, the OTA sees Ron times the integrator's current, which carries the full DAC
       step: at ss_cold the OTA's input reached 0.13 V a side, the OTA saturated and the paths stuck
       (``paths_active`` 3).
     - serious
     - The OTA senses each path capacitor through its own Kelvin switch, which carries no signal current.
     - Modulator bench at every corner; the node fixture prints the sense node's capacitance.
   * - A floating path capacitor's plates have only switch junctions to ground, so the switches' charge pulls
       both plates about 0.8 V down when they open. Idle switches then conduct, and the comparator's input common
       mode falls out of range at ss_cold.
     - serious
     - 1 pF to ground on each C1 plate and 0.5 pF on each C2 plate, with the floating capacitors reduced to keep
       13 pF and 6.7 pF.
     - Modulator bench at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1. The leaky loop has a dead zone, so with the input at common mode a path offset below about 1 mV leaves
       every count at 512, and the test mode reads zero for offsets it must screen.
     - serious
     - The case holds in the ideal loop: offsets of 0.5 and 0.7 mV on paths 1 and 3 give counts of exactly 512
       in every window, and 1.5 mV gives 513 and 511. The test mode must add a DC shift or dither common to all
       four paths, which cancels in opposite-path differences, and the model's known-answer tests must include a
       0.5 mV offset.
     - Not built yet: the test mode and its bench. The ideal-loop run is ``model.loop.simulate`` with per-path
       offsets.
   * - 2. DAC charge and input charge flow over different widths, so driver timing mismatch changes path gain
       and does not cancel.
     - moderate
     - Still open. Here the DAC charge flows while the driver is enabled and the input charge while the path
       switch is closed, plus what IF1 collects during non-overlap. The model must take each path's gain from its
       measured input and DAC charge, and the clock budget must cover the alternating component of the enable
       edges as well as the window centers.
     - Not built yet: the characterization deck and the model.
   * - 3. The agreement row passes any large negative error if ``model_error_db`` is signed.
     - moderate
     - ``model_error_db`` is to be the magnitude of the dB difference, tested with the model 3 dB high and 3 dB
       low.
     - Not built yet: the model and its comparison in the modulator bench.

Review of the first circuit
---------------------------

The first whole circuit met its tone gain, power, comparator offset and CMFB rows on schematics. Runs made
against it found the cases below (numbered as in the plan's review). What was built for each is in the third
column, and the last column names the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 10. The loop stays stuck after a path starts charged to the DAC level: a clock that starts after the
       supply, or an input burst above full scale.
     - serious
     - A sequencer cell clears every C1 and C2 pair, turns every DAC stack off and holds the OTA's gates at
       their bias for about 37 frames after the divider starts, and again when a watchdog sees one path's
       decisions constant for 80 to 200 frames. No reset pin. The modulator bench starts from a supply ramp
       with the clock 50 ns late and no initial conditions.
     - Modulator bench from power-up at every corner (CI run of 97e57ef): every corner meets its rows, ss_cold
       with +1.25 dB. Late clock at ss_cold: run latestart_ss_cold in doc/runs/ (+1.26 dB, four paths), at tt
       run latestart_tt (+0.56 dB). Overload at ss_cold: run overload_ss_cold (+3 dBFS for 0.2 us, then
       -6 dBFS), +1.29 dB and four paths over the last 1 us, at tt run overload_tt (+0.65 dB).
   * - 11. DAC1 weight mismatch gives an image near the limit untrimmed.
     - serious
     - Rf1 widened to 7 x 100.2 um rppd and the stacks six times wider at L = 0.26 um.
     - Characterization deck, ``dac_image_dbc`` over 8 seeds at each corner (CI, project rows) and the drawn
       cell's own row on its extraction (worst of 8 seeds -68.0, -68.1 and -67.9 dBc at tt, ss_cold and ff_hot in the CI run; the drawn cell's own row -81.9 dBc).
   * - 12. Up and down asymmetry of the driver stacks gives each path an offset and a residual at the IF.
     - serious
     - Stacks six times wider at L = 0.26 um.
     - Characterization deck, ``dac_residual_dbc`` over 8 seeds at each corner (worst of 8 seeds -73.9, -75.5 and -71.6 dBc).
   * - 13. The AC-coupled OTA leaves an output offset that only DAC2 nulls.
     - moderate
     - No change for rows at -3 dBFS. The characterization deck prints the OTA's output offset with mismatch,
       and the watchdog's threshold stays above the longest legal run.
     - Characterization deck, ``ota_offset_mv`` (largest of 8 seeds 179, 208 and 141 mV at tt, ss_cold and ff_hot); the model is not built yet.
   * - 14. Kelvin lag, switch resistance against the IF node's Thevenin resistance and the DAC charge that spills
       into the next path are missing from the loop model.
     - moderate
     - The characterization deck prints the spill (``dac1_spill_pct_i``), the node capacitances and Ron; doc/design.md
       gives Ron against the Thevenin resistance (36% on IF1, 37% on IF2 at ss_cold).
     - The model is not built yet (pending list).
   * - 15 to 17. DAC rotation serves every third window twice, and its multiplexer adds timing differences.
     - critical
     - Rotation was not built.
     - None needed.
   * - 18. The OTA-offset check used a DC-coupled OTA.
     - serious
     - Finding 13's entry.
     - As finding 13.
   * - 19. A comparator offset refers to the input divided by 8, so comparators dominate the residual from
       switch charge, comparators and DAC2.
     - moderate
     - Budget -60 dBc. The comparator's input pair was enlarged for a smaller offset (offset sigma 1.75, 1.55 and 1.90 mV over 30 seeds at tt, ss_cold and ff_hot, from 2.77, 2.52 and 3.22 mV).
     - Characterization deck, ``other_residual_dbc`` over 8 seeds at each corner (worst of 8 seeds -64.1, -68.7 and -62.4 dBc).
   * - 20. The bench read d_i one window after its comparator's clock, before slow decisions settle.
     - serious
     - Every reader takes d_i at the rise of ph(i+3). The port table gives the valid window measured at
       ss_cold.
     - Modulator bench (``decision_latest_ns``), known-answer tests of the bench's reading.
   * - 21. The transistors' in-band noise looked far above the ideal loop's, mostly from the simulator's
       default tolerance.
     - moderate (measurement)
     - Noise figures run with reltol=1e-4.
     - ``make longrun CORNER=tt`` and ``CORNER=ss_cold``, recorded in doc/runs/ (not run: the records reached 0.24 us of 4.52 us in 20 minutes here, about six hours a corner, and stand in the pending list).
   * - 22. The results claimed CMFB margin with every path open and the ss_cold tone gain unconditionally.
     - moderate (documents)
     - The row names the bench's held inputs; ss_cold is met only with fingers joined.
     - README, results.
