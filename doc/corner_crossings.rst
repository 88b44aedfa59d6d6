Corner crossings
================

Rastik runs unregulated from 0.5 V to 1.8 V and from 0 C to 70 C. CI holds each block to its rows at three corners
only: typical (tt, 0.6 V, 27 C), slow_cold (ss, 0.5 V, 0 C) and fast_hot (ff, 1.8 V, 70 C). The block testbenches are
also run once, outside CI, at the crossings of those ranges that the CI corners leave out.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 14 16 28

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Blocks
   * - ss_1v8_cold
     - ss
     - 1.8 V
     - 0 C
     - high
     - all five
   * - ff_0v5_hot
     - ff
     - 0.5 V
     - 70 C
     - low
     - all five
   * - sf_0v5_cold
     - sf
     - 0.5 V
     - 0 C
     - typical
     - all five
   * - sf_1v8_cold
     - sf
     - 1.8 V
     - 0 C
     - typical
     - all five
   * - fs_0v5_cold
     - fs
     - 0.5 V
     - 0 C
     - typical
     - all five
   * - fs_1v8_cold
     - fs
     - 1.8 V
     - 0 C
     - typical
     - all five
   * - ss_low_passives
     - ss
     - 0.5 V
     - 0 C
     - low
     - range_bank
   * - ff_high_passives
     - ff
     - 1.8 V
     - 70 C
     - high
     - range_bank

The first two crossings keep the passives that the CI corners pair with ss and ff. The last two swap them. They are
run on the range bank alone, because it is the only block with kit passives (its MIM capacitors).

The skewed corners are run at 0 C rather than 27 C. The subthreshold slope is steepest there, so the leakage of one
device type outweighs the other's the most, and that balance sets every DLS level in the loop. Note that the kit's
section sf gives a fast nfet_01v8 and a slow pfet_01v8, which is the reverse of the kit's own list of its corners. A
scratch ngspice run of one 1/0.15 device of each type at 0.5 V and 27 C gave these currents against typical:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Section
     - nfet on
     - nfet off
     - pfet on
     - pfet off
   * - tt
     - 23.8 nA
     - 0.55 pA
     - 51.2 nA
     - 10.5 pA
   * - sf
     - 111 nA
     - 0.78 pA
     - 11.9 nA
     - 1.14 pA
   * - fs
     - 4.72 nA
     - 0.51 pA
     - 235 nA
     - 112 pA

The crossings keep the section names, and both skews are covered.

Running the crossings
---------------------

``make crossings`` builds the range bank's GDS and runs ``tclsh tools/crossings.tcl``. The script writes two
configurations into build/crossings/. Each includes a project configuration (signoff/rastik.toml, or
signoff/range_bank.toml for the range bank, whose bench then simulates the extracted layout) and adds the crossings as
corners. It then calls ``signoff sim`` once for each block and crossing, with ``-j 1`` and the supply pinned by
``--at vdd``, so only one ngspice run is active at a time. The block names can be given as arguments to run fewer
blocks.

The script prints one line for each block and crossing, with the block's main figures and the verdict that signoff
printed for each row on the bench. It exits with 1 when any crossing fails. A crossing holds only when signoff exits
cleanly, no run failed, every expected row was judged and every row is met. A run that does not finish or leaves a
figure missing is a failure. Each line is also kept in build/crossings/BLOCK.txt, and signoff's own output and run
folders are in build/crossings/BLOCK/CROSSING.

Note that the dls_latch, dls_hyst and out_latch testbenches set their own supply (0.5, 0.6, 1.2 and 1.8 V, or 0.5 and
1.8 V). The crossing's supply does not reach them, so their ss_1v8_cold and ff_0v5_hot runs repeat slow_cold and
fast_hot, and each skewed corner gives the same figures at both supplies. The out_drive testbench picks the ramp of its
stand-in input by temperature, so every crossing at 0 C uses the slow-corner latch edge (about 41 ms at 0.5 V and
2 ms at 1.8 V) and ff_0v5_hot uses the fast one (about 30 us).

Results
-------

The table was made by ``make crossings`` on 2026-12-24 at about 02:25 UTC, on the netlists and layouts of commit
927c88e (the same as b50b57f, with the range bank's larger correction). Every block except the range bank was
simulated as a schematic, and the range bank as its extracted layout. Each figure is the one that its row judges. A figure marked missed breaks its row, and "no value" is a
failed run.

.. list-table::
   :header-rows: 1
   :widths: 15 14 13 13 27 18

   * - Crossing
     - dls_latch dV spread (latch_dv_spread)
     - dls_hyst rail error (sensor_rails)
     - out_latch latch error (output_latch_bistable)
     - out_drive rise, fall, edge charge (drive rows)
     - range_bank C_H (cab_high)
   * - ss_1v8_cold
     - 84.1 %, missed
     - 69.5 %, missed
     - 0.069 %
     - 1.76 ns, 1549 ns, 3727 pC, fall and charge missed
     - 349.5 fF
   * - ff_0v5_hot
     - 5.6 %
     - 1.18 %
     - 0.018 %
     - 210 ns, 127 ns, 0.035 pC, rise and fall missed
     - 271.2 fF
   * - sf_0v5_cold
     - no value
     - no value
     - 28.2 %, missed
     - no value
     - 308.0 fF
   * - sf_1v8_cold
     - no value
     - no value
     - 28.2 %, missed
     - 1551 ns, 20.2 ns, 5461 pC, all missed
     - 308.0 fF
   * - fs_0v5_cold
     - 53.3 %, missed
     - 0.58 %
     - 100 %, missed
     - 59.1 us, 23.2 us, 0.73 pC, all missed
     - 310.5 fF
   * - fs_1v8_cold
     - 53.3 %, missed
     - 0.58 %
     - 100 %, missed
     - 1.23 ns, 264 ns, 54.7 pC, fall and charge missed
     - 307.9 fF
   * - ss_low_passives
     - not run
     - not run
     - not run
     - not run
     - 269.4 fF
   * - ff_high_passives
     - not run
     - not run
     - not run
     - not run
     - 350.0 fF

The drive_rails row was met at every crossing where out_drive gave figures. The range bank met all three of its rows at
all eight crossings, with a ratio of the low-range to the high-range capacitance between 9.79 and 9.88, which
includes the correction for the loop delay and the node capacitance.

Where the blocks miss
---------------------

* At sf (fast nfet, slow pfet) the sensor's four zero-bias pull-ups fall far below its nfet stack, so the sensor never
  trips at 0.5 V and dls_latch and dls_hyst give no value. The output latch's pull-up limiters are also weak there, and
  it settles 28 % of the supply from a rail.
* At fs the output latch does not split at 1.8 V (0.0001 % apart after release), and the held level rises to within
  17 mV of the supply at 0.5 V, which halves dV there.
* At ss_1v8_cold the sensor trip read at 0.2 V rises to 0.45 V through pull-up GIDL, which is the slow_cold miss of
  latch_dv_spread and sensor_rails on the pending list.
* The out_drive rows hold only at fast_hot, where they are bound. At 0 C the bench's stand-in ramps over milliseconds,
  so the drive's Schmitt stage conducts for the whole ramp and the edge charge reaches nanocoulombs at 1.8 V. The real
  rb edge at those crossings was not measured.

None of these is mended yet, and signoff/pending lists the crossings as open. The macro benches are not part of
``make crossings``.
