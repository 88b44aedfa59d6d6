Design review
=============

The plan was reviewed twice before and during the first cut. The table keeps each finding, its severity, what was done
and the test or run that covers it. DR-1 to DR-10 are the findings of the first review. SR-1 and SR-2 are cases from
a second review of the plan, each checked here with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - DR-1
     - A DLS-rate edge into a full-strength stage at 1.8 V draws tens of microamperes.
     - blocks idd_fast_hot
     - G2 is built from gates whose pull-up and pull-down end in devices at zero gate bias. OUT is driven by a snap
       latch whose 4 um pull-ups limit the fight with a slow ra or rb, then one full-strength inverter. The charge of
       each OUT edge at fast_hot is not yet measured.
     - out_latch bench (pending), row idd_fast_hot (pending, the macro does not run at 1.8 V)
   * - DR-2
     - Footer wells at VDD cut I_DLS by decades over the supply range.
     - blocks supply_sensitivity
     - Each footer's well is on its own source. I_DLS varies by 0.3 % (typical), 1 % (slow_cold) and 1.4 %
       (fast_hot) from 0.5 V to 1.8 V.
     - dls_latch bench, figures idls_0v5_pa to idls_1v8_pa and idls_spread
   * - DR-3
     - The G1 to G2 to G3 delay is milliseconds, grows with VDD and pulls the ratio below 8.
     - blocks range_ratio
     - Each node spends 10 ms to 20 ms under its trip level per half-period at typical (mismatch bench, loop deck on
       one C_H unit), against an 84 ms high-range period. The bank carries a correction sized at typical (ratio
       8.08). The delay is not yet budgeted at the other corners.
     - osc bench, row range_ratio; mismatch bench prints delay_a_s and delay_b_s
   * - DR-4
     - A preset with the G4 loads off charges C to VDD and stretches the first half-period.
     - risks startup, duty
     - G4 has no enable and stays on. The preset is settled before ENABLE rises, and the second OUT edge is printed.
     - osc bench, first_edge_periods and second_edge_periods
   * - DR-5
     - Off-currents rise 100 to 400 times from typical to fast and hot.
     - risks idd_fast_hot
     - Measured per device before sizing. I_DLS is 0.66 pA at typical, 85 pA at fast_hot and 7.8 fA at slow_cold.
     - dls_latch bench at the three corners
   * - DR-6
     - G3's header, gated by its own node, needs more gate than C_H.
     - blocks the ratio budget
     - Eight 4/0.15 headers, the width bin with the most leakage per gate area. The node capacitance is not extracted
       yet.
     - row range_ratio on the schematic; extracted C_p pending with the layout
   * - DR-7
     - The three-parameter period equation misses terms over 10 %.
     - risks model_agreement
     - The mismatch bench uses the two-sided equation with V_AB,H taken while the node sources the other side's
       I_DLS and the loop delay of each side.
     - mismatch bench; model row pending
   * - DR-8
     - A sweep point with too few edges passes.
     - risks false passes
     - tools/measure.tcl fails below four full cycles. Every supply point prints its own full_cycles and a missing or
       short point fails the bench.
     - tests/test_measure.py (flat and two-edge traces), supply_sweep bench
   * - DR-9
     - Power-up with ENABLE tied high can hold both nodes low.
     - risk in use
     - G2 drives both nodes high when both sensors assert, and each sensor is reset by the other side's drive.
     - powerup bench, a row of the project's own (met at typical)
   * - DR-10
     - The supply sweep as one deck takes 13 CPU minutes or more.
     - risks CI time
     - One single-thread run per supply point and range, four at once.
     - supply_sweep bench; CI time in the README
   * - SR-1
     - G1 cannot reset at high VDD, so the loop locks with both nodes high.
     - blocks every corner above 1 V
     - Confirmed: a textbook DLS NOR never returned low at 1.2 V and 1.8 V with its input up to 0.5 V. dls_hyst has a
       reset input (``dls_hyst in rst out vdd vss``), driven by the other side's G3 drive so that it acts once G2 has
       latched. After the reset the output reads 0.030 V (typical), 0.150 V (slow_cold) and 0.011 V (fast_hot) at
       1.8 V with the input back at 0.4 V.
     - dls_hyst bench, row sensor_reset_1v8 of the project's own
   * - SR-2
     - The loop cannot trigger on falling edges only, so its delay does not track the ramp.
     - risks range_ratio at the corners
     - Confirmed in kind: the sensor's and G2's rising edges are limited by devices at zero gate bias, not by the
       footers. The ratio is met at typical by the bank's correction. Rising and falling edges are not yet budgeted
       apart at the three corners.
     - still open, listed in signoff/pending as loop_delay_budget
