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
     - OUT is driven from rb by a starved first stage, a Schmitt trigger whose every path to vss runs through a
       limiting stack of long nfets, and a limited output inverter. An OUT edge costs 0.48 pC at fast_hot with the
       inv_1 load, and the extracted macro draws 10.5 nA there (CI run of ab233d3).
     - out_drive bench, row drive_edge_charge; osc bench, row idd_fast_hot
   * - DR-2
     - Footer wells at VDD cut I_DLS by decades over the supply range.
     - blocks supply_sensitivity
     - Each footer's well is on its own source. I_DLS varies by 0.3 % (typical), 1 % (slow_cold) and 1.4 %
       (fast_hot) from 0.5 V to 1.8 V.
     - dls_latch bench, figures idls_0v5_pa to idls_1v8_pa and idls_spread
   * - DR-3
     - The G1 to G2 to G3 delay is milliseconds, grows with VDD and pulls the ratio below 8.
     - blocks range_ratio
     - Open. Each loop edge takes 12.9 % to 17 % of the high-range half-period at typical and fast_hot and up to
       47.4 % at slow_cold, 1.8 V on the extracted macro, against 3 %. The bank carries a correction of about
       1.0 C_H, sized on the extracted macro, and the range ratio is met at the three locked corners.
     - loop_delay bench, rows loop_rise_share and loop_fall_share (pending); osc bench, row range_ratio
   * - DR-4
     - A preset with the G4 loads off charges C to VDD and stretches the first half-period.
     - risks startup, duty
     - G4 has no enable and stays on. The preset is settled before ENABLE rises, and the second OUT edge is printed.
     - osc bench, first_edge_periods and second_edge_periods
   * - DR-5
     - Off-currents rise 100 to 400 times from typical to fast and hot.
     - risks idd_fast_hot
     - Measured per device before sizing, and the supply current is budgeted at fast_hot first. The extracted macro
       draws 27.1 pA at typical and 10.5 nA at fast_hot, 1.8 V (CI run of ab233d3).
     - dls_latch bench at the three corners; rows idd_typical and idd_fast_hot
   * - DR-6
     - G3's header, gated by its own node, needs more gate than C_H.
     - blocks the ratio budget
     - The held node is sourced by a holder of 72 zero-bias 0.42/0.2 pfets through a 0.42/0.25 pfet hold switch, so
       no gate sits on the node. The extracted C_p of a and b is 40 fF to 88 fF, most of it in the range bank, and
       the bank's correction is set on the extracted macro.
     - osc bench on the extracted macro, row range_ratio; node_capacitance bench, its row pending
   * - DR-7
     - The three-parameter period equation misses terms over 10 %.
     - risks model_agreement
     - The mismatch bench uses the two-sided equation with V_AB,H taken while the node sources the other side's
       I_DLS and the loop delay of each side. The model bench also takes the discharge current as the harmonic mean
       over the node's swing, C_p of each node and range, and the loop delay of each edge and range on the
       extracted macro; its I_DLS read at 0.2 V alone had left the model 11 % long (design notes, behavioural
       model).
     - mismatch bench; model bench, row model_agreement at the three corners
   * - DR-8
     - A sweep point with too few edges passes.
     - risks false passes
     - tools/measure.tcl fails below four full cycles. Every supply point prints its own full_cycles and a missing or
       short point fails the bench.
     - tests/test_measure.py (flat and two-edge traces), supply_sweep bench
   * - DR-9
     - Power-up with ENABLE tied high can hold both nodes low.
     - risk in use
     - With both sensors asserted, G2 gives ra = rb = 0, which turns both hold switches on, so both nodes are held
       high and the loop starts.
     - powerup bench, row powerup of the project's own (6, 6 and 27 cycles at the three corners)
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
       1.8 V with the input back at 0.4 V. The reworked sensor has no footer, so the lock cannot arise and the
       reset and its row were removed.
     - dls_hyst bench, row sensor_rails
   * - SR-2
     - The loop cannot trigger on falling edges only, so its delay does not track the ramp.
     - risks range_ratio at the corners
     - Confirmed in kind: the sensor's and G2's rising edges are limited by devices at zero gate bias, not by the
       footers. Rising and falling edges are budgeted apart, and both are still over budget (see DR-3).
     - loop_delay bench, rows loop_rise_share and loop_fall_share (pending)

