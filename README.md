# rastik

Rastik is an always-on wake-up timer IP for a duty-cycled SKY130 radio SoC. It is a relaxation oscillator built from
dynamic leakage suppression (DLS) gates, after "A Sub-Leakage pW-Power Hz-Range Relaxation Oscillator Operating with
0.3V-1.8V Unregulated Supply" (Aiello, Crovetto and Alioto, VLSI Symposium 2018). The super-cutoff current of a DLS
footer discharges a MIM capacitor, so the period is about 4C(V_AB,H - V_DLS,L)/I_DLS. The macro runs from its supply
pin with no regulator, bias generator or trim, and a pin selects one of two ranges eight times apart.

This is the first cut: every block is hand-written SPICE on the kit's transistors, simulated as a schematic with
estimated wire loads. It oscillates at the typical corner in both ranges. The layout, the behavioural model and the
datasheet are not built yet, and several rows are still open (see Results and signoff/pending).

## Block diagram

```
                      ENABLE
                        |
          +-------------+--------------+
          |                            |
    +-----v------+   ra, rb      +-----v------+   OUT   +-------+
    | G3/G4 DLS  |<--------------| G2 output  |-------->| inv_1 |
    | latch      |               | latch      |         | load  |
    +--+------+--+               +--^------^--+         +-------+
       |A     |B                    |sa    |sb
       |      |                 +---+--+ +-+----+
       +------)---------------->| G1a  | | G1b  |<--+
       |      |                 +------+ +------+   |
       |      +-------------------------------------+
    +--+------+--+        (G1a is reset by rb, G1b by ra)
    | range bank |<-- RANGE
    +------------+
```

| Block | File and ports | Contents |
|---|---|---|
| G3/G4 latch | `spice/dls_latch.spice`, `dls_latch ra rb a b vdd vss` | G3a and G3b drive A and B: eight 4/0.15 headers hold a node, four 0.42/0.2 footers at zero gate bias discharge it. G4a and G4b are DLS inverters with input tied to output. |
| G1 sensor | `spice/dls_hyst.spice`, `dls_hyst in rst out vdd vss` | pull-up nfets at zero gate bias, input nfet, DLS footer for hysteresis, reset from the other side's drive |
| G2 output latch | `spice/out_latch.spice`, `out_latch sa sb ra rb out en vdd vss` | NOR and OAI latch whose networks end in pfets at zero gate bias, a snap latch set by ra and cleared by rb, one inverter into OUT |
| Range bank | `spice/range_bank.spice`, `range_bank a b range vdd vss` | C_H = 50 fF fixed, 7 C_H and a correction switched by transmission gates that a DLS buffer on RANGE drives, every unit split in mirrored halves |
| Top level | `spice/rastik.spice`, `rastik enable range out vdd vss` | the block instances and the estimated wire loads |

| Pin | Function |
|---|---|
| VDD, VSS | supply, 0.5 V to 1.8 V unregulated |
| ENABLE | high runs the oscillator, low presets it with OUT low |
| RANGE | low selects the low range, high the high range |
| OUT | full-swing output, rated for one sky130_fd_sc_hd__inv_1 |

## Results

Figures are from transistor-level schematics with estimated wire loads, and none is from an extracted layout. Each
names the run that made it. The supply current includes the leakage of the inverter load.

Run: `signoff run signoff/rastik.toml` (whole, SIGNOFF FAIL before the pending list, SIGNOFF OPEN with it), on the
schematics. Rows marked open stand in signoff/pending with their reasons.

| Row | Limit | Typical (tt, 0.6 V, 27 C) | slow_cold (ss, 0.5 V, 0 C) | fast_hot (ff, 1.8 V, 70 C) | State |
|---|---|---|---|---|---|
| oscillates_typical | at least 4 cycles | 6 (low), 56 (high) | | | met |
| oscillates | at least 4 cycles | 6, 56 | stops after 1 edge | does not start | open |
| freq_low_typical | 1 Hz to 10 Hz | 1.47 Hz | | | met |
| range_ratio | 7.2 to 8.8 | 8.08 | no value | no value | open |
| idd_typical | at most 200 pA | 4.4 pA | | | met |
| idd_fast_hot | at most 20 nA | | | no value | open |
| supply_sensitivity | at most 30 %/V | no value (stops above 1.2 V) | no value | no value | open |
| duty_cycle | 40 % to 60 % | 50.0 % to 50.9 % | no value | no value | open |
| startup | at most 2 periods | 0.004 (low), 0.03 (high) | no value | no value | open |
| period_mismatch | sigma/mean at most 0.15 | 13 of 30 samples stall | | | open |
| model_agreement | at most 10 % | model not built | | | open |
| powerup (own row) | at least 4 cycles | 6 | | 0 | open |
| sensor_reset_1v8 (own row) | at most 0.18 V | 0.030 V | 0.150 V | 0.011 V | met |
| idd_typical_stretch | at most 100 pA | 4.4 pA | | | stretch, met |
| supply_sensitivity_stretch | at most 10 %/V | no value | | | stretch |
| area | stretch, 10,000 um2 | no layout | | | stretch |

The osc bench at typical (`make`) gives the waveforms below: OUT of both macros after ENABLE, and their supply
currents as 50 ms means.

![osc bench at typical](doc/osc_typical.png)

Block figures, from `signoff sim signoff/rastik.toml BENCH --corner CORNER` on the schematics:

| Block bench | Figure | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| dls_latch | I_DLS with the node at 0.2 V | 0.66 pA | 7.8 fA | 85 pA |
| dls_latch | I_DLS at 1.8 V over I_DLS at 0.5 V | 1.003 | 0.990 | 1.014 |
| dls_latch | V_AB,H while sourcing I_DLS | 0.250 V | 0.276 V | 0.501 V |
| dls_hyst | trip level (output reaches 0.2 V), 0.5 V / 0.6 V supply | 0.146 / 0.161 V | 0.182 / 0.200 V | 0.090 / 0.109 V |
| range_bank | a-b capacitance, low / high range | 1148 / 55 fF | 1318 / 65 fF | 996 / 47 fF |
| range_bank | leakage of a in the high range | 11 fA | 0.4 fA | 1.0 pA |

## Use

    make          # osc bench at typical: its figures, and build/osc_typical.png of OUT and the supply current
    make test     # pytest tests of the measurement, then signoff run on every configuration in signoff/, then signoff/pending

`make plots` copies the plot into doc/ after `make`; the committed doc/osc_typical.png was made that way.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending. |
| ngspice 45 | every simulation, one thread a run |
| SKY130 kit (sky130A) under $PDK_ROOT | device models and the sky130_fd_sc_hd cells used as drivers and load |
| tclsh 8.6 | measurement (tools/measure.tcl) and the command benches |
| python3 with pytest | tests of the measurement; matplotlib for `make` only |
| make | the two commands |

.ci/run installs make, Tcl and pytest, checks that ngspice and signoff are present, and runs `make test`.

The whole `signoff run` took 748 s of its spec check on 8 cores in the last run here; the CI time of a clean clone's
.ci/run is given below.

A clean clone's .ci/run took 866 s on this 8-core machine, against an aim of 30 minutes; its verdict was SIGNOFF OPEN,
with every failure on the pending list.

## Documents

doc/design_review.rst holds the review table of the plan and its follow-up. doc/design_notes.rst holds each design
failure met, with its cause and fix.
