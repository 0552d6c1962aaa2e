Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification, the plan and the locked rows, and worked failing cases through it. A second reading of the plan added five cases (R1 to R5 below). Each finding is kept here with what was done about it and the test or run that covers it. The figures in the failing cases are the reviewers' own, from reading and from ideal loop models, and none comes from this project's runs. "Now" means the test or run exists in this repository, "later" that it comes with a part that is not built yet and stands on the pending list.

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
     - Now: residue bench, row residue_a. Later: model, rows loop_stability and sndr.
   * - 2
     - The residue nodes sit at the end-of-conversion common mode while the main pair starts at 0.5 V, so with one shared tail the residue pair would swamp the first decisions (weight 37 at the MSB at slow_cold).
     - high
     - The residue pair takes part only in decisions 5 to 8 (RESEN). Its tail is clocked with CMPCLK and its drain switches follow RESEN, so in decisions 1 to 4 it carries no current into the latch.
     - Now: residue bench prints a at decisions 1, 4, 5 and 8 at every corner and sample (a_d1 and a_d4 must stay near zero). Later: model with one weight a decision.
   * - 3
     - A noiseless loop locks a DC input near a code centre onto that code, so a step mean depends on where the step sits (0.57 LSB on an ideal converter for steps a quarter LSB off centre).
     - high
     - dcstep simulates the DAC weights first and places every step on a predicted code centre, and prints the prediction and the clearance. The comparator offset enters the prediction with the mismatch runs.
     - Now: dcstep (rows function, dc_transfer). Later: the model on the same inputs (row model_agreement).
   * - 4
     - Whole-converter runs and a residue search made of whole conversions would take 57 to 99 minutes of CI on 8 cores.
     - high
     - The residue search runs on the core and DAC alone, bisection inside one ngspice process. dcstep keeps 26 conversions plus one six-conversion step, and wake keeps 0.5 us of power-down.
     - Now: CPU time of every bench recorded in the README.
   * - 5
     - At a = 0.95 with 1 mV of comparator noise the residue peaks at over 4 LSB, and untrimmed offset can push it past 5 LSB.
     - medium
     - a is centred at 0.86, and stability is judged on the residue's peak deviation from its mean.
     - Later: model, row loop_stability.
   * - 6
     - An over-range input leaves the noiseless loop in a limit cycle that never decays.
     - medium
     - The sequencer skips SHARE after a clipped conversion (code 0 or 255).
     - Now: sequencer smoke test checks the skipped share. Later: sequencer bench, and the model's over-range burst.
   * - 7
     - In power-down VDDA floats for tens of microseconds, and a latch output at mid-rail drives the sequencer's gates into crowbar current.
     - medium
     - A clamp (DISCH) holds VDDA at VSS while the header is off, with two cycles of non-overlap each way. The wake bench enters power-down from a running conversion.
     - Now: wake bench (rows pd_current and wakeup).
   * - 8
     - The kit's cmim generator puts a 2 x 2 um unit on a 3.8 um pitch, so the DAC needs 7,400 um2 and not 4,600.
     - medium
     - The area estimate is 12,000 um2 in all.
     - Later: area from the drawn core.
   * - R1
     - The comparator threshold can move between decision 4 (RESEN low) and decision 5 (RESEN high) by the residue pair's offset and the change of common mode. No redundancy absorbs the step, so an input near a 16-code segment boundary picks up an error that the loop cannot correct, and rows with one offset in the model would not see it.
     - high
     - The residue bench simulates the offset at decisions 1, 4, 5 and 8 in every mismatch sample and prints the shift between decisions 4 and 5.
     - Now: residue bench (offset_d4_mv, offset_d5_mv, offset_shift_d4_d5_mv). Later: the model takes one offset a decision.
   * - R2
     - With its tail off, a residue pair on a shared floating source would join the latch's internal nodes during decisions 1 to 4, once those nodes rise a threshold above the residue gates.
     - high
     - The residue pair reaches the internal nodes only through transmission gates that RESEN opens, so in decisions 1 to 4 its common source cannot join them. Separate tail switches, tried first behind a gate that follows CMPCLK and RESEN, came on after the latch had fired (a of -0.1), and a shared tail also keeps the switches' resistance out of the pair's differential gain.
     - Now: residue bench, trip points with RESEN low at decisions 1 and 4 (a_d1, a_d4, and the offsets).
   * - R3
     - DC steps on code centres pass with a dead or inverted loop, because a noiseless converter gives the centre code whatever the loop does.
     - high
     - dcstep adds a sixth step on the predicted edge between codes 110 and 111, where a working loop alternates and a dead or inverted one holds one code.
     - Now: row midway_loop (dcstep.midway_error_lsb at most 0.25 LSB, every corner). Later: its mean in model_error_lsb.
   * - R4
     - WORD as a plain sum of four codes folds the loop's high-frequency noise into the band and droops the tone, so it reaches about 54.9 dB while the code spectrum shows 58.8 dB.
     - high
     - WORD will come from a decimation filter that is flat over the band and rejects what would fold into it, and sndr_db will be computed from WORD.
     - Later: sequencer with WORD, model (row sndr).
   * - R5
     - A wake bench that keeps the same DC input lets sampling switches that fail after wake-up pass, because the top plates still hold the old input.
     - medium
     - The wake bench moves the input from near -85 % to near +85 % of full scale during power-down, and checks the settled code against the new input.
     - Now: wake bench (row wakeup).
