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

RESULTS_TABLE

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

CI_TIME

## Documents

doc/design_review.rst holds the review table of the plan and its follow-up. doc/design_notes.rst holds each design
failure met, with its cause and fix.
