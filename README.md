# rastik

Rastik is an always-on wake-up timer IP for a duty-cycled SKY130 radio SoC. It is a relaxation oscillator built from
dynamic leakage suppression (DLS) gates, after "A Sub-Leakage pW-Power Hz-Range Relaxation Oscillator Operating with
0.3V-1.8V Unregulated Supply" (Aiello, Crovetto and Alioto, VLSI Symposium 2018). The super-cutoff current of a DLS
footer discharges a MIM capacitor, so the period is about 4C(V_AB,H - V_DLS,L)/I_DLS. The macro runs from its supply
pin with no regulator, bias generator or trim, and a pin selects one of two ranges eight times apart.

Every block is hand-written SPICE on the kit's transistors. The held level V_AB,H and the sensor trip V_DLS,L are
set by the same pair of devices (zero-bias 0.42/0.2 pfets against four-high stacks of 0.42/0.15 nfets), so that corner
and supply move both alike. Each of the five blocks is drawn by a Magic script and signed off extracted on its own,
and layout/rastik.tcl assembles them into the macro, whose extracted netlist carries every row of the macro in
signoff/rastik.toml. The block benches and the mismatch run use the blocks' schematics. The mismatch bench runs two
decks a sample: one measures I_DLS, V_AB,H and V_DLS,L of each side and C, and one closes the same sample's blocks into
the loop and measures each side's loop delay. model/rastik.sv is a timed real-number SystemVerilog model of the macro,
whose parameters the model bench measures at each corner and whose period it compares with the extracted macro's.
The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the macro's figures at the three corners, its supply
and temperature curves, and noise and jitter estimates. Rows still missed are in Results and in signoff/pending.

## Block diagram

```
                      ENABLE
                        |
          +-------------+--------------+
          |                            |
    +-----v------+   ra, rb      +-----v------+  rb  +-------+  OUT  +-------+
    | G3/G4 DLS  |<--------------| G2 output  |----->| drive |------>| inv_1 |
    | latch      |               | latch      |      +-------+       | load  |
    +--+------+--+               +--^------^--+                      +-------+
       |A     |B                    |sa    |sb
       |      |                 +---+--+ +-+----+
       +------)---------------->| G1a  | | G1b  |<--+
       |      |                 +------+ +------+   |
       |      +-------------------------------------+
    +--+------+--+
    | range bank |<-- RANGE
    +------------+
```

| Block | File and ports | Contents |
|---|---|---|
| G3/G4 latch | `spice/dls_latch.spice`, `dls_latch ra rb en a b vdd vss`, drawn by `layout/dls_latch.tcl` | Each side has a footer of eight zero-bias 0.42/0.2 pfets on a well at the node, switched at vss by ra (rb), a holder of 72 zero-bias 0.42/0.2 pfets and a G4 load of four stacked 0.42/0.15 nfets on the holder node k, which is therefore clamped at V_AB,H at all times, and a 0.42/0.25 pfet hold switch from k to the node, gated by ra (rb) and on a well at k. ENABLE low holds b and stops its discharge, and side a carries matching devices. |
| G1 sensor | `spice/dls_hyst.spice`, `dls_hyst in out vdd vss`, drawn by `layout/dls_hyst.tcl` | four zero-bias 0.42/0.2 pfets against a four-high stack of 0.42/0.15 nfets gated by the node, placed on the output latch's inputs |
| G2 output latch | `spice/out_latch.spice`, `out_latch sa sb ra rb en vdd vss`, drawn by `layout/out_latch.tcl` | NOR latch, ra = not (sa or rb), rb = not ((sb or ra) and en), each pull-up network limited by four zero-bias 1/0.15 pfets, pull-downs not limited, 0.5 um enable nfet |
| Output drive | `spice/out_drive.spice`, `out_drive in out vdd vss`, drawn by `layout/out_drive.tcl` | a starved first stage on rb with 16 um of zero-bias pfets up and 32 um down, a Schmitt trigger whose every path to vss runs through 32 long nfets in series and which shorts the first stage's limiters once it switches, and an output inverter limited by 4 long nfets |
| Range bank | `spice/range_bank.spice`, `range_bank a b range vdd vss`, drawn by `layout/range_bank.tcl` | C_H of 300 fF fixed, 7 C_H and a correction of about 1.0 C_H switched by transmission gates that static inverters on RANGE drive, every unit split in mirrored halves, MIM units in a common-centroid array with dummies |
| Top level | `spice/rastik.spice`, `rastik enable range out vdd vss`, drawn by `layout/rastik.tcl` | the block instances |

| Pin | Function |
|---|---|
| VDD, VSS | supply, 0.5 V to 1.8 V unregulated |
| ENABLE | high runs the oscillator, low presets it with OUT low |
| RANGE | low selects the low range, high the high range |
| OUT | full-swing output, rated for one sky130_fd_sc_hd__inv_1 |

## Results

