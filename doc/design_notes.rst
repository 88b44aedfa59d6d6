Design notes
============

Each entry is a design failure met while the macro was built, with its cause and the fix. The first sections are
from the first cut, which ran at typical only. The later sections are from the rework for every corner. Figures are from
ngspice runs of the named bench or of scratch decks of the same devices, at typical (tt, 0.6 V, 27 C) unless a
corner is named.

Leakage of the kit's devices
----------------------------

A 0.15 um pfet at zero gate bias leaks 5.3 pA/um at 0.3 V, a 0.15 um nfet 37 fA/um. A DLS header is an nfet held at
or below zero gate bias, so a header sized against a 0.15 um footer would need a hundred times the footer's width.
The footers that set I_DLS are 0.42/0.2 pfets (about 0.16 pA each) and the G3 headers are eight 4/0.15 nfets.

The width bins of the kit's models move leakage per micrometre by up to ten times. A 7/0.15 nfet leaks 80 fA and a
4/0.15 nfet 485 fA, and a 4/0.2 pfet leaks less than a 0.42/0.2. Every size in the blocks is one whose leakage was
measured, and parallel devices are repeated instances of it.

G3 could not discharge a node above its drive
---------------------------------------------

In the first loop run the kicked node sat at 0.53 to 0.69 V and barely moved. The G3 pull-down was the textbook DLS
order (input nfet, then the footer to vss), and the input nfet's gate is a DLS output that only reaches VDD less
0.15 V. A node above that level leaves the nfet without drive and the footer in super cut-off. The footer now sits on
the output side with its gate, source and well on the node, so it runs at exactly zero gate bias, and the switching
nfet sits at vss with full gate drive at any node level.

The DLS sensor locked at high supply and lagged
-----------------------------------------------

A textbook DLS NOR as G1 had V_DLS,L of 0.117 V at 0.5 V but 0.028 V at 1.8 V, and at 1.2 V and 1.8 V its output
never returned low with the input anywhere up to 0.5 V, because its footer stays in super cut-off while the output is
high. This is the lock found in the second review of the plan. Its rising edge also starts from a header in super
cut-off, which cost about 50 ms per half-period and held the range ratio near 2.2. The sensor was rebuilt as a pull-up
of two nfets with gate tied to the output (zero gate bias from the first instant), an input nfet, a DLS footer for
hysteresis, and a reset from the other side's drive, which fires once G2 has latched.

G2 waited for its inputs to reach the DLS high level
----------------------------------------------------

With textbook DLS gates in G2, rb only fell once sb had climbed to V_DLS,H, about 0.44 V at 0.6 V, 50 ms after the
sensor tripped. The G2 pull-downs now end in a pfet at zero gate bias on the output side, so a gate falls once its
input passes about 0.2 V.

G2 stuck mid-rail
-----------------

With nfets at zero gate bias as pull-ups, body effect stopped ra at 0.34 V on a 1.8 V supply. The pull-ups are now
pfets with gate, source and well tied together. With 0.15 um pfets in the pull-up network, an off pfet leaked as much
as the limiter and the latch settled mid-rail at the operating point, so the network pfets are 0.35 um.

OUT glitched after ENABLE
-------------------------

The osc bench showed the second OUT edge 0.008 periods after the first. Sensor B's reset nfet, driven by ra, pulled
sb down while ra was still at 0.25 V, before G2 had latched, so rb rose again. The reset is now a stacked pair, which
acts only once ra has passed mid-rail, and the second edge moved to 0.73 to 1.1 periods.

Range ratio
-----------

In scratch runs of the loop with ideal capacitors in the ratio 8, the period ratio at typical was 5.3, because the loop
delay and the node capacitance add about 90 ms to every period in both ranges. The bank keeps C_H = 50 fF and switches 7 C_H plus a correction of two 348 fF
halves in the low range, which gives a ratio of 8.08 at typical (osc bench). The correction is far larger than the
plan assumed and holds at typical only.

Range bank
----------

These were met while the bank was built, with its own bench.

* A switch pfet with its gate at VDD and its well on VDD drew 200 to 400 fA of gate-induced drain leakage per diffusion
  at 1.8 V, more than I_DLS at ss. The pfet gates are driven by a DLS level, which the header's body effect limits to
  about 1.1 V at 1.8 V, and the switch wells sit on a node held near the higher of a and b by two diode pfets.
* A 1/0.15 header left the DLS buffer's high level at 0.33 V at 0.6 V. The buffer uses 4/0.15 headers.
* The first buffer stage's pull-up well on VDD lifted the nfet gates through GIDL at ss and 1.8 V, and the high-range
  capacitance read 833 fF. That well is on its own source.

Benches
-------

* The load inverter's pins were given in the wrong order, which drew 2 uA from the macro supply. The kit's order is
  A VGND VNB VPB VPWR Y.
* The operating point of these leakage-biased nodes does not converge at ss and 0 C, and a failed one gave negative
  currents of nanoamperes. The block benches take every level from a transient.
* ngspice does not parse ``stop when time`` inside a ``.control`` block of an included file. The shared run control is
  therefore inlined, by the sign-off tool for decks and by the Tcl scripts for the command benches.
* ``@$name[dc]`` crashes ngspice, so the run control reads the supply from a node voltage.

Output stage
------------

A separate block bench of the output stage at typical gave OUT edges of 45 us rising and 10 us falling, because the
snap latch's 4 um pull-ups and the ra and rb edges are slow. At 0.6 V the load inverter's crowbar over such an edge is
small, but at 1.8 V it is not, so the stage must be rebuilt with a faster regenerative node before the fast corner can
be judged. A second design of G2 built from textbook DLS gates gave 0.17 pC an edge at fast_hot, but its 11 ms G2
delay at typical brought the range ratio down to 3.18 in the osc bench, so it was not used.

