Design notes
============

Each entry is a design failure met while the first cut was built, with its cause and the fix. Figures are from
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

Open
----

The first cut oscillates at typical from 0.5 V to 1.2 V only. At 1.5 V and 1.8 V, and so at fast_hot, it does not
start, and at slow_cold it stops after the first OUT edge. Under mismatch some samples stall, and the discharge current
of the 0.2 um footers varies by a factor of two. These are listed in signoff/pending.