Findings on the first cut and on the revised rules
--------------------------------------------------

FC-1 to FC-8 came from runs of the first cut outside typical, and RR-1 to RR-4 from a review of the rules revised
after them. The blocks were reworked against them. SR-1 above no longer applies to the reworked sensor, which has no
footer and needs no reset (see the design notes).

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - FC-1
     - G2 rested at ra = rb = 0.36 V at 1.8 V and at 0.16 V at slow_cold, both networks ending in zero-bias pfets.
     - blocks every row outside typical
     - G2 is a NOR latch with one zero-bias limiter in each pull-up network and unlimited pull-downs.
     - out_latch bench (release from mid-rail at 0.5 V and 1.8 V, row output_latch_bistable); osc at every corner
   * - FC-2
     - G1's high level stopped at 0.71 V at 1.2 V and 0.97 V at 1.8 V.
     - blocks rows above 1.2 V
     - The sensor pull-up is a zero-bias pfet, which reaches VDD.
     - dls_hyst bench, row sensor_rails
   * - FC-3
     - V_AB,H followed VDD (0.22 V to 0.60 V), about 70 %/V of frequency.
     - blocks supply_sensitivity
     - V_AB,H and V_DLS,L are set by the same pfet and nfet stack pair, so dV is a current ratio. dV spreads by
       22 % from 0.5 V to 1.8 V at typical, against the 10 % target.
     - dls_latch bench, row latch_dv_spread (30 %); supply_sweep
   * - FC-4
     - Node capacitance of 28 fF to 30 fF against a C_H of 50 fF.
     - blocks range_ratio at the corners
     - Open. C_H is 300 fF. The node capacitance is 8.6 fF to 12.7 fF on the schematics but 40 fF to 43 fF
       (high range) and 84 fF to 88 fF (low range) on the drawn macro, from the bank's plate wiring.
     - node_capacitance bench, row node_capacitance (pending); range_bank configuration (extracted)
   * - FC-5
     - Footers of 0.084 um2 spread I_DLS by two and stalled 13 of 30 samples.
     - blocks period_mismatch
     - Eight 0.42/0.2 footers a side (0.67 um2). I_DLS spreads by 0.14 a side. The 16 um2 target is not met,
       because a 0.2 um footer of that area would need about twelve times the capacitor and would take the holder's
       current past the fast_hot limit (design notes, footer area). The samples that stall now do so on their
       levels (LV-1).
     - mismatch bench, row period_mismatch (pending)
   * - FC-6
     - OUT edges of 45 us and 10 us.
     - blocks idd_fast_hot
     - out_drive: a starved first stage, a Schmitt trigger limited by long nfets, and a limited output inverter.
       3.1 ns rising and 1.9 ns falling, 0.48 pC an edge at fast_hot, 1.8 V.
     - out_drive bench, rows drive_rise_fast_hot, drive_fall_fast_hot, drive_edge_charge; row idd_fast_hot
   * - FC-7
     - Mismatch capacitance typed from a density, delay from a loop deck that stalls.
     - risks a false period_mismatch
     - The mismatch bench runs one deck a sample, which measures I_DLS, V_AB,H and V_DLS,L of each side and C of the
       same sample's bank, and a second deck closes the same sample's blocks into the loop and takes each side's
       delay from its trip to the other footer gate's rise within a budget of time steps (LV-4). A chain that
       stalls leaves the sample without a period.
     - mismatch bench
   * - FC-8
     - Block benches ran at each corner's own supply only.
     - process
     - dls_latch, dls_hyst and out_latch sweep 0.5 V to 1.8 V inside the deck at every corner; out_drive and
       range_bank run at 0.5 V and 1.8 V.
     - the block rows of the project's own in signoff/rastik.toml
   * - RR-1
     - A rising loop edge through an nfet header cannot meet 3 % of the high-range half-period.
     - blocks the delay rule
     - Every rising loop node is pulled up by a zero-bias pfet (sensor, G2) or a strong pfet (drive).
     - loop_delay bench, rows loop_rise_share and loop_fall_share (pending); range_ratio at the three corners
   * - RR-2
     - 4 um2 footers miss the mismatch target.
     - risks period_mismatch
     - Not met: 0.67 um2 a side, for the reason given under FC-5.
     - mismatch bench, row period_mismatch (pending)
   * - RR-3
     - A holder gated by its own node cannot meet both the dV and C_p rules.
     - blocks supply_sensitivity or range_ratio
     - The holder's gate is VDD, its node k is clamped by the G4 load, and a 0.42/0.25 pfet gated by ra (rb)
       switches it onto the node.
     - dls_latch bench (V_AB,H against VDD, row latch_dv_spread); node_capacitance bench
   * - RR-4
     - A 100 ns OUT edge costs 0.6 pC of load crowbar at fast_hot.
     - blocks idd_fast_hot
     - OUT edges are 3.1 ns and 1.9 ns at fast_hot, and an edge costs 0.48 pC with the load.
     - out_drive bench; row idd_fast_hot