Rework for every corner
-----------------------

The first cut's failures outside typical are listed in the design review (FC-1 to FC-8). The rework keeps the four
blocks and changes how each level is set. Figures are from scratch runs of the whole macro at the named corner and
supply, or from the named bench, on schematics.

Levels that track each other
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

V_AB,H is now set by a holder of zero-bias 0.42/0.2 pfets against a G4 load of four stacked 0.42/0.15 nfets, and
V_DLS,L by the sensor's pull-up of the same pfets against an input of the same nfet stack. Each level is the
subthreshold voltage at which its nfet stack carries its pfet current, so corner and supply move both levels alike
and dV is set by the ratio of holder to pull-up current. A long channel was tried first and failed twice. A pfet of
0.25 um or longer at zero gate bias passes only junction leakage and GIDL (about 1 fA/um at typical), so no long
holder can carry picoamperes. A 1 um nfet input and load gave levels that moved 0.1 V from typical to fast_hot,
because long nfet leakage rises only 12 to 28 times there against 200 times for the 0.2 um pfets, and twelve of them
in parallel put V_DLS,L near 20 mV. The 0.15 um nfet tracks the 0.2 um pfet within a few millivolts over corners.

A single or paired sensor input at 0.15 um let V_DLS,L fall as VDD rose, through drain-induced barrier lowering,
while V_AB,H rose. The input is now the same four-high stack as the load. The trip is read where the sensor output
passes 0.2 V, where the output latch reacts. Read at half of VDD it overstated the supply dependence, because the
pull-up then sees half the drain bias of the holder. The dls_latch bench gives dV of 72, 88, 91 and 73 mV at 0.5,
0.6, 1.2 and 1.8 V at typical, a spread of 22 %. The architecture's target of 10 % is not met (see below).

Holder and its switch
^^^^^^^^^^^^^^^^^^^^^

* With 48 holder units at slow_cold the held node drooped by 70 mV while it sourced I_DLS, and the osc bench's preset
  never settled. The holder has 72 units, the droop is 10 mV, and the preset may now double its window 17 times.
* A 2 um hold switch with 0.2 V of gate drive at 0.5 V held V_AB,H 19 mV under its 0.6 V level. Two 4 um nfets are
  used. The switch is an nfet so that a gate at vss cuts it off hard, and its GIDL goes to the substrate.

Sensor
^^^^^^

* A DLS footer gated by the sensor output, for hysteresis, locked the output at 0.3 V at 1.8 V. The pull-up, with
  1.8 V across it, outran the footer's zero-bias current, so the pull-down stalled once the footer's gate rose. The
  footer is gone, and G2 is the loop's only hysteresis.
* A reset from the node's own hold signal pulled the sensor output down while G2 was still deciding, and at slow_cold,
  0.5 V the loop chattered for 0.6 s at each toggle. The reset is gone, and the output falls once its node is held
  above V_DLS,L again.

Output latch and power-up
^^^^^^^^^^^^^^^^^^^^^^^^^

* G2 is a NOR latch whose pull-up networks end in one zero-bias 1/0.15 pfet and whose pull-downs are not limited, so
  it has gain and two stable states (FC-1). Its network pfets are 0.25 um to keep their off leakage under 1 pA/um at
  fast_hot, 1.8 V.
* Both sensors assert at power-up, which gives ra = rb = 0. With each holder switched by the other side's release
  signal, both nodes would then float. Each side's hold signal is now the inverse of its own release signal (ha = not
  ra), made by a limited inverter in the latch block, so set and reset together hold both nodes high.
* The enable nfet in rb's pull-down made the B toggle slower, and the duty cycle read 44 % at slow_cold, 0.5 V. ra's
  pull-down has an always-on nfet of the same size.

Output drive
^^^^^^^^^^^^

* OUT is driven from rb by three inverters whose pull-downs are limited by stacks of long nfets, so the crowbar of a
  slow rb is bounded (0.27 pC an edge at fast_hot, 1.8 V, with the inv_1 load). Long nfets were chosen because their
  low threshold still passes tens of picoamperes at slow_cold, 0.5 V.
* After a long preset OUT chattered five times within 2 ms at the first toggle at typical. rb rises at the limiter's
  current through the first stage's threshold, and the drive's own edges kick it back. A feedback pfet now drains the
  first stage's pull-up once its output falls, which gives that stage hysteresis. At typical, 1.8 V a single glitch
  of three edges within 10 us remains at one toggle in a scratch run. The feedback path is not limited, so it raised
  the charge of an OUT edge from 0.27 pC to 3.56 pC at fast_hot, 1.8 V, 34 pC at typical, 1.8 V and 1.5 nC at
  slow_cold, 1.8 V (out_drive bench). Draining it into the first stage's limiting stack instead brought fast_hot back
  to 0.29 pC, but the chatter at typical, 0.6 V returned, so the unlimited feedback is kept until rb gets a
  regenerative edge (RW-1).
* A 50 um pfet has no model bin at W = 0.42 um, and a 20 um nfet stopped the operating point at slow_cold, so every
  limiter is built from 8 um stacks.

Range bank
^^^^^^^^^^

* A switch pfet gate at a static DLS level let the off switches conduct once a and b rose above it at 0.5 V. The gate
  was made the higher of the DLS level and the held peak of a and b, with a 50 fF MIM to hold it. Static buffers later
  replaced this (below).
* Switch pfet wells on a and b forward-biased into the floating plates when a fell (150 fA to 200 fA into a at
  typical). The wells are on the peak node (6 fA to 9 fA).
