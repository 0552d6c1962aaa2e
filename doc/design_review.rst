Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification, the plan and the locked rows, and worked failing cases through it. A second reading of the first plan added five cases (R1 to R5). The first whole converter then showed that the comparator's threshold moved between decisions, and the plan was changed to a split DAC that keeps the common mode constant. A second review of the changed plan and the first-cut circuits gave findings 9 to 15. Each finding is kept here with what was done about it and the test or run that covers it. The figures in the failing cases are the reviewers' own, from reading, ideal loop models and trial runs on copies of the circuits, and none of them is a figure of this repository's benches. "Now" means the test or run exists in this repository, "later" that it comes with a part that is not built yet and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The loop stores the top-plate error E, so its noise transfer is 1/(1 + a z^-1) with a pole at -a. With the residue capacitor equal to the DAC, a lands at 1.0 to 1.02 once top-plate parasitics count, and the loop rings (13 LSB residue at a = 1.00, 45 dB at a = 1.02 in an ideal loop model).
     - high
     - a is set to about 0.86 by sizing the residue capacitor against the measured weight of the residue pair.
     - Now: residue bench, row residue_a. Model bench, rows loop_stability and sndr.
   * - 2
     - The residue nodes sit at the end-of-conversion common mode while the main pair starts at 0.5 V, so with one shared tail the residue pair would swamp the first decisions (weight 37 at the MSB at slow_cold).
     - high
     - First version: the residue pair took part only in decisions 5 to 8 (RESEN). Second version: the split DAC keeps every input at the input common mode, so the residue pair takes part in all eight decisions on the main pair's tail, and the wake restores the residue nodes to the input common mode.
     - Now: residue bench prints a at decisions 1 and 8 at every corner and sample (row residue_a), and the offset's change over 0.5 V plus and minus 50 mV of common mode. Wake bench wakes from discharged residue nodes (row wakeup).
   * - 3
     - A noiseless loop locks a DC input near a code centre onto that code, so a step mean depends on where the step sits (0.57 LSB on an ideal converter for steps a quarter LSB off centre).
     - high
     - dcstep simulates the DAC weights first and places every step on a predicted code centre, and prints the prediction and the clearance. The comparator offset enters the prediction with the mismatch runs.
     - Now: dcstep (rows function, dc_transfer), and the model on the same inputs (row model_agreement).
   * - 4
     - Whole-converter runs and a residue search made of whole conversions would take 57 to 99 minutes of CI on 8 cores.
     - high
     - The residue search runs on the core and DAC alone, bisection inside one ngspice process. dcstep keeps 26 conversions plus one six-conversion step, and wake keeps 0.5 us of power-down.
     - Now: CPU time of every bench recorded in the README. The second version's larger converter is timed again there (finding 13).
   * - 5
     - At a = 0.95 with 1 mV of comparator noise the residue peaks at over 4 LSB, and untrimmed offset can push it past 5 LSB.
     - medium
     - a is centred at 0.86, and stability is judged on the residue's peak deviation from its mean.
     - Now: model bench, row loop_stability, every corner and mismatch sample.
   * - 6
     - An over-range input leaves the noiseless loop in a limit cycle that never decays.
     - medium
     - The sequencer skips SHARE after a clipped conversion (code 0 or 255).
     - Now: sequencer smoke test and sequencer bench (row sequencer_bench) check the skipped share after codes 0 and 255. The model bench runs an over-range burst followed by a DC input and prints the residue after it (overrange_residue_lsb).
   * - 7
     - In power-down VDDA floats for tens of microseconds, and a latch output at mid-rail drives the sequencer's gates into crowbar current.
     - medium
     - A clamp (DISCH) holds VDDA at VSS while the header is off, with two cycles of non-overlap each way. The wake bench enters power-down from a running conversion.
     - Now: wake bench (rows pd_current and wakeup).
   * - 8
     - The kit's cmim generator puts a 2 x 2 um unit on a 3.8 um pitch, so the DAC needs 7,400 um2 and not 4,600.
     - medium
     - The area estimate is 12,000 um2 in all.
     - Now: the core is drawn (kempas_core.area_um2 in signoff/kempas_core.toml). The DAC unit has since grown to 2.6 x 2.6 um for its gain (doc/failures.md, DAC gain on the extracted core), about 9,900 um2 for both arrays on a 4.4 um pitch, an estimate, since the DAC is not drawn.
   * - R1
     - The comparator threshold can move between decision 4 (RESEN low) and decision 5 (RESEN high) by the residue pair's offset and the change of common mode. No redundancy absorbs the step, so an input near a 16-code segment boundary picks up an error that the loop cannot correct, and rows with one offset in the model would not see it.
     - high
     - Shown by the first converter's residue bench (a step of up to 70 mV). Fixed in the second version by the constant-common-mode DAC, see finding 9.
     - Now: as finding 9.
   * - R2
     - With its tail off, a residue pair on a shared floating source would join the latch's internal nodes during decisions 1 to 4, once those nodes rise a threshold above the residue gates.
     - high
     - First version: drain transmission gates opened by RESEN. The second version has no RESEN, since the residue pair works in every decision on the main pair's tail, so the case is gone.
     - Now: residue bench, a at decisions 1 and 8 (row residue_a).
   * - R3
     - DC steps on code centres pass with a dead or inverted loop, because a noiseless converter gives the centre code whatever the loop does.
     - high
     - dcstep adds a sixth step on the predicted edge between codes 110 and 111, where a working loop alternates and a dead or inverted one holds one code.
     - Now: row midway_loop (dcstep.midway_error_lsb at most 0.25 LSB, every corner), and its mean in model_error_lsb.
   * - R4
     - WORD as a plain sum of four codes folds the loop's high-frequency noise into the band and droops the tone, so it reaches about 54.9 dB while the code spectrum shows 58.8 dB.
     - high
     - WORD comes from a decimation filter that is flat over the band and rejects what would fold into it (finding 11). sndr_db stays on the code record, as the field reports a noise-shaping converter, and WORD's own SNDR is a row of its own.
     - Now: sequencer with WORD, model bench (own row word_sndr).
   * - R5
     - A wake bench that keeps the same DC input lets sampling switches that fail after wake-up pass, because the top plates still hold the old input.
     - medium
     - The wake bench moves the input from near -85 % to near +85 % of full scale during power-down, and checks the settled code against the new input.
     - Now: wake bench (row wakeup).