Figures are from the clean-clone run of .ci/run on commit ab233d3 on 2026-12-25 (`make` and `make test`, 4,009 s, SIGNOFF PASS for each drawn
block and for the drawn macro in signoff/macro.toml, SIGNOFF OPEN for signoff/rastik.toml, with its two planted faults caught). The rows of the
specification and powerup, loop_rise_share, loop_fall_share and node_capacitance run on the drawn macro's extracted
netlist. The other block rows and the mismatch run use the blocks' schematics. The supply current includes the
leakage of the inverter load. Rows marked open stand in signoff/pending with their reasons.

| Row | Limit | Typical (tt, 0.6 V, 27 C) | slow_cold (ss, 0.5 V, 0 C) | fast_hot (ff, 1.8 V, 70 C) | Netlist | State |
|---|---|---|---|---|---|---|
| oscillates_typical | at least 4 cycles | 6 in each range | | | extracted | met |
| oscillates | at least 4 cycles | 6 | 6 | 6 | extracted | met |
| freq_low_typical | 1 Hz to 10 Hz | 1.33 Hz | | | extracted | met |
| range_ratio | 7.2 to 8.8 | 7.42 | 7.30 | 7.63 | extracted | met |
| range_ratio_supply (own row, 0.5 V to 1.8 V, gmin 1e-17) | 7.2 to 8.8 | 7.39 to 8.26 | not built | 7.27 to 7.66 | extracted | met at typical and fast_hot |
| range_ratio_cold (own row, 1.8 V, 0 C, gmin 1e-17) | 7.2 to 8.8 | 8.63 (tt) | 8.71 (ss) | 8.35 (ff) | extracted | met |
| idd_typical | at most 200 pA | 27.1 pA | | | extracted | met |
| idd_fast_hot | at most 20 nA | | | 10.5 nA | extracted | met |
| supply_sensitivity | at most 30 %/V | 3.8 %/V (low), 12.6 %/V (high) | not measured in CI: the sweep did not finish in 60 minutes; 57 %/V, 79 %/V from decks of the sweep at some supplies outside CI (design notes); 83.2 %/V, 85.3 %/V on b50b57f | 3.4 %/V, 2.8 %/V | extracted | open at slow_cold |
| duty_cycle | 40 % to 60 % | 50.0 %, 50.3 % | 50.0 %, 50.5 % | 50.0 %, 50.4 % | extracted | met |
| startup | at most 2 periods | 0.27, 0.28 | 0.27, 0.29 | 0.27, 0.28 | extracted | met |
| period_mismatch | sigma/mean at most 0.15 | 11 of 30 samples give no period (4 have a held level under their trip, 7 stall in the chain deck); 0.38 over the other 19 | | | schematic | open |
| model_agreement (low, high range) | at most 10 % | 0.8 %, 2.8 % | 0.7 %, 3.8 % | 1.9 %, 2.7 % | model against extracted | met |
| powerup (own row) | at least 4 cycles | 6 | 6 | 27 | extracted | met |
| loop_rise_share, loop_fall_share (own rows, at 0.5 V and 1.8 V) | at most 3 % | 11.8 % to 16.5 % | 14.3 % to 47.7 % | 11.8 %, 12.2 % at 1.8 V; no value at 0.5 V | extracted | open |
| node_capacitance (own row) | at most 30 fF | 84.1 fF | 83.2 fF | 87.4 fF | extracted | open |
| idd_typical_stretch | at most 100 pA | 27.1 pA | | | extracted | stretch, met |
| supply_sensitivity_stretch | at most 10 %/V | 12.6 %/V | not measured | 3.4 %/V | extracted | stretch |
| area | stretch, 10,000 um2 | 11,256 um2 (signoff/macro.toml) | | | drawn | stretch |

At slow_cold the low range stays within 1 % from 0.5 V to 0.8 V, and from 0.6 V to 1.8 V the frequency rises by 73 %
(low range) and 103 % (high range) (decks of the supply sweep run outside CI on the design of ab233d3, design notes); in the run
above the sweep ran out of its 60 minutes at 1.0 V. The range
ratio over the supply at slow_cold is not built (signoff/pending). The node capacitance of a and b is 41 fF to 45 fF
in the high range and 82 fF to 87 fF in the low range, where the switched plates' wiring to vss joins a and b.

Block rows of the project's own, on the blocks' schematics:

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| latch_dv_spread | dV spread 0.5 V to 1.8 V at most 30 % | 21.3 % | 84.1 % | 5.6 % | open |
| latch_dv_min | smallest dV, 0.5 V to 1.8 V, at least 5 mV | 73.6 mV | 11.7 mV | 105.0 mV | met |
| sensor_rails | output within 10 % of the rails | 1.5 % | 69.5 % | 1.2 % | open |
| output_latch_bistable | at most 10 % from the rails | 0.015 % | 0.069 % | 0.018 % | met |
| drive_rise_fast_hot, drive_fall_fast_hot | at most 10 ns | | | 3.1 ns, 1.9 ns | met |
| drive_edge_charge | at most 0.5 pC | | | 0.48 pC | met |
| drive_rails (0.5 V and 1.8 V) | at most 0.05 V | 0.04 mV | 0.01 mV | 2.3 mV | met |