* In the whole macro at slow_cold, 0.5 V, low range, the nfet switch gate settled at 0.226 V, so the low-range
  capacitors were barely connected and the ratio read 1.16. The bank's own bench had driven a from 0.6 V with b at
  0.35 V and missed it.

* The bank's range buffers were DLS stages. At slow_cold, 0.5 V their pull-up is about 1 fA, as small as the
  junction leakage that gmin of 1e-15 adds, so in the macro the switch gates settled at 0.226 V (low range) and
  0.08 V (high range), and the macro's range ratio read 1.16. Both buffers are now static inverters with 0.42/0.5
  pfets and 0.42/1 nfets, and the bank's bench holds a and b near 0.25 V for a slow check of the gate levels at
  gmin 1e-15 before it measures the capacitance.
* With its gate at 1.8 V, a 0.2 um switch pfet leaked 1.06 fA into a at slow_cold, a model-bin effect. The 0.18 um
  bin leaks 0.26 fA, at the cost of 3 pA (0.6 % of I_DLS) at fast_hot, 0.5 V.

Layout of the range bank
^^^^^^^^^^^^^^^^^^^^^^^^

* The MIM generator's top-plate contact offset was taken wrong at first, and the dummies floated in LVS.
* The kit generator's upper gate contact of short transistors is a 0.067 um2 metal 1 pad, under the m1.6 area rule.
  Metal 1 is added over each pad.
* Extracted wiring between the plates raised C_H at slow_cold from 340 fF to 361 fF. A narrower top-plate contact
  and a and b on tracks that are not adjacent brought it to 350 fF.

Matching
^^^^^^^^

The mismatch bench takes I_DLS, V_AB,H and V_DLS,L of each side and the low-range capacitance of one bank from a
single deck of each sample, and combines them in the two-sided period equation with the loop delays set to zero. Over
30 samples at typical, 2 give a held level under their own sensor's trip (dV of -5 mV and -41 mV), and the other 28
give a period sigma/mean of 0.42. Each level has about 30 mV of sigma from the four-high stacks of 0.42/0.15 nfets,
the two levels do not track each other under mismatch (correlation -0.32), and the nominal dV is 88 mV, so dV spreads
by 0.5 a side. I_DLS spreads by 0.14 a side and C by 0.0001. This is the second recorded attempt at the row; the first
cut gave 0.40 over 17 samples. Larger load and sensor stacks, or a larger dV, are the levers.

The third recorded attempt ran on the second rework (eight footer units, hold switch on the clamped holder node). Over
the same 30 fixed-seed samples at typical, 4 give a held level under their own trip (dV_a of -46 mV in sample 1), so
they give no period and the row cannot be judged. The level scheme itself is the limit: two four-high stacks of
minimum nfets, each with about 30 mV of sigma, set a dV near 90 mV. The row stays on the pending list as out of reach
for this scheme, and larger stacks or a dV set by a ratio of device counts are the next design.

The bench then took each side's loop delay from a second deck of the same sample, in which the sample's blocks are
closed into the loop with out_latch, out_drive and the inv_1 load (design review, LV-4). This is a change of the bench,
not an attempt at the row. The loop_delay bench forces its node with a ramp; this deck lets each node fall at its own
footer's current instead, so that a sample whose loop stalls is counted as one, and a budget of time steps a toggle
ends the run where it does. Run by `signoff sim` with 30 samples at typical on 2026-12-24, on the schematics of the
second rework: 19 samples give a period with a sigma/mean of 0.38, 4 have a held level under their own trip, and 7
stall in the chain deck, with one footer gate near 0.25 V and the other at 0 V after the first toggle and the node
50 mV under its measured trip. The delays have a mean of 11.8 ms and a sigma of 8.6 ms, 0.021 of the mean
half-period. The terms' spreads over the same run, as `make test` prints them: I_DLS 0.19 sigma/mean, V_AB,H 33 mV
and V_DLS,L 38 mV of sigma (0.37 and 0.43 of the mean dV of 88 mV), C 0.00013. The levels are the largest terms by
far. In 3 of the 38 measured delays the sensor fired before its node reached the trip measured on the slow ramp; the
crossing is then carried on along the node's fall, and the delay is negative, as the period equation needs it.

Review of the rework
^^^^^^^^^^^^^^^^^^^^

A review of the reworked blocks by whole-macro runs with an ammeter in each block found two faults, listed as RW-1 and
RW-2 in the design review.

* At fast_hot, 1.8 V the macro drew 32.2 nA (high range) and 27.8 nA (low range) in that review's runs, 26 nA of it in
  out_drive. rb rises at its limiter's current, stalls near 1 V for over 15 us and dips when sb pulls on it, and the
  drive's first stage conducts throughout. The drive's own bench, on a clean ramp, gives 1.2 pC an edge.
* When a node trips, the hold signal of the other side falls the full supply and couples through the 8 um hold
  switch gates into both nodes (a fell from 0.29 V to 0.06 V at typical, 1.8 V). The kicked node then read as
  tripped, and G2 was reset for a moment, which put a runt pulse on OUT.

Second rework: hold, preset and drive
-------------------------------------

The faults RW-1 and RW-2 and the slow_cold time-out were traced in scratch runs of the whole macro with a supply of
its own for each block, then fixed in the blocks below. Figures are from those scratch runs or from the osc bench,
on schematics.

Hold switch and load
^^^^^^^^^^^^^^^^^^^^

* The timing capacitor floats between a and b, so a charge on either node moves both of them through only the 15 fF to
  30 fF that they have to vss. The 8 um nfet hold switch, gated by a full-swing hb, put about 10 fC on b at each
  release and took both nodes down by 0.23 V at typical, 1.8 V (RW-2). The G4 load now sits on the holder node k, so k
  is clamped at V_AB,H in both phases, and the hold switch is one 0.42 um pfet gated by ra (rb) itself. Its channel
  sees only V_AB,H of gate drive when on, whatever the supply, and its well is on k against body effect. The hold
  inverters and their slow limited edge are gone. The cost is a holder that runs on both sides at once, which doubles
  its share of the supply current (about 9 nA of the 10 nA at fast_hot, 1.8 V).
