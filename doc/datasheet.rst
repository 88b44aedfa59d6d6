rastik wake-up timer
====================

Rastik is an always-on wake-up timer macro for the SKY130 process. It is a relaxation oscillator in dynamic leakage
suppression (DLS) logic, after "A Sub-Leakage pW-Power Hz-Range Relaxation Oscillator Operating with 0.3V-1.8V
Unregulated Supply" (Aiello, Crovetto and Alioto, VLSI Symposium 2018). It runs from an unregulated supply of 0.5 V
to 1.8 V, draws tens of picoamperes at room temperature, and needs no bias, reference or trim. The RANGE pin selects
one of two frequencies about eight times apart. OUT is a full-swing square wave for the sleep counter of a
duty-cycled radio.

Two timing nodes (a and b) are joined by a MIM capacitor C. One node is held at V_AB,H while the super-cutoff current
I_DLS of a DLS footer discharges the other. When that node falls through the trip V_DLS,L of its sensor, the output
latch toggles, OUT changes, the discharged node is pulled back to V_AB,H, and its rise kicks the other node up through
C. Each half-period thus removes (2C + C_p) dV from a node, with dV = V_AB,H - V_DLS,L and C_p the node's own
capacitance, so the period is about 4C dV/I_DLS plus the loop delays. Both levels are set by zero-bias 0.42/0.2 pfets
against four-high stacks of 0.42/0.15 nfets, so that process and supply move them alike. The period is not
compensated for temperature and follows I_DLS.

Block diagram
-------------

::

                      ENABLE
                        |
          +-------------+--------------+
          |                            |
    +-----v------+   ra, rb      +-----v------+  rb  +-------+  OUT
    | G3/G4 DLS  |<--------------| G2 output  |----->| drive |------>
    | latch      |               | latch      |      +-------+
    +--+------+--+               +--^------^--+
       |a     |b                    |sa    |sb
       |      |                 +---+--+ +-+----+
       +------)---------------->| G1a  | | G1b  |<--+
       |      |                 +------+ +------+   |
       |      +-------------------------------------+
    +--+------+--+
    | range bank |<-- RANGE
    +------------+

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - G3/G4 DLS latch
     - footers that discharge a and b at I_DLS, holders and G4 loads that set V_AB,H, and hold switches
   * - G1 sensors
     - one per node, trips as its node falls through V_DLS,L
   * - G2 output latch
     - NOR latch that toggles on a sensor's trip and drives the footer and hold switches (ra, rb)
   * - Output drive
     - starved first stage, Schmitt trigger and output inverter from rb to OUT
   * - Range bank
     - C_H of 300 fF fixed, and 7 C_H plus a correction switched onto a and b for the low range

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 0.5 V to 1.8 V, unregulated
   * - VSS
     - ground
     -
   * - ENABLE
     - input
     - high runs the oscillator; low presets it with OUT low and both nodes at V_AB,H
   * - RANGE
     - input
     - low selects the low range, high the high range
   * - OUT
     - output
     - full swing, rated for one sky130_fd_sc_hd__inv_1

ENABLE and RANGE are static CMOS inputs on the macro's own supply. They were driven from sky130_fd_sc_hd__buf_1
cells on a supply equal to VDD in every bench.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Maximum
     - Unit
   * - VDD
     - 0.5
     - 1.8
     - V
   * - Temperature
     - 0
     - 70
     - C
   * - Load on OUT
     -
     - one sky130_fd_sc_hd__inv_1
     -

The three corners at which every figure is given are typical (tt, 0.6 V, 27 C), slow_cold (ss, 0.5 V, 0 C) and
fast_hot (ff, 1.8 V, 70 C). The figures are for the tt, ss and ff process corners. The macro is not specified at the
skewed corners sf and fs, and it can fail to oscillate there.

Operation
---------

With ENABLE low, both nodes sit at V_AB,H and OUT is low. When ENABLE rises, node b discharges first, and OUT rises
a quarter of a period later, after (C + C_p) dV/I_DLS and the loop delay. OUT then falls on each trip of node a and
rises on each trip of node b. ENABLE low presets the macro again. OUT falls once the preset has taken hold, which
takes longest at slow_cold, and an ENABLE low pulse shorter than that may not preset the macro. A change of RANGE while
running gives one half-period of mixed length and then the new range (scratch run on the extracted macro at
typical, design review, review of the rework). With ENABLE tied to VDD the macro starts by itself as the supply rises.