Review of the rework
--------------------

Cases were worked through the reworked netlists with only the specification and the netlists as input, by
whole-macro runs at the corners with an ammeter in each block's supply. The cases run were
slow_cold at 0.5 V (high range), typical at 0.6 V (low range), fast_hot at 1.8 V (both ranges), typical at 1.8 V, and
power-up from all nodes at 0 V. The sf and fs crossings, ENABLE falling while running and RANGE changing while running
were not run in that review. ENABLE and RANGE changes were run later once, outside CI, on the extracted macro at
typical, 0.6 V in a scratch deck: RANGE rising and falling mid half-period, ENABLE falling mid half-period and rising
again 0.55 s later. OUT fell within 1 ms of ENABLE falling, its first edge after ENABLE rising came 0.28 high-range
periods later, each RANGE change gave one shortened half-period and then the new range, and no extra edge was seen.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - RW-1
     - At fast_hot, 1.8 V the macro drew 32.2 nA (high range) and 27.8 nA (low range), 26 nA of it in out_drive.
       rb rises at its limiter's current and stalls near 1 V for over 15 us, and the drive's first stage conducts
       throughout.
     - blocks idd_fast_hot
     - Fixed. The drive starts with a starved stage on rb and a Schmitt trigger whose every path to vss runs
       through a limiting stack, and the two regenerate together (design notes, output drive). The macro draws
       10.2 nA at fast_hot, 1.8 V.
     - osc bench, row idd_fast_hot; out_drive bench, rows drive_edge_charge and drive_rise_fast_hot
   * - RW-2
     - When a node trips, the other side's hold signal falls the full supply and couples through the 8 um hold
       switch gates into both nodes (a from 0.29 V to 0.06 V at typical, 1.8 V). The kicked node reads as tripped,
       G2 is reset for a moment, and OUT carries a runt pulse.
     - blocks duty_cycle and supply_sensitivity at 1.8 V
     - Fixed. The G4 load sits on the always-clamped holder node, and the hold switch is one 0.42/0.25 pfet gated
       by ra (rb), whose channel sees only V_AB,H of gate drive. The hold inverters are gone.
     - supply_sweep and osc at every corner
   * - RW-3
     - dls_hyst has no feedback device, so it has no hysteresis of its own.
     - risk against the block list of the specification
     - Open. The hysteretic footer of the first cut locked at 1.8 V (design notes). G2 is the loop's hysteresis.
     - dls_hyst bench
   * - RW-5
     - ENABLE low did not hold rb high, since the 0.15 um enable nfet leaked more than the limiter, and the preset
       left b at 0 V, from which the macro toggled around the trip at typical, 0.6 V.
     - blocks oscillates and startup
     - Fixed. 0.5 um enable nfet, and ENABLE low holds b and stops its discharge (design notes, preset).
     - osc and powerup benches at every corner
   * - RW-6
     - At gmin of 1e-15 the range bank's peak node drew 7.5 fA from the higher node through junction gmin alone,
       half of I_DLS at slow_cold.
     - falsifies range_ratio at slow_cold
     - Open. At a gmin of 1e-17 the slow_cold osc run stopped on a time step too small, and with method=gear it
       had counted 3 of its 14 edges after 20 minutes, so the macro benches stay at 1e-15 and the slow_cold range
       ratio carries this error.
     - osc bench at slow_cold
   * - RW-4
     - Loop decks with a coarse time step showed supply current flowing backwards for milliseconds at 1.8 V.
     - risks a false current figure
     - The osc bench takes its current over whole periods from the second edge on, with the run control's step.
     - osc bench, idd rows

Review of the drawn macro
-------------------------

