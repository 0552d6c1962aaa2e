# Crossing runs

Each block's shortest bench is run once, outside CI, at the crossings of process, supply, temperature and passives that the specification's ranges allow. Slow and cold (ss, 1.08 V, -40 C) is the configuration's own slow_cold corner, which every CI run covers. `make crossings` (crossings/run.py) runs all of them and rewrites this page. The transistor-against-passives corners are defined in crossings/passives.toml, outside signoff/, so that CI does not run them.

The figures below come from one run of `python3 crossings/run.py decision header residue residue_full_cycle`, on the schematic of the circuits of commit 729da3a, whose comparator was the single-stage StrongARM latch, and were transcribed from its logs in build/crossings/. They have not been repeated on the double-tail comparator that replaced it, so the decision and residue rows below do not describe the present core. That run was stopped after its decision, header and residue runs at the four crossings, to free the machine for the whole-converter benches. These runs were not made: residue_full_cycle (SHARE and CLEAR held a whole cycle) with its nominal residue runs at typ and slow_cold, dcstep at the four crossings, and wake at ss, 1.08 V, 85 C. They stay on the pending list.

| Crossing | Conditions | Bench | Figures |
|---|---|---|---|
| slow_hot_low | ss, 1.08 V, 85 C, wcs passives | decision | msb_decision_ns 1.97, fine_decision_ns 2.15 |
| slow_hot_low | ss, 1.08 V, 85 C, wcs passives | header | ramp_ns 183.3, vdda_droop_mv 5.45, gate_mv_at_start 0.31, pd_current_na 17.4 (and at 1.32 V: 128.3, 7.48, 0.06, 19.6) |
| slow_hot_low | ss, 1.08 V, 85 C, wcs passives | residue | a 0.884 to 0.885, offset_mv 0, offset_cm_change_mv 0.031, clear_left_pct 0.076 |
| fast_hot_low | ff, 1.08 V, 85 C, bcs passives | decision | msb_decision_ns 1.11, fine_decision_ns 1.19 |
| fast_hot_low | ff, 1.08 V, 85 C, bcs passives | header | ramp_ns 131.0, vdda_droop_mv 6.54, gate_mv_at_start 0.41, pd_current_na 190.9 (and at -40 C: 95.8, 5.93, 0.13, 2.3) |
| fast_hot_low | ff, 1.08 V, 85 C, bcs passives | residue | a 0.879 to 0.880, offset_mv -0.024, offset_cm_change_mv 0.344, clear_left_pct 0.135 |
| slow_bcs | ss, 1.08 V, -40 C, bcs passives | decision | msb_decision_ns 2.43, fine_decision_ns 2.78 |
| slow_bcs | ss, bcs passives, both ends of supply and temperature | header | ramp_ns 90.0 to 182.8, vdda_droop_mv 4.82 to 7.38, gate_mv_at_start 0.02 to 0.29, pd_current_na 0.25 to 19.6 |
| slow_bcs | ss, 1.08 V, -40 C, bcs passives | residue | a 0.884 to 0.885, offset_mv 0, offset_cm_change_mv 0.656, clear_left_pct 0.102 |
| fast_wcs | ff, 1.32 V, 85 C, wcs passives | decision | msb_decision_ns 0.72, fine_decision_ns 0.77 |
| fast_wcs | ff, wcs passives, both ends of supply and temperature | header | ramp_ns 70.2 to 131.4, vdda_droop_mv 6.01 to 9.00, gate_mv_at_start 0.13 to 0.63, pd_current_na 2.3 to 201.8, inrush_ma up to 2.07 |
| fast_wcs | ff, 1.32 V, 85 C, wcs passives | residue | a 0.876 to 0.877, offset_mv 0, offset_cm_change_mv 0.031, clear_left_pct 0.118 |

Every row that these benches hold is met at every crossing run: the decisions stay within the 3.125 ns phase (2.78 ns at ss, -40 C with bcs passives is the slowest), the header ramps within 200 ns (183 ns at ss, 1.08 V, 85 C), its gate is down and its droop within 10 mV, and a stays between 0.876 and 0.885. The header bench's rows also hold both ends of supply and temperature at every process corner in CI, so its crossings are covered there too.