* With a 0.18 um hold switch, a mid-rail rb at slow_cold, 1.8 V (0.35 V) left it leaking as much as the footer drew,
  and the loop stalled with b at 0.41 V. A 0.5 um switch cured the stall but passed only 0.9 pA with 10 mV across it
  at typical, under I_DLS, and the macro at typical, 0.6 V toggled around the trip with both nodes low. The switch is
  0.25 um, which passes 50 pA at typical and 4.7 pA at slow_cold, 0.5 V with 10 mV across it, and leaks 15 fA with a
  mid-rail gate at slow_cold, 1.8 V.
* At slow_cold, 0.5 V a holder unit supplies only 0.9 times a footer unit, because its drain sees 0.2 V. With 16
  footer units against 72 holder units the held node sagged about 20 mV while it fed the other node's discharge
  through the capacitor. The footer has 8 units. This doubles the holder's margin and the half-period, halves the
  share of the loop delay, and took the range ratio from 6.96 to 7.38 at typical and from 7.12 to 7.42 at fast_hot.
  The low range is now 1.56 Hz at typical.

Preset
^^^^^^

* ENABLE did not preset the macro. The 0.42/0.15 enable nfet in rb's pull-down leaked more at zero gate bias than the
  limiter sourced, so rb fell with ENABLE low. The enable nfet and its always-on partner on ra's side are 0.5 um.
* With ENABLE low, b used to discharge to 0 V. After ENABLE, a then reached its trip before b had recovered, and at
  typical, 0.6 V the macro toggled locally around the trip with both nodes low. ENABLE low now also holds b (an
  enable pfet beside b's hold switch) and stops b's discharge (an enable nfet in series with b's footer switch), so
  both nodes start at V_AB,H and the first half-period discharges b by dV. Side a carries matching devices that never
  switch.

Output drive
^^^^^^^^^^^^

* rb slides slowly through mid-rail because G2 is ratioed, and the drive's first stage chattered on it. The unlimited
  hysteresis feedback that stopped the chatter cost 3.56 pC an edge at fast_hot, 1.8 V (RW-1). The drive is now a
  starved first stage on rb (16 um of zero-bias pfets up, 32 um down, so its trip is low), a Schmitt trigger whose
  every path to vss runs through the 32-stack of long nfets, and the output stage. The Schmitt trigger's output also
  shorts the first stage's limiters, so the two stages regenerate together. The out_drive bench at fast_hot gives
  3.1 ns rising, 1.9 ns falling and 0.48 pC an edge, and the macro draws 10.2 nA at fast_hot, 1.8 V.
* The starved first stage had 1 um and then 4 um limiters first. Each left its output rising over 2 us to 3 us at
  fast_hot, during which the Schmitt trigger's crowbar ran at the stack's 0.2 uA (0.6 pC to 0.76 pC an edge).
* At typical, 0.6 V OUT gave a triple edge at about one toggle in ten in the osc bench. rb fell slowly, b's hold
  switch began to conduct as rb passed 0.1 V, b recovered above the trip and sb fell before ra had risen, so rb rose
  again. G2's limiters are four 1/0.15 pfets, so ra rises before b recovers, and the osc bench shows no extra edge.

Benches
^^^^^^^

* At gmin of 1e-15 the bank's peak node drew 7.5 fA from the higher of a and b at every corner, by the junction gmin
  of its devices alone. At slow_cold I_DLS is 16 fA, so this sets part of the period there. At gmin 1e-17 the bank
  draws 0.26 fA at slow_cold, but the slow_cold osc run at that gmin stopped on a time step too small, and with
  method=gear it had counted 3 of its 14 edges after 20 minutes, so the macro benches stay at 1e-15 and the slow_cold figures carry
  this error.
* The preset run control sized its time step from the delay of the first edge after ENABLE, which used to be a loop
  delay. With the new preset the first edge comes a quarter period after ENABLE, and a step of 0.4 times that delay
  read the high range 17 % fast at typical. The step is 0.002 times the first edge's delay, and the probe for
  that edge starts watching at ENABLE, because a failed operating point at slow_cold can read high at its first
  point.

* The supply sweep read single points 20 % to 50 % high (typical, low range at 0.8, 1.2 and 1.8 V and high range at
  1.0 V, in the clean-clone CI run of commit db71380). These were not extra loop toggles. A scratch run at typical,
  0.8 V with every loop node saved showed G2 latching cleanly, and OUT and the drive's inner node dropping for one
  accepted time point, with the inner node at -0.33 V, followed by alternating steps of 0.5 mV: trapezoidal ringing at
  the long time steps between edges. The macro decks now use method=gear. The same point then gave 14 clean edges, and
  the supply sweep reads 8.2 %/V (low range) and 3.0 %/V (high range) at typical and 14.9 %/V and 5.0 %/V at
  fast_hot. A run costs about 30 % more time.
* At slow_cold the supply sweep read 0.154 Hz in the high range at 0.5 V and 1.2 V but 0.29 Hz to 0.30 Hz at 0.6 V,
  0.8 V and 1.0 V, and the low range doubled at 0.6 V alike. The fast points were exactly those whose operating point
  had failed and been replaced by ngspice's transient operating point. With meters on every branch of node a, the
  footer drew 16.1 fA, the other branches 5.2 fA, and the timing capacitors delivered 30.6 fA while a fell, so the
  solution carried about 9 fA that no branch accounted for, for the whole run. A time step ten times shorter,
  chgtol of 1e-20 and reltol of 1e-5 after the preset left it unchanged. With itl1=1000, gminsteps=100 and
  srcsteps=100 the operating point converges at slow_cold, and the same point gives the 3.28 s half-period that the
  discharge current and the capacitance predict.

Drawn macro
^^^^^^^^^^^

* The osc bench ran both ranges in one deck, so the high range's toggles, eight times as many, ran for the whole
  length of the low range's fourteen edges. On the drawn blocks at slow_cold it had counted 4 low-range edges after
  16 minutes. A toggle, not a ramp, is what costs time steps. The osc bench now runs each range as a deck of its own,
  one after the other, at 0.01 times the first edge's delay as the largest step (0.002 before, which moved the
  typical half-period by 0.3 %). On the extracted macro it takes 29 s at typical and about 4 minutes at slow_cold.
* Extraction of the blocks took the range ratio at typical from 7.38 (schematic) to 6.86, and at fast_hot to 7.09.
  The node-capacitance bench gives C_p of 40 fF to 43 fF on a and b in the high range on the drawn blocks, against
  9 fF to 10 fF on the schematics, from the bank's plate wiring to vss and the coupling of a and b to the floating
  switched plates. The wiring of the assembled macro adds about 2 fF to a and b and 2.7 fF to sa and sb, which slows
  the sensor edge. The bank's correction halves grew from 2.9 um to 11.2 um on a side (from about 22 fF to 292 fF
  each), and the bank from 7,701 um2 to 8,363 um2. The osc bench on the extracted macro then gives range ratios of
  7.86 at typical, 7.63 at slow_cold and 8.22 at fast_hot.
