* range bank: C_H between a and b, plus 7 C_H and a correction switched across them in the low range

.subckt range_bank a b range vdd vss

* unit sizes
* side of one half of a C_H unit, 75 fF at tt
.param unit_side = 3.536
* side of one half of the correction unit, C_H / 16 at tt
.param trim_side = 13.2

* fixed C_H, two halves with the plates reversed
xfixed_a a b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xfixed_b b a sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}

* switched halves, top plate toward a
xunit_a1 top_a bottom_a sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_a2 top_a bottom_a sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_a3 top_a bottom_a sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_a4 top_a bottom_a sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_a5 top_a bottom_a sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_a6 top_a bottom_a sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_a7 top_a bottom_a sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xtrim_a1 top_a bottom_a sky130_fd_pr__cap_mim_m3_1 w={trim_side} l={trim_side}

* switched halves, top plate toward b
xunit_b1 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b2 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b3 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b4 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b5 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b6 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b7 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xtrim_b1 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={trim_side} l={trim_side}

* transmission gates
* The halves of one orientation share one gate on each side. Each switch diffusion leaks about
* 0.6 fA to its well or the substrate at tt, so a gate for every half would put tens of fA on a
* and b. 0.42/0.35 conducts best at 0.5 V among the sizes that leak only fA at zero gate bias
* (a 0.15 pfet leaks 2.6 pA, and a 0.15 nfet hardly conducts at 0.5 V on ss). One finger keeps
* the off leakage near 1 % of 1 pA at tt, at the cost of a lag of about 5 % of the low-range
* period at ff and 0.5 V.
xsw_a_top_n a gate_n top_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_a_top_p a gate_p top_a peak sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_b_bottom_n b gate_n bottom_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_b_bottom_p b gate_p bottom_a peak sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xsw_b_top_n b gate_n top_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_b_top_p b gate_p top_b peak sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_a_bottom_n a gate_n bottom_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_a_bottom_p a gate_p bottom_b peak sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* peak detector
* The switch pfets sit in a well held at the peak of a and b, not at vdd. With the well at vdd
* and the gate near 1 V, gate-induced drain leakage from the well puts about 1 fA into a or b
* at ss and 1.8 V, which is several percent of the discharge current there.
* 0.42/0.35 for the same strength per width as the switches
xpeak_a peak peak a peak sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpeak_b peak peak b peak sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dls buffer, first stage drives the nfet gates
* The high level is the zero-bias header current, reduced by the body effect, against the
* junction leakage on gate_n. 4/0.15 holds gate_n within 35 mV of vdd at 0.5 V on tt and ss
* (1/0.15 gives 0.29 V), and the body effect limits it to 1.0 V to 1.1 V at 1.8 V.
xhead1 vdd gate_n head1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Minimum pull-up. Its well is on its own source, because with the well at vdd its gate-induced
* leakage at 1.8 V outruns the footer at ss and turns the nfet switches on in the high range.
xup1 gate_n range head1 head1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pull-down and footer
xdown1 gate_n range foot1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot1 vss gate_n foot1 foot1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dls buffer, second stage drives the pfet gates, sized as the first
* Its high level stays at 1.0 V to 1.2 V at 1.8 V, which keeps gate-induced leakage of the
* switch pfets out of a and b.
xhead2 vdd gate_p head2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2 gate_p gate_n head2 head2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdown2 gate_p gate_n foot2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot2 vss gate_p foot2 foot2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends range_bank