Electrical characteristics
--------------------------

The supply current includes the leakage of the inv_1 load. Figures marked extracted are from the macro's extracted
layout, schematic from the blocks' schematics, and model from model/rastik.sv. Unless a row says otherwise, they are
from the clean-clone CI run of commit ab233d3 on 2026-12-25 (`make test`, `signoff run signoff/rastik.toml`). The
slow_cold column was simulated at gmin 1e-15, at which its figures are not
converged, because junction gmin draws about half of I_DLS there (design review, RW-6).

.. list-table::
   :header-rows: 1
   :widths: 28 16 16 16 24

   * - Parameter
     - slow_cold (gmin 1e-15, not converged)
     - typical
     - fast_hot
     - Source
   * - Frequency, low range
     - 0.0181 Hz
     - 1.33 Hz
     - 173 Hz
     - extracted, osc bench
   * - Frequency, high range
     - 0.132 Hz
     - 9.85 Hz
     - 1,316 Hz
     - extracted, osc bench
   * - Range ratio (high over low)
     - 7.30
     - 7.42
     - 7.63
     - extracted, osc bench
   * - Range ratio from 0.5 V to 1.8 V at the corner's process and temperature, gmin 1e-17
     - not built
     - 7.39 to 8.26
     - 7.27 to 7.66
     - extracted, ratio_point bench
   * - Range ratio at 1.8 V and 0 C with the corner's process, gmin 1e-17
     - 8.71 (ss)
     - 8.63 (tt)
     - 8.35 (ff)
     - extracted, ratio_point bench
   * - Supply current, low range
     - 0.39 pA
     - 27.1 pA
     - 9.88 nA
     - extracted, osc bench
   * - Supply current, high range
     - 0.38 pA
     - 28.1 pA
     - 10.5 nA
     - extracted, osc bench
   * - Supply current, ENABLE low
     - 0.35 pA
     - 26.8 pA
     - 9.51 nA
     - extracted, osc bench (preset)
   * - Supply sensitivity, 0.5 V to 1.8 V, low and high range
     - not measured in CI (the sweep ran out of its 60 minutes); 57 and 79 %/V from decks of the sweep at some supplies, run outside CI (design notes)
     - 3.8 and 12.6 %/V
     - 3.4 and 2.8 %/V
     - extracted, supply_sweep bench
   * - Duty cycle, low and high range
     - 50.0 and 50.5 %
     - 50.0 and 50.3 %
     - 50.0 and 50.4 %
     - extracted, osc bench
   * - First edge after ENABLE, low and high range
     - 0.27 and 0.29 periods
     - 0.27 and 0.28 periods
     - 0.27 and 0.28 periods
     - extracted, osc bench
   * - OUT rise and fall into one inv_1
     - 169 us and 39 us at 0.5 V
     - 3.3 us and 1.3 us at 0.5 V, 1.8 ns and 16 ns at 1.8 V
     - 3.1 ns and 1.9 ns
     - schematic, out_drive bench
   * - Supply charge of an OUT edge with the load
     - 0.033 pC at 0.5 V
     - 0.013 pC at 0.5 V, 22 pC at 1.8 V
     - 0.48 pC
     - schematic, out_drive bench
   * - Period sigma over mean under mismatch, low range
     -
     - 0.38 over 19 of 30 samples
     -
     - schematic, mismatch bench
   * - Model period against the macro, low and high range
     - 0.7 and 3.8 %
     - 0.8 and 2.8 %
     - 1.9 and 2.7 %
     - model against extracted, model bench
   * - Area
     - 11,256 um2
     -
     -
     - drawn, signoff/macro.toml

The out_drive bench drives rb with a ramp at the loop's own rate. At 1.8 V away from fast_hot the drive's first stage
conducts through most of the slow rb edge, so an edge costs 22 pC at typical and 3.7 nC at slow_cold (out_drive
bench, supply of 1.8 V). Supply current at 1.8 V and slow_cold or typical is therefore larger than the 0.6 V figures
suggest.