* The macro script placed every block and wire at fixed coordinates under the bank's lower channel, which moved down
  when the correction capacitors grew, and DRC and LVS failed. The bank is now raised by the growth of its
  correction, so the coordinates below it still hold.

Supply at slow_cold
^^^^^^^^^^^^^^^^^^^

* On the extracted macro at slow_cold the frequency holds within 2 % from 0.5 V to 1.0 V and doubles by 1.8 V in both
  ranges (supply_sweep bench, 83 %/V and 85 %/V), and the dls_latch bench gives dV of 73 mV at 0.5 V but 12 mV at
  1.8 V. In a DC run of the sensor at slow_cold, 1.8 V with its input 0.1 V under the trip, each pull-up passed
  3.6 fA of channel current and 28 fA of gate-induced drain leakage, while the input stack passed 130 fA, so the output
  sat at 0.54 V. Three changes were run on the schematics and kept none: four pfets at the sensor output with their
  drain on vss and their well on the output, to cancel the pull-ups' drain leakage, left the trip at 0.447 V; an nfet
  with its gate on vdd above the input stack lifted the output at 1.2 V from 0.95 V to 1.18 V but left 1.8 V as it was;
  six-high stacks in both the sensor and the G4 load left dV at 1.8 V at 9.5 mV, and I_DLS at 1.8 V still fell to
  half its value at 0.5 V.
* A DC run of the latch at slow_cold, 1.8 V with b held at 0.2 V then showed the cause: gate-induced drain leakage of
  every pfet whose gate sits at vdd and whose drain sits near the held level. Each holder unit passes 3.8 fA of channel
  current and 74 fA of drain leakage, so V_AB,H (0.459 V) is set by leakage, not by the channel. Each sensor pull-up
  passes 28 fA of drain leakage at its trip, which lifts V_DLS,L to 0.447 V. The hold switch and the enable pfet of b,
  both off with their gates at vdd, each leak 3.5 fA into b, against 14 fA from the eight footers, so the discharge
  current falls to 6.6 fA. The drain leakage grows with the drain-to-well voltage, which is 1.34 V at the holder and
  about 1.6 V at the sensor output, so the two levels no longer track. The mend is to keep these drains from seeing the
  whole supply (for example two zero-bias pfets in series on their own wells, which share the voltage) in the holder,
  the sensor pull-up and the hold switches alike. It is not built yet.
* A first try on the schematics replaced each holder unit and each sensor pull-up by two zero-bias pfets in series,
  each on a well at its own source. The dls_latch bench then gave a dV spread of 2.7 % at typical (21 % before) and
  8.7 % at fast_hot, with I_DLS flat within 1 %. At slow_cold the sensor's output no longer rose in its DC sweep (at
  most 0.12 V with the input 0.1 V under the trip, at every supply), so the series pull-up needs more units there.
  The blocks and layouts were left as they are.

Behavioural model
-----------------

model/rastik.sv times each half-period from the period equation. The model bench (tools/model.tcl) takes its
parameters at the corner from its own runs, all on the extracted macro: V_AB,H and the discharge current of each side
from a level deck in which kit buffers override the output latch (benches/model_levels.spice), C and C_p of each
range from the node_capacitance deck, and V_DLS,L and the loop delay of each edge and range from the loop_delay deck.
It then runs the model in Icarus and the macro in ngspice, one range at a time. The failures below were met while it
was built, in runs of the bench by `signoff sim` at the named corner.

* The first parameters came from the mismatch bench's level deck without mismatch, which reads I_DLS with the node
  at 0.2 V. The model's low-range period then came out 11 % long at typical. The footer's current rises with its
  drain voltage, from 1.27 pA at 0.2 V to 1.49 pA at 0.35 V and 1.67 pA at 0.45 V, and the node swings from the trip
  at 0.25 V to about 0.43 V. The bench now reads the current across the swing from a falling and a rising ramp of the
  forced node, whose capacitive currents cancel in their mean, and takes the harmonic mean from the trip to the
  kicked level (measure::swing_current). DR-7 of the design review asks for this.