The drawn macro was run from a clean clone and at points outside the locked corners (sf and fs at 0.5 V, 0.6 V and
1.8 V, ff at 0.5 V and 70 C, ss at 1.8 V and 0 C, tt at 0 C and 70 C). The mismatch bench's samples and the supply
sweep's points were read, and a one-stack deck measured the level sigma of candidate nfet stacks over 30 fixed-seed
samples. LV-4 is mended in the mismatch bench; every other finding needs a new level scheme or loop edge and is still open.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - LV-1
     - The levels do not match. Each has about 34 mV of sigma from its four-high 0.42/0.15 nfet stack, the two do
       not track, and 4 of 30 samples have dV at or below zero, so their sensor never trips.
     - blocks period_mismatch, yield
     - Open. Level stacks are to be sized from a one-stack mismatch bench for a sigma of dV of at most dV/8 a side.
       Longer channels match far better at the same current (4 x 0.84/0.30 gives 6.6 mV).
     - mismatch bench, row period_mismatch (pending)
   * - LV-2
     - At sf the sensor's zero-bias pull-ups carry a thirtieth of their typical current, so the sensor never trips
       and the extracted macro stops after one OUT edge at sf, 0.5 V, 0 C.
     - blocks operation at a kit corner
     - Open.
     - make crossings (dls_hyst at sf_0v5_cold and sf_1v8_cold), listed in signoff/pending
   * - LV-3
     - At ss, 1.8 V, 0 C drain leakage of the pfets with their gate at VDD sets both levels, and the frequency
       doubles from 1.2 V to 1.8 V.
     - blocks supply_sensitivity
     - Open. Five attempts are recorded in the design notes (rows still open). No pfet drain at zero gate bias or
       with its gate at VDD may sit more than about half the supply from its well.
     - dls_latch bench, row latch_dv_spread; supply_sweep bench, row supply_sensitivity (both pending)
   * - LV-4
     - The mismatch bench set both loop delays to zero, while each loop edge is 13 % to 17 % of the high-range
       half-period at typical.
     - risks a false period_mismatch
     - Mended in the bench. A second deck of each sample closes the same sample's blocks into the loop, with
       out_latch, out_drive and the inv_1 load, and takes each side's delay from its node's trip to the other
       footer gate's rise, with a budget of time steps. Both decks print every device's mismatch draw, and the
       bench stops where they differ. The sample stays without a period where the chain stalls (7 of 30 at
       typical), which gives LV-8 a count from the bench itself.
     - mismatch bench, row period_mismatch (pending); make test prints each term's spread
   * - LV-5
     - The low range is 1.21 Hz at typical, 21 % above the 1 Hz limit, with a period spread of 0.42.
     - risks freq_low_typical in production
     - Open. The low range is to be centred near 2.5 Hz with the new levels.
     - osc bench, row freq_low_typical
   * - LV-6
     - At fs, 0.5 V, 0 C the extracted macro's range ratio is 6.56, because the bank's correction is set for the loop
       delay at the locked corners.
     - risks range_ratio off the locked corners
     - Open. The loop delay is to be made small or tracked.
     - Not yet covered in the project. make crossings runs the blocks only, and the loop_delay rows are pending.
   * - LV-7
     - The range ratio holds at each corner's own supply only. The supply sweep's points give 7.84 to 8.96 at
       typical, 6.77 to 9.09 at slow_cold and 7.75 to 8.22 at fast_hot.
     - blocks range_ratio over the supply range
     - Mended: sensors on the output latch's inputs and a correction of about 1.0 C_H give 7.27 to 8.71 (CI run
       of ab233d3).
     - Rows range_ratio_supply (typical and fast_hot, each sweep supply) and range_ratio_cold (1.8 V, 0 C, every
       corner), ratio_point bench at gmin 1e-17. The slow_cold sweep points are listed as not built.
   * - LV-8
     - The whole macro stalls under mismatch far more often than the block benches predict. Of 30 fixed-seed samples
       of the whole macro on schematics, 15 oscillate, 6 give no edge after ENABLE and 8 stop after one to three
       edges, with the sensor, G2 and the footer switch at a joint resting point.
     - blocks period_mismatch, yield
     - Open. A toggle that the sensor starts must complete whatever the node does next.
     - In part. The mismatch bench's chain deck closes each sample's blocks into the loop, and 7 of 30 stall there
       at typical. The project has no mismatch run of the whole macro netlist yet.