Second review, constant common mode
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With monotonic switching the comparator's common mode falls from 0.5 V to about 30 mV, and the threshold moved by up to 70 mV between decisions 4 and 5 in the first converter's mismatch samples at typical (up to 104 mV at fast_hot). A binary SAR cannot absorb a threshold that moves between decisions.
     - high
     - Split DAC: weights 128 to 2 in halves resting at VREF and at VSS, moved in opposite directions, so the top plates stay at the input common mode. The residue pair works in all eight decisions, and RESEN and its drain switches are gone.
     - Now: dcstep prints the spread of the top-plate common mode over the eight decisions of every kept conversion (own row cm_spread, at most 5 mV, every corner; it misses at 11 to 15 mV and stands on the pending list). The residue bench prints the offset (own row offset) and its change over 0.5 V plus and minus 50 mV of common mode (offset_cm_change_mv) in every corner and sample.
   * - 10
     - Share and clear now switch nodes at 0.5 V in half a cycle each, where a transmission gate has its PMOS half below threshold at slow_cold and settles only 8% of the share.
     - high
     - Bootstrapped NMOS share and clear switches of their own, faster than the sampling switch's bootstrap (8 um share switches, clear halves of 16 um), after 4 um switches left 3% of the share unsettled at slow_cold. The clear switch is two switches in series, each boosted from its own side, to keep it symmetric.
     - Now: residue bench at every corner and sample prints a and the residue left after CLEAR (clear_left_pct) with the charge CLEAR injects (clear_injection_mv). Crossing runs (doc/crossings.md, extracted core): the residue bench at the four crossings, and with SHARE and CLEAR held a whole cycle, which moved a by at most 0.6 % (0.8062 to 0.8109 at slow_cold, none at typ).
   * - 11
     - WORD as the output of a second-order sinc droops at the band edge and folds noise near fs/2 into the band (53.5 dB at 0.93 MHz in an ideal loop model while the code record gives 59 dB).
     - medium
     - WORD from a linear-phase FIR decimation filter flat to half the band, with the same integer coefficients in logic and model.
     - Now: sequencer with WORD, model bench (own row word_sndr, WORD_SNDR at 0.1 and 0.5 of the band, and word_sndr_edge_db at 0.9 printed), sequencer bench checks WORD bit-exactly against the model's filter (row sequencer_bench).
   * - 12
     - The 32-cycle wake wait is shorter than the header's ramp at ss, 85 C, 1.08 V, and after a long power-down the residue nodes sit near VSS, where a is above 1 for the first conversions.
     - medium
     - A 64-cycle wait (400 ns) with every analog control low, then a residue restore: SAMPLE and SHARE together for four cycles, then CLEAR, then the first conversion. The header's ramp is held within 200 ns.
     - Now: wake bench wakes from a discharged macro (residue nodes, top plates and VDDA at VSS) and from a power-down entered mid-conversion (row wakeup, every corner). Header bench holds the ramp within 200 ns at both ends of supply and temperature on every process corner (own row header_ramp). Sequencer smoke test checks the wait and the restore pulses. Crossing run: wake at ss, 1.08 V, 85 C on the extracted core, 568.2 ns (doc/crossings.md).
   * - 13
     - Two drivers a weight take the whole converter from about 226 to about 300 MOS, so dcstep grows to about 16 minutes a corner, and CI would pass 30 minutes.
     - low
     - BD is tied to VSS without a driver. The whole-converter benches were timed on the new circuit before CI was set up.
     - Now: the CPU time of each bench, recorded in the README.
   * - 14
     - With a tail for each pair, w is the ratio of two independent tail currents, and a spread by 0.06 sigma at fast_hot, four of eight seeds above 1.02.
     - high
     - One tail for both pairs, so the current splits by the pair widths alone. Both pairs are made of one 4 / 1.04 um unit, four a side for the main pair and eight for the residue pair.
     - Now: residue bench, row residue_a, eight seeds at every corner.
   * - 15
     - With both pairs at minimum length the untrimmed offset reached 40.2 mV sigma at fast_hot (up to 83 mV), because the kit's current mismatch at 0.13 um is large.
     - medium
     - Pairs at 1.04 um on the shared tail, a smaller tail that keeps them nearer moderate inversion, and a wider latch. The trials are in doc/failures.md.
     - Now: residue bench, own row offset within plus and minus 16 mV at every corner and seed.