* At slow_cold that level deck stopped on a discharge current that still moved (13.9 fA, then 14.6 fA). Its node is
  forced through 1 ohm by a behavioural source, so a current of femtoamperes is left to the solver's tolerance, and a
  run of the same deck with abstol at 1e-17 stalled at 6 ms. With its timeline stretched 79 times it took 6.8 minutes
  for the first 90 s. The model's level deck forces the node with a plain source, whose current is a branch of the
  solution, and its two runs take 33 s and 48 s at slow_cold on the extracted macro (CI run of 6911cc9).
* The node_capacitance deck found no flat decade at typical and 70 C (a run of the drift record). The low range's
  switches roll off above 1 kHz there, while C_p of the low range only settles above 1 kHz. The model bench reads C
  and C_p of each range at the decade nearest its own oscillation frequency in the loop-delay run, which is the time
  scale on which the node's charge follows its voltage. The deck's own choice of decade for its row is unchanged.
* The first bench read the levels from the blocks' schematics, and the loop_delay deck read V_DLS,L from a spare
  sensor's schematic, so the sign-off table marked the model row as on the schematic, although the levels are DC
  values of the same devices. The level deck now runs on the extracted macro. A second extracted macro as the
  loop_delay deck's spare, with its timing nodes forced, read the same trip within 8 uV, but its nodes stayed in the
  matrix for the transient, so the deck took three to six times as long in CI and a run at typical and 0 C had not
  finished after 24 minutes. The deck now forces a and b of the macro itself through 1 ohm for the sweeps of the
  static trip, read at the macro's own sensor, and releases them for the transient. It gives the same trip and takes
  31 s at typical, as before.
* At fast_hot the loop_delay deck's measure of sb passing 0.2 V found no crossing in its window, which the deck
  itself allows for (its figure is then left out), but the model bench stopped on ngspice's error line. The bench now
  passes the error lines of the measures that the deck's may_fail lists in the configuration.
* ngspice substitutes the stop time into the run control with six digits, so a stretched timeline of 19.5837309 s
  stopped short of its end and the bench refused the run. The stretch is rounded to two digits.
* The planted fault of the G4 load (tests/faults/dls_latch_load_width.patch) pulls V_AB,H of side a 0.21 V down, and
  dV to -0.14 V. The dls_latch bench then read a dV spread of -10 %, which met its row. The bench now leaves the
  spread out when a dV is not positive, and prints the smallest dV, which the row latch_dv_min holds above 5 mV.

Range ratio over supply and temperature
---------------------------------------

The range ratio held at the three locked corners but not across the supply and temperature range. On the extracted
macro the ratio_point bench (both ranges at gmin 1e-17, each point checked against a rerun at half the step) read
9.31 at typical, 1.8 V, 0 C and 8.96 at typical, 1.8 V, 27 C, and scratch runs of the same decks read about 9.4 at
ss and 9.1 at ff at 1.8 V, 0 C, against a limit of 8.8. At 0.5 V every corner read 7.7 to 7.9.

Each loop edge has a part that scales with the node's slope, and so with C, and a fixed part. The fixed part is
mostly the rise of the sensor output: four zero-bias pull-ups (about 0.6 pA at typical) charge sa from near 0 V to
the output latch's trip, and sa carried 5.4 fF of wiring from the sensor, under the bank, down to the output latch,
against about 2 fF of devices. At typical, 0.6 V the sensor output reached 0.2 V 3.9 ms after its node crossed the
static trip in the high range and 5.8 ms in the low range, and the output latch turned 2.6 ms and 11.4 ms after
that (loop_delay bench). At 1.8 V the output latch's zero-bias limiters carry more current through drain-induced
barrier lowering, so the latch waits for a higher sensor output and rb slides down over about a tenth of the
half-period while the node falls further below its trip. That wait scales with C, so at 1.8 V and 0 C the ratio
approaches the bank's own ratio with the node capacitance, about 9.4. At 0.5 V the fixed part is about a fifth of
the high-range half-period. The bank's correction of about 1.9 C_H placed the locked corners between the two cases,
but the spread of 7.7 to 9.4 was wider than the window of 7.2 to 8.8, so no correction could hold every point.

A run of the extracted macro with the wiring capacitors of sa and sb removed from its netlist read 8.57 at typical,
0.6 V (7.86 before) and left 1.8 V, 0 C unchanged, which placed the cause in the fixed part. The mends below were
run with the ratio_point bench's decks on the extracted macro, and the row's points on the attempt that was built.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Result
   * - 1
     - Sensors placed on the output latch's sa and sb pins, with the G3/G4 latch moved up into their place, which
       cut the wiring of sa and sb from 5.4 fF and 5.7 fF to 3.2 fF and 3.5 fF; correction halves of 8.4 um (from
       11.2 um), about 1.1 C_H
     - 7.48 to 8.35 at typical and 7.35 to 7.74 at fast_hot over the supply, 8.68 at typical, 1.8 V, 0 C and 8.45
       at ff, 1.8 V, 0 C (ratio_point bench on the drawn macro, commit 77d4894). At ss, 1.8 V, 0 C the high range
       moved by 1.2 % when its step was halved, and the finer step read 8.85. The spread of 7.35 to 8.85 fills the
       window.
   * - 2
     - As attempt 1, with a sensor of eight pull-up units against two input stacks, which keeps the trip and
       doubles the current into sa and sb; correction halves of 7.5 um
     - Withdrawn. A clean-clone CI run of commit 8dbab54 read the output_latch bench at fast_hot, 0.5 V with ra and
       rb 0.05 % of the supply apart 20 s after release from mid-rail, so the row output_latch_bistable, met before,
       failed, and with it the planted fault out_latch_limiter_both_networks. Six of the fourteen ratio_point runs
       at typical and fast_hot gave no value (at typical, 0.6 V the high range made three full cycles where four
       are needed), and at ss, 1.8 V, 0 C the low range moved by 1.67 % when its step was halved. The cause of the
       balanced latch was not found. The circuit went back to attempt 1.
   * - 3
     - As attempt 1, with correction halves of 7.9 um, which take about 0.11 C_H from the low range to place the
       spread of attempt 1 in the middle of the window
     - Met. 7.39 to 8.26 at typical and 7.27 to 7.66 at fast_hot over the supply, and at 1.8 V, 0 C 8.63 (tt),
       8.71 (ss) and 8.35 (ff), rows range_ratio_supply and range_ratio_cold in the clean-clone CI run of commit
       ab233d3. The locked corners read 7.42 (typical), 7.30 (slow_cold) and 7.63 (fast_hot) in the osc bench, the
       period spread under mismatch stays at 0.38 over 19 of 30 samples, and every row met before is still met.
       The supply sweep at slow_cold did not finish within its 60 minutes in that run; its decks run outside CI at
       0.5 V, 0.6 V and 1.8 V read 79 %/V in the high range at slow_cold, against 85.3 %/V before (rows still
       open, supply sensitivity at slow_cold).