The drawn blocks and the macro, each signed off on its extracted layout with zero DRC errors and an LVS match
(`signoff run signoff/CELL.toml`, SIGNOFF PASS):

| Cell | Area | Row on the extracted layout |
|---|---|---|
| dls_latch | 515 um2 | held level at 0.6 V of 0.342 V (typical), 0.349 V (slow_cold), 0.402 V (fast_hot) |
| dls_hyst | 19 um2 | output within 0.9 % of the rails around its trip at every corner |
| out_latch | 351 um2 | bistable within 0.07 % at every corner |
| out_drive | 1,046 um2 | inner nodes and OUT within 0.2 mV of their rails at every corner |
| range_bank | 8,100 um2 | C_H of 308 fF (typical), 350 fF (slow_cold), 270 fF (fast_hot) |
| rastik (signoff/macro.toml) | 11,256 um2 | duty cycle of the first high-range cycle 50.4 %, 51.0 %, 50.4 % |

Three planted faults are [[fault]] entries, each a patch in tests/faults that the faults check applies to a copy: a
G2 limiter put on the pull-down network too, caught by output_latch_bistable; the G4 load of side a drawn with 4 um
nfets instead of 0.42 um, which pulls V_AB,H, a parameter of the model, down by 0.21 V and is caught by latch_dv_min;
and a range-bank switch well strapped to vdd in the layout script, caught by the bank's LVS.

The osc bench at typical (`make`) gives the waveforms below on the extracted macro: OUT of each range's run after
ENABLE, and the supply current as 50 ms means.

![osc bench at typical](doc/osc_typical.png)

## Use

    make          # osc bench at typical: its figures, and build/osc_typical.png of OUT and the supply current
    make layout   # build/gds/*.gds of the drawn blocks and the macro from layout/*.tcl (never committed)
    make crossings  # the block benches at the crossings of the corners, outside CI (doc/corner_crossings.rst)
    make test     # pytest tests of the measurement, the model's testbench in Icarus, the layout, then signoff run on every configuration in signoff/, the spread of each term of the period equation over the mismatch samples (tools/mismatch_terms.tcl), then signoff/pending
    make model-test  # the behavioural model's self-checking testbench alone
    make records  # the records too long for CI into doc/records: drift (make drift), supply (make supply-record), noise (make noise-record)

`make plots` copies the osc plot and the macro's layout picture into doc/ after `make`, and draws the datasheet's
curves (doc/freq_vdd.png, doc/idd_vdd.png, doc/drift.png) from doc/records. The committed pictures were made that way
on commit 9ae2abc, whose circuits are those of ab233d3. The drift and noise records are from that commit; the supply
records behind doc/freq_vdd.png and doc/idd_vdd.png are from commit 6911cc9, an earlier design with the sensors
placed away from the output latch and a range correction of about 1.9 C_H, and were not run again.

![macro layout](doc/rastik_layout.png)

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending. |
| ngspice 45 | every simulation, one thread a run |
| SKY130 kit (sky130A) under $PDK_ROOT | device models, Magic's device generators and the sky130_fd_sc_hd cells used as drivers and load |
| Magic | the layout scripts in layout/, in batch |
| Icarus Verilog 13 (iverilog, vvp) | the behavioural model, its testbench (`make model-test`) and the model bench |
| KLayout's Python module ($PYTHON_EXE) | the layout picture (tools/layout_png.py) |
| tclsh 8.6 | measurement (tools/measure.tcl) and the command benches |
| python3 with pytest and matplotlib | tests of the measurement, and the plot of `make`; both pinned in requirements.txt, which make installs |
| make | the commands above |

.ci/run installs make and Tcl, checks that ngspice, Magic, Icarus Verilog and signoff are present, and runs the main job `make`
and then `make test`. Both make targets install the pinned Python packages first. Magic's output from the layout
scripts goes to build/logs/, and is printed only when a script fails.

A clean clone's .ci/run of commit ab233d3 took 4,009 s on this 8-core machine. The osc bench runs each range as a
deck of its own, and the longest benches are the supply sweep at slow_cold, the ratio_point bench's 17 points of
four runs each at gmin 1e-17, and the mismatch bench's 30 samples of two decks each. The supply sweep runs four of
its points at once (tools/supply_sweep.tcl); in that run its slow_cold low-range points took 7 minutes at 0.5 V and
0.6 V and 32 minutes at 0.8 V, and the point at 1.0 V had not finished when the bench's 60 minutes ran out. The model bench takes about 7 minutes at
slow_cold, most of it in the macro's own runs, and the faults check reruns the rows latch_dv_min and
output_latch_bistable at every corner.

## Documents

doc/datasheet.rst is the macro's datasheet. doc/records holds the records too long for CI, each with the commit that
made it. doc/design_review.rst holds the review tables of the plan, of the first cut, of the rework and of the drawn macro, with the test or run that covers each
finding. doc/design_notes.rst holds each design failure met, with its cause and fix.