Third review, the extracted core in the converter
-------------------------------------------------

The drawn core, returned to the wake bench at slow_cold, seemed to break the converter. Runs of the wake bench with the residue nodes saved and an ideal loop model traced it to the benches' DC inputs and to the residue restore, not to the core, and a reviewer of the changed plan added findings 20 to 23. A whole-converter sine record on transistors, made outside the benches, gave findings 24 to 26.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A noiseless loop with a DC input holds a period-2 idle pattern of codes c - A and c + A whenever round(a A) = A, and which A it takes depends on the error the first conversion leaves. The wake bench's inputs, placed by code number, took A = 2 at slow_cold on the extracted core (codes 12 and 16) and missed the 1.5 LSB of the wakeup row.
     - high
     - The wake bench places its DC inputs where the loop locks on that corner's simulated DAC weights. The patterns lie near fs/2, outside the band, and WORD's filter removes them.
     - Now: wake bench on the extracted core at every corner, four wakes (row wakeup, 613.2 to 618.2 ns in signoff sim). The datasheet states the idle patterns. Later: the model's DC runs show them.
   * - 17
     - The restore leaves the first kept conversion with -1 to -1.8 LSB on the top plates on the extracted core, because the share switches cannot follow the input's extremes at ss and -40 C and CLEAR runs while the top plates hold the input.
     - medium
     - The wait clears the residue capacitors to VREF/2 through a divider on the clear switches' middle node (kempas_cmref, on only while CMREF is high), and one discarded conversion with no SHARE follows, so the last CLEAR of the restore finds the top plates near the common mode.
     - Now: wake bench, rows first_error (first kept residue within 0.024 to 0.144 LSB of the model's from a cleared residue at the three corners, signoff sim) and restore_cm.
   * - 18
     - a on the extracted core at slow_cold is 0.802 to 0.816 by the residue bench, close to the 0.80 floor, while the loop's own a is higher (finding 26), so a smaller residue capacitor would take the loop towards 1.
     - medium
     - First make the residue bench agree with the loop's own a, then trim the residue capacitors on the extracted core.
     - Now: residue capacitors of 48.9 um, for k near 0.43 against the loop's w of about 2 (findings 26 and 27), row residue_a; the sine records and dcstep print the loop's own k, w and a where its decisions bound w.
   * - 19
     - A comparator offset v moves the input that a noiseless loop locks onto a code from the weights' centre c to c + v / (1 + a) in our sign, and the lock half-window is only 0.5 / (1 + a) LSB. The midway step was 0.3 LSB off on the extracted core at typ and fast_hot.
     - medium
     - dcstep and wake measure a and v at their corner (decision-1 bisection) and place every DC input at c + v / (1 + a), print v, the shift and the lock half-window at the measured a, and the model gets the same v. The nominal offset turned out to be -0.6 to -0.7 mV, a shift of 0.05 LSB, and the midway error came from averaging a period-2 pattern over five codes, so the midway step now keeps six.
     - Now: dcstep on the extracted core at every corner (rows midway_loop, dc_transfer, model_agreement), wake bench.
   * - 20
     - A discarded conversion after the restore passes its own error to the kept codes when it does not clip, because its SHARE runs.
     - high
     - No SHARE from the release of PD to the first kept code. The restore's discarded conversion runs without SHARE, whatever its code.
     - Now: sequencer bench (row sequencer_bench, including power-down at cycles of the wait and the discarded conversion), wake bench at inputs near -85, +85, -30 and +30 % of full scale.
   * - 21
     - The restore leaves the residue common mode 48 to 56 mV under the top plates at slow_cold, which raises a for the first kept conversions.
     - medium
     - A CLEAR referred to VREF/2 during the wake wait, in place of SAMPLE with SHARE.
     - Now: wake bench, row restore_cm (-4.1 to 1.5 mV at slow_cold and -2.7 to 0.5 mV at fast_hot, signoff sim, extracted core).
   * - 22
     - In the restore the share switches' oxide would see about 1.72 V at fast_hot, by hand calculation, and the node between the clear switches once fell to -0.66 V.
     - medium
     - The share switches no longer see an input extreme (1.13 V at most). The clear switches still see 1.67 V for 25 ns at the start of the wait's CLEAR after a cold start, and the high-side sampling switch 1.44 V for 1.5 ns, so this stays open.
     - Now: make oxide at ff, 1.32 V, -40 C (doc/failures.md, Oxide voltage in the wake), listed in signoff/pending.
   * - 23
     - The plan's wake budget still said a first code at 320 ns, while the sequencer takes about 560 ns, which leaves about 350 ns for the codes to settle.
     - low
     - The budget is restated and the wake bench prints the first kept code's time.
     - Now: wake bench (first_code_ns, 613.2 to 618.2 ns at every corner on the extracted core with the discarded conversion of the new restore).
   * - 24
     - A transistor sine record at typ shows a third harmonic of -63.2 dBc in the codes, from capacitance on the top plates that changes with their voltage, mostly the main pair's gates. A model from DAC weights, a, offset and noise does not show it.
     - high
     - The main pair's gates are held at VSS while the top plates track and joined to them after sampling (kempas_core_iso). The model takes the front end's static transfer from a block simulation.
     - Now: make sine (row transistor_sfdr, records/sine.toml). Model bench rows sfdr and sndr.
   * - 25
     - On the extracted core the sine record gives 57.4 dB in band at slow_cold and a residue peak of 4.3 LSB, where the ideal loop gives 59.6 to 62.5 dB and 1.5 LSB.
     - medium
     - Find the excess error with the converter's own records and make the model reproduce the transistor record.
     - Later: the transistor sine record beside the model at typ and slow_cold.
   * - 26
     - The residue bench and the converter's own record disagree on a (0.87 against 0.96 at typ on the schematic), so residue_a reads a number the loop does not have.
     - high
     - Change the residue bench until it agrees with the record within 0.02, then trim the residue capacitors.
     - Now: the bench drives the DAC's bottom plates through the converter's drivers and starts the residue capacitors where their common mode meets the top plates' at the decision. The sine records (sine_loop, make sine) print the loop's own k, w and a, and dcstep and wake_held print them where their decisions bound w. The model takes a from the decision-1 bisection.
   * - 27
     - The loop's own a reached 1.06 at fast_hot, so a held DC input grew a pattern.
     - high
     - Residue bench with the DAC's drivers and met common modes; C_R grown to 48.9 um.
     - Now: rows wake_held and residue_a.