The bench met these failures while the row was built, in runs of the ratio_point decks:

* An abstol under 1e-15 stalled the first steps of the transient at ss, 0.5 V, 0 C (time step too small at 4 ps with
  1e-17, still in the preset after minutes with 1e-16). The point runs use gmin 1e-17 and abstol 1e-15.
* At ss and 0 C the low range did not finish at gmin 1e-17 from 0.6 V to 1.5 V. A run at 1.0 V had simulated 10 s of
  about 500 s after 14 minutes, and at 1.2 V the time step stayed under a microsecond from the start of the preset
  with no node moving. A shunt of 1e15 ohm on every node let it run but moved the ss frequencies by up to 2.7 times,
  and shunts on groups of the macro's nodes did not help. These points are listed in signoff/pending as not built.
* A step of 0.01 of the first edge's delay read the low range 20 % fast at ff, 1.8 V, 0 C. At a half and a quarter
  of that step, low-range runs at 1.5 V and 1.8 V now and then showed a pulse of tens of microseconds on OUT, which a
  run at an eighth of it did not show, because the integrator stepped over the drive's edges while rb slid slowly
  through the drive's trip. The low range's step shares are now half the high range's, every run is repeated at
  half the step, and a run whose full cycles spread by over 10 % fails.
* A .nodeset of the preset state, tried for an operating point that failed in a scratch run without the sign-off
  tool's simulator settings, was taken out again after the supply sweep's low-range run at ss, 1.2 V, 0 C was
  still in its second preset window after 30 minutes of a clean-clone run. The decks have none.
* Point runs stopped on the last counted OUT edge at 40 % of the supply, and the measure takes an edge only once
  OUT passes 30 %. Where the final sample lay between the two, the last fall was lost and a run read three full
  cycles (typical and fast_hot, 0.5 V). The last edge now runs on to 20 % or 80 % of the supply.
* In the CI run of commit ab233d3 the supply sweep's low-range runs at slow_cold took 7 minutes at 0.5 V and
  0.6 V, 32 minutes at 0.8 V, and had not finished at 1.0 V when the bench's 60 minutes ran out, so the sweep gave
  no figure at slow_cold. The 0.8 V deck of that run, run
  alone with the extracted netlist of commit b159f08 in place of its own, took 4 minutes. On its own netlist its
  raw file holds 18,711 time points against 2,950, 14,181 of them in the 15 ms of the preset before ENABLE rises,
  and OUT shows an extra pulse of 3 ms at 181.6 s, which the sweep's uneven-cycle test would fail. The part of the
  netlist that takes the steps was not found.

Rows still open
---------------

Each row below is still missed on the design as it stands. The attempts made at it are listed with what each changed
and what it gave, and the row stays in signoff/pending with its best figure.

Supply sensitivity at slow_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The best figure is 83.2 %/V in the low range and 85.3 %/V in the high range on the extracted macro (supply_sweep
bench, clean-clone CI run of b50b57f), against 30 %/V. The frequency holds within 2 % from 0.5 V to 1.0 V and
doubles by 1.8 V, because drain leakage of the pfets whose gates sit at vdd sets both levels there (supply at
slow_cold, above). The typical and fast_hot corners meet the row (3.8 and 12.6 %/V at typical, 3.4 and 2.8 %/V
at fast_hot in the clean-clone CI run of ab233d3). In that run the sweep did not finish at slow_cold within its 60
minutes (range ratio over supply and temperature, bench failures), so the best figure is still that of b50b57f.