After power-up with ENABLE tied to VDD and a supply that rises over 10 ms, OUT follows the supply up. At slow_cold
it first falls 0.32 high-range periods after the supply passes half its final value (power-up bench's raw file of the
CI run of commit ab233d3, edges read at half the supply). At typical, a copy of the power-up deck with a step four
times finer than the bench's, run on commit e33b960, showed no extra pulse: OUT first fell 0.30 high-range periods
after the supply passed half, and each half-period after that was a full one. On the earlier design of commit
a216769 the same finer run showed one short extra pulse on OUT before its first full half-period, so a counter on OUT
should not count the first edges after power-up. No first-edge time is given for fast_hot, where no finer run was
made.

Supply dependence
-----------------

.. image:: freq_vdd.png

The lines are the model at each supply, with parameters from runs of the model bench at that supply, and the
points are the extracted macro (supply_sweep bench). At typical and fast_hot the frequency moves by a few percent from
0.5 V to 1.8 V. At slow_cold it holds within 2 % up to 1.0 V and doubles by 1.8 V, because drain leakage of the pfets
whose gates sit at VDD sets both levels there, and dV falls from 73 mV to 12 mV (dls_latch bench). This misses the
specification's 30 %/V at slow_cold. The model follows the transistors within 3 % at typical and fast_hot, and at
slow_cold up to 1.0 V, but reads 18 % (1.2 V) and 20 % (1.8 V) low in the low range and up to 6.4 % low in the high
range above 1.0 V at slow_cold, where the levels are set by leakage. The model bench is judged at the corner supplies
only.

.. image:: idd_vdd.png

Supply current of the extracted macro with its load against VDD (supply_sweep bench). At typical and fast_hot it
rises smoothly with VDD. At slow_cold above 0.8 V it is set by the crowbar of the drive's slow edges and scatters
from point to point (2.5 pA at 1.0 V, 26 pA at 1.2 V, 3.5 pA at 1.5 V and 163 pA at 1.8 V in the low range).

The records behind both plots are in doc/records (supply_model_CORNER.csv and supply_transistors.csv), made by
`make supply-record` on commit 6911cc9, and the plots by `make plots` from them. Each record's first line names its
commit. That commit is an earlier design, with the sensors placed away from the output latch and a range correction
of about 1.9 C_H, and its supply records were not run again on the present design. The supply sensitivity figures
of Electrical characteristics are the present design's.

Temperature drift
-----------------

.. image:: drift.png

The frequency follows I_DLS, the super-cutoff current of the footer, and is not compensated. At typical process and
0.6 V the model gives 0.085 Hz at 0 C, 1.32 Hz at 27 C and 41.9 Hz at 70 C in the low range, and 0.63 Hz, 9.59 Hz and
301 Hz in the high range, about a factor of 2 every 8 C. The model agrees with the extracted macro within 0.49 %,
0.78 % and 1.4 % (low range) and 2.2 %, 2.8 % and 4.2 % (high range) at 0 C, 27 C and 70 C. The range ratio falls
from 7.35 at 0 C to 7.18 at 70 C in the model, and from 7.47 to 7.37 in the extracted macro (macro periods of the
same record). No row binds the drift. The records are doc/records/drift_model.csv and doc/records/drift_check.csv,
made by `make drift` on commit 9ae2abc.

Noise and jitter
----------------

ngspice devices are silent in transient, and ngspice has no periodic noise analysis. The figures below are therefore
estimates from .noise runs of the footer and of the sensor at their operating points (tools/noise.tcl, made by
`make noise-record` on commit 9ae2abc into doc/records/noise.csv).

The kit's channel noise for these weak-inversion devices is far under shot noise (23 dB under 2qI_DLS for the footer at
typical, 44 dB at slow_cold). The estimate adds shot noise of 2qI to the footer, the sensor pull-ups and its input
stack and removes the model's own white noise, and keeps the model's flicker noise. The charge error of a half-period
is the integral of S_I(f) (sin(pi f T)/(pi f))^2 over 10 uHz to 10 MHz, which gives the footer's timing error through
I_DLS. The sensor's input-referred noise at its trip, over its whole output band, gives a trip error through the
node's slope. A trip that comes early also shortens the next half-period through the kick, so the period sees three
trips, weighted 1, 1 + k and k with k = C/(C + C_p).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Estimate
     - slow_cold
     - typical
     - fast_hot
   * - Sensor trip noise, rms
     - 342 uV
     - 375 uV
     - 431 uV
   * - Period jitter, low range, rms
     - 0.160 s (2,970 ppm)
     - 1.82 ms (2,610 ppm)
     - 12.8 us (2,490 ppm)
   * - Period jitter, high range, rms
     - 20.2 ms (3,180 ppm)
     - 233 us (2,830 ppm)
     - 1.65 us (2,700 ppm)

