# rastik

Rastik is an always-on wake-up timer IP for a duty-cycled SKY130 radio SoC. It is a relaxation oscillator built from
dynamic leakage suppression (DLS) gates, after "A Sub-Leakage pW-Power Hz-Range Relaxation Oscillator Operating with
0.3V-1.8V Unregulated Supply" (Aiello, Crovetto and Alioto, VLSI Symposium 2018). The super-cutoff current of a DLS
footer discharges a MIM capacitor, so the period is about 4C(V_AB,H - V_DLS,L)/I_DLS. The macro runs from its supply
pin with no regulator, bias generator or trim, and a pin selects one of two ranges eight times apart.

Every block is hand-written SPICE on the kit's transistors. The blocks were reworked from the first cut so that the
held level V_AB,H and the sensor trip V_DLS,L are set by the same pair of devices (zero-bias 0.42/0.2 pfets against
four-high stacks of 0.42/0.15 nfets), so that corner and supply move both alike. The range bank is drawn, extracted and
signed off on its own. The other blocks are simulated as schematics with estimated wire loads, and the macro is not
drawn yet. The behavioural model and the datasheet are not built. Rows still missed are in Results and in
signoff/pending.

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
| G3/G4 latch | `spice/dls_latch.spice`, `dls_latch ra rb a b ha hb vdd vss` | Each side has a footer of sixteen zero-bias 0.42/0.2 pfets on their own well, switched at vss by ra (rb), a holder of 72 zero-bias 0.42/0.2 pfets switched by two 4/0.15 nfets, a G4 load of four stacked 0.42/0.15 nfets gated by the node, and a limited inverter that makes the hold signal ha = not ra (hb = not rb). |
| G1 sensor | `spice/dls_hyst.spice`, `dls_hyst in out vdd vss` | four zero-bias 0.42/0.2 pfets against a four-high stack of 0.42/0.15 nfets gated by the node |
| G2 output latch | `spice/out_latch.spice`, `out_latch sa sb ra rb en vdd vss` | NOR latch, ra = not (sa or rb), rb = not ((sb or ra) and en), each pull-up network limited by one zero-bias 1/0.15 pfet, pull-downs not limited |
| Output drive | `spice/out_drive.spice`, `out_drive in out vdd vss` | three inverters from rb to OUT, each pull-down limited by a stack of long nfets, the first with a feedback pfet for hysteresis |
| Range bank | `spice/range_bank.spice`, `range_bank a b range vdd vss`, drawn by `layout/range_bank.tcl` | C_H of 300 fF fixed, 7 C_H and a correction switched by transmission gates that static inverters on RANGE drive, every unit split in mirrored halves, MIM units in a common-centroid array with dummies |
| Top level | `spice/rastik.spice`, `rastik enable range out vdd vss` | the block instances and the estimated wire loads |

| Pin | Function |
|---|---|
| VDD, VSS | supply, 0.5 V to 1.8 V unregulated |
| ENABLE | high runs the oscillator, low presets it with OUT low |
| RANGE | low selects the low range, high the high range |
| OUT | full-swing output, rated for one sky130_fd_sc_hd__inv_1 |

## Results

Figures are from transistor-level schematics with estimated wire loads, except the range bank's own configuration,
which runs on its extracted layout. The supply current includes the leakage of the inverter load. Rows marked open
stand in signoff/pending with their reasons.

Run: `make signoff` (`signoff run` on signoff/range_bank.toml, SIGNOFF PASS, then on signoff/rastik.toml, SIGNOFF FAIL
before the pending list and SIGNOFF OPEN with it) on the netlists of this revision. Its spec check took 1801 s, most of
it the slow_cold osc run, which ends at the 30-minute time-out.