The sweep's uneven-cycle test came with the ratio_point bench and was not in the sweep that gave 83.2 %/V. A rerun
of the slow_cold sweep on commit b159f08 (`signoff sim signoff/rastik.toml supply_sweep --corner slow_cold`, its raw
files then read by measure::oscillation) gave the same 83.2 and 85.3 %/V, but its low-range runs at 1.2 V and 1.8 V
spread their full cycles by 120 %, so OUT had extra or missed edges there, and the low-range figure rests on those two
runs. Its high-range runs spread by 2.7 % or less, and its low-range runs at the other supplies by 0.7 % or less. On the design of ab233d3, decks of the same sweep run outside CI
(commands of tools/supply_sweep.tcl on that CI run's netlist, read the same way) gave 0.1320 Hz at 0.6 V and
0.2679 Hz at 1.8 V in the high range, 79 %/V from those two and 0.5 V, and in the low range 0.01804 Hz at 0.6 V and
0.03129 Hz at 1.8 V, 57 %/V from those two and 0.5 V and 0.8 V; its low-range run at 1.2 V spread by 147 %, and
the runs at 1.0 V and 1.5 V and the high range from 0.8 V to 1.5 V were not run to the end.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Result
   * - 1
     - Second rework, built into the macro: holder on a clamped node, pfet hold switches, sensor input stack equal to
       the G4 load
     - 122 %/V and 151 %/V in the clean-clone CI run of db71380, read high by ringing at single sweep points. With
       gear integration and a converging operating point, 83.2 %/V and 85.3 %/V on the drawn macro.
   * - 2
     - Four pfets at the sensor output with their drains on vss and their wells on the output, to cancel the
       pull-ups' drain leakage (schematic, DC run at slow_cold, 1.8 V)
     - The trip stayed at 0.447 V.
   * - 3
     - An nfet with its gate on vdd above the sensor's input stack (same run)
     - The output 0.1 V under the trip rose from 0.95 V to 1.18 V at 1.2 V, and was unchanged at 1.8 V.
   * - 4
     - Six-high nfet stacks in the sensor and in the G4 load (dls_latch bench, schematic)
     - dV at 1.8 V was 9.5 mV (12 mV before), and I_DLS at 1.8 V still fell to half of its value at 0.5 V.
   * - 5
     - Two zero-bias pfets in series, each on a well at its own source, in every holder unit and sensor pull-up
       (dls_latch and dls_hyst benches, schematic)
     - The dV spread fell to 2.7 % at typical and 8.7 % at fast_hot, but at slow_cold the sensor output no longer rose
       (at most 0.12 V with the input 0.1 V under the trip).

Attempts 2 to 5 were not built into the macro, because none held every corner. The cause is common to the holder,
the sensor pull-up and the hold switches, so the mend is a new level scheme in which no pfet drain at zero gate bias,
or with its gate at vdd, sits more than about half the supply from its well. That scheme must also mend the matching
of the levels (below), so the two rows are left for it together.

Period mismatch
^^^^^^^^^^^^^^^

Three attempts are recorded under Matching above. The first cut gave 0.40 over the 17 of 30 samples that gave a
period. The first rework gave 0.42 over 28 of 30, and the second rework gives no figure, because 4 of the 30
samples have a held level under their own trip and never toggle, and 7 more stall once the bench closes each sample's
loop (0.38 over the 19 that give a period). The level scheme is the limit, since each level
carries about 30 mV of sigma from its four-high stack of 0.42/0.15 nfets against a dV near 90 mV.

Loop edges
^^^^^^^^^^

The loop_rise_share and loop_fall_share rows hold each loop edge under 3 % of the high-range half-period. On the
extracted macro the edges take 11.8 % to 16.5 % at typical and fast_hot and up to 47.7 % at slow_cold, 1.8 V
(loop_delay bench, CI run of commit ab233d3). At fast_hot, 0.5 V the deck gives no value: sb passes 0.2 V before b
crosses the static trip that the deck reads. The first rework gave 8.0 % to 47.0 % on the schematics. The edge is
set by the sensor's four zero-bias pull-ups and the first G2 gate, and halving the footer (second rework) halved its
share of the half-period at the cost of a longer period. The range ratio holds over the supply and temperature
only through the bank's correction of about 1.0 C_H, which is sized for this delay on the extracted macro (range
see Range ratio over supply and temperature).

Node capacitance
^^^^^^^^^^^^^^^^

The schematics give 8.6 fF to 12.7 fF on a and b, but the drawn macro gives 40 fF to 43 fF in the high range and
84 fF to 88 fF in the low range (node_capacitance bench), against 30 fF. The range bank adds its plate wiring to vss
and, in the high range, the coupling of a and b to the floating switched plates. The extracted netlist of the macro
(CI run of b50b57f) gives these capacitances of a, and b is alike:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Between a and
     - Capacitance
     - Counts in C_p
   * - vss (plates and wiring of a)
     - 16.6 fF
     - in both ranges
   * - top plate of the a-side switched units
     - 15.3 fF
     - high range through the floating plates, low range wholly
   * - that top plate and vss
     - 15.6 fF
     - low range
   * - bottom plate of the b-side switched units and vss
     - 39.4 fF
     - low range
   * - latch, sensor and switch devices
     - about 10 fF
     - in both ranges

In the low range the bottom plates of the switched units join a and b through their switches, and their 39 fF to
42 fF to vss alone is over the 30 fF of the row. Every unit has one plate on metal 3 over the substrate, so a bank of
cap_mim_m3_1 units switched onto a and b carries this whatever its wiring, and the low-range part of the row is out
of reach by construction. It counts against a C_L of 3.04 pF at typical (range_bank bench), where it lengthens the
low-range period by about 1.4 %. In the high range the coupling of a to its own side's switched top plate (15.3 fF, from plates
and tracks placed side by side) and a's wiring to vss are what a new bank layout could cut. No layout change has been
tried yet.

Footer area
^^^^^^^^^^^

Each footer has 0.67 um2 of gate (eight 0.42/0.2 units) against the budget of 16 um2 a side. At 0.6 V and typical
the eight units carry 1.27 pA (dls_latch bench), about 0.16 pA a unit. Sixteen square micrometres of the same device
would carry about 24 times as much. The capacitor would then have to grow about twelve times to keep the low range
near 2.5 Hz, far past the area stretch, and the holder that sources the same current would take the fast_hot supply
current past its 20 nA limit. A pfet of 0.25 um or longer at zero gate bias passes only junction leakage and drain
leakage, so a longer channel does not buy the area either. The footer is not the largest term of the period spread
(I_DLS spreads by 0.14 a side, dV by about 0.5), so the budget is left unmet.