The ppm figures are over twice the ramp time, without the loop delay, so against the whole period they are about
7 % (low range) to 19 % (high range) lower at typical. The sensor term is the larger. Not included are the noise of
the held levels, which a hand estimate of n kT/C on the held node puts near 190 uV a sample, and the noise of the loop
delay after the trip, so the figures are lower estimates of the cycle jitter. The held-level figure is a hand
estimate and was not simulated.

Matching
--------

The mismatch bench takes I_DLS, V_AB,H and V_DLS,L of each side and C from a block deck of each sample, and each
side's loop delay from a second deck that closes the same blocks into the loop, and combines them through the
two-sided period equation. Over 30 fixed-seed samples at typical, 4 have a held level under their own trip and never
toggle, 7 stall in the loop deck, and the other 19 give a low-range period sigma over mean of 0.38. Each level has
about 33 mV to 38 mV of sigma from its four-high stack of 0.42/0.15 nfets against a dV of 88 mV, which sets this
spread. The specification asks for 0.15, so the macro as it stands does not meet its matching target, and a part
can fail to start.

Behavioural model
-----------------

model/rastik.sv is a timed real-number SystemVerilog module with the macro's ports (enable, range, out). Each
half-period it times the discharging node's fall from its start level to the trip at I_DLS/(C + C_p), waits the loop
delay of that edge, toggles OUT and kicks the released node by C/(C + C_p) of the discharged node's rise. It runs in
Icarus Verilog (`iverilog -g2012`) and keeps unequal sides. model/rastik_tb.sv is its self-checking testbench (`make
model-test`).

The typical values below are from the model bench at typical in the CI run of commit ab233d3, and are the
defaults of model/rastik.sv.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Parameter
     - Meaning
     - Typical value
   * - i_dls_a, i_dls_b
     - discharge current over the swing
     - 1.47 pA
   * - v_abh_a, v_abh_b
     - held level while sourcing the other side's current
     - 0.342 V
   * - v_dlsl_a, v_dlsl_b
     - sensor trip, where its output passes 0.2 V
     - 0.251 V
   * - c_low, c_high
     - bank capacitance between a and b
     - 2.78 pF, 0.310 pF
   * - cp_a_low, cp_b_low, cp_a_high, cp_b_high
     - node capacitance of a and b to everything but the other node
     - 88 fF, 90 fF, 41 fF, 44 fF
   * - delay_a_low, delay_b_low, delay_a_high, delay_b_high
     - loop delay from the trip to the other footer's gate, of the toggle started by a (OUT falling) and by b
       (OUT rising)
     - 15.3 ms, 15.6 ms, 5.89 ms, 6.06 ms

The model bench (tools/model.tcl) measures every parameter at the corner on the extracted macro, then runs the model
and the macro itself, and prints the model's period error for each range (row model_agreement, at most 10 %). The
model reads high in both ranges, by up to 3.8 % in the high range and 1.9 % in the low range. The larger
error is in the high range, where the loop delay is 12 % to 17 % of the half-period at the corner supplies, and it
was not traced further.

Layout
------

.. image:: rastik_layout.png

The macro is 11,256 um2 (bounding box), drawn by layout/rastik.tcl with the kit's device generators, and signed off
with zero DRC errors and an LVS match (signoff/macro.toml). The range bank takes 8,100 um2 of it. The GDS is built
by `make layout` and is not part of the repository.

Limitations
-----------

The following figures of the specification are not met, and are listed in signoff/pending: the supply sensitivity at
slow_cold (57 %/V and 79 %/V from part of the sweep against 30 %/V; the whole sweep of the present design did not
finish at slow_cold in CI) and the period spread under mismatch (0.38 over 19 of 30 samples against 0.15, with 11 samples
that give no period). The range ratio over the supply at slow_cold is not simulated, because at ss and 0 C the low
range does not finish at gmin 1e-17 between 0.6 V and 1.5 V; it is listed in signoff/pending as not built. The
area stretch target of 10,000 um2 is also missed.