| Row | Limit | Typical (tt, 0.6 V, 27 C) | slow_cold (ss, 0.5 V, 0 C) | fast_hot (ff, 1.8 V, 70 C) | State |
|---|---|---|---|---|---|
| oscillates_typical | at least 4 cycles | 6 (low), 47 (high) | | | met |
| oscillates | at least 4 cycles | 6, 47 | time-out | 5, 52 | open |
| freq_low_typical | 1 Hz to 10 Hz | 3.28 Hz | | | met |
| range_ratio | 7.2 to 8.8 | 6.95 | time-out | 7.23 | open |
| idd_typical | at most 200 pA | 15.3 pA | | | met |
| idd_fast_hot | at most 20 nA | | | 62.9 nA | open |
| supply_sensitivity | at most 30 %/V | erratic, OUT runts at some toggles | points fail | erratic | open |
| duty_cycle | 40 % to 60 % | 50.2 %, 51.2 % | time-out | 50.4 %, 51.2 % | open |
| startup | at most 2 periods | 0.00 (first OUT edge at ENABLE) | time-out | 1.87, 1.51 | open |
| period_mismatch | sigma/mean at most 0.15 | 0.42 over 28 of 30 samples | | | open |
| model_agreement | at most 10 % | model not built | | | open |
| powerup (own row) | at least 4 cycles | 6 | 6 | 0 | open |
| idd_typical_stretch | at most 100 pA | 15.3 pA | | | stretch, met |
| supply_sensitivity_stretch | at most 10 %/V | as above | | | stretch |
| area | stretch, 10,000 um2 | macro not drawn; range bank 7,701 um2 | | | stretch |

Block rows of the project's own, from the same run:

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| latch_dv_spread | dV spread 0.5 V to 1.8 V at most 30 % | 21.6 % | see dls_latch bench | 144 % | open |
| sensor_rails | output within 10 % of the rails | 1.5 % | 69 % | 1.2 % | open |
| output_latch_bistable | at most 10 % from the rails | 0.06 % | 0.29 % | 0.07 % | met |
| drive_rise_fast_hot, drive_fall_fast_hot | at most 10 ns | | | 0.17 ns, 0.85 ns | met |
| drive_edge_charge | at most 0.5 pC | | | 3.56 pC | open |
| drive_rails (0.5 V and 1.8 V) | at most 0.05 V | 7 uV | 10 uV | 87 uV | met |

The dls_latch bench (typical) gives I_DLS of 2.56 pA from 0.5 V to 1.8 V within 0.5 %, V_AB,H of 0.319, 0.338, 0.361
and 0.389 V and V_DLS,L of 0.247, 0.250, 0.270 and 0.316 V at 0.5, 0.6, 1.2 and 1.8 V. At fast_hot I_DLS is 330 pA
and at slow_cold 29 fA. The range bank's configuration gives C_H of 308 fF (typical), 350 fF (slow_cold) and 270 fF
(fast_hot) and a low over high capacitance ratio of 8.29 on its extracted layout, with zero DRC errors and an LVS
match.

The osc bench at typical (`make`) gives the waveforms below: OUT of both macros after ENABLE, and their supply
currents as 50 ms means.

![osc bench at typical](doc/osc_typical.png)

## Use

    make          # osc bench at typical: its figures, and build/osc_typical.png of OUT and the supply current
    make layout   # build/gds/range_bank.gds from layout/range_bank.tcl (never committed)
    make test     # pytest tests of the measurement, the layout, then signoff run on every configuration in signoff/, then signoff/pending

`make plots` copies the osc plot and the range bank's layout picture into doc/ after `make`; the committed
doc/osc_typical.png and doc/range_bank_layout.png were made that way.

![range bank layout](doc/range_bank_layout.png)

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending. |
| ngspice 45 | every simulation, one thread a run |
| SKY130 kit (sky130A) under $PDK_ROOT | device models, Magic's device generators and the sky130_fd_sc_hd cells used as drivers and load |
| Magic | layout/range_bank.tcl, in batch |
| KLayout's Python module ($PYTHON_EXE) | the layout picture (tools/layout_png.py) |
| tclsh 8.6 | measurement (tools/measure.tcl) and the command benches |
| python3 with pytest | tests of the measurement; matplotlib for `make` only |
| make | the commands above |

.ci/run installs make, Tcl and pytest, checks that ngspice, Magic and signoff are present, and
runs `make test`.

A clean clone's .ci/run took 1810 s on this 8-core machine, with the verdict SIGNOFF OPEN (every failure on the
pending list), most of it the slow_cold osc run, which ends at its 30-minute time-out. The aim is 30 minutes.

## Documents

doc/design_review.rst holds the review tables of the plan, of the first cut and of the rework, with the test or run that covers each
finding. doc/design_notes.rst holds each design failure met, with its cause and fix.
