.subckt range_bank a b range vdd vss

* unit sizes
* One half of C_H is 151 fF at typical.
.param unit_side = 8.5
* The correction halves add about C_H / 8 to the low range. Their side is set from the macro's
* measured range ratio.
.param correction_side = 2.9
* hold capacitor of the switch pfet gate, about 50 fF
.param hold_side = 4.8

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
xcorrection_a top_a bottom_a sky130_fd_pr__cap_mim_m3_1 w={correction_side} l={correction_side}

* switched halves, top plate toward b
xunit_b1 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b2 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b3 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b4 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b5 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b6 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xunit_b7 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcorrection_b top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w={correction_side} l={correction_side}

* transmission gates
* The switch pfets sit in a well held at the peak of a and b. With the well on vdd, gate-induced
* and junction leakage at 1.8 V would reach several percent of the discharge current at ss. A
* well on a or b alone lets the floating plates of the high range forward-bias into it.
xsw_a_top_n a gate_n top_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.35 conducts near vss on ss better than 0.15
xsw_a_top_p a gate_p top_a peak sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.2 trades mid-rail conduction on ss against leakage at zero gate bias on ff
xsw_b_bottom_n b gate_n bottom_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xsw_a_top_n
xsw_b_bottom_p b gate_p bottom_a peak sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xsw_a_top_p

xsw_b_top_n b gate_n top_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xsw_a_top_n
xsw_b_top_p b gate_p top_b peak sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xsw_a_top_p
xsw_a_bottom_n a gate_n bottom_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xsw_a_top_n
xsw_a_bottom_p a gate_p bottom_b peak sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xsw_a_top_p

* peak of a and b, for the switch wells and gate
xpeak_a peak peak a peak sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.5 leaks back into a far less than a 0.2 um pfet at zero bias
xpeak_b peak peak b peak sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xpeak_a

* switch pfet gate, the higher of the buffer level and the held peak
* a and b reach 0.6 V with the supply at 0.5 V, above any buffer level, and an off pfet with its
* gate below its source would couple the switched halves. The gate therefore also follows the
* peak through a diode. The hold capacitor keeps it from following a falling node through the
* switch pfets' own gate capacitance.
xlift lift gate_n peak peak sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, draws little from peak in the low range at 0.5 V
xrise gate_p gate_p lift gate_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shorter than xclamp, so the held peak wins over the buffer level
xclamp gate_p gate_p buffer_p gate_p sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four times xrise's length, so it loads the held peak less
xsink gate_p gate_n sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsink_foot vss gate_p sink sink sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps the sink in super cut-off
xhold gate_p vss sky130_fd_pr__cap_mim_m3_1 w={hold_side} l={hold_side}

* dls buffer, first stage drives the nfet gates
xhead1 vdd gate_n head1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds gate_n within 35 mV of vdd at 0.5 V on tt and ss, 1/0.15 gives 0.29 V
xup1 gate_n range head1 head1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, well on its source to keep gate-induced leakage off gate_n
xdown1 gate_n range foot1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xfoot1 vss gate_n foot1 foot1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* dls buffer, second stage
xhead2 vdd buffer_p head2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xhead1, body effect caps the level near 1.1 V at 1.8 V
xup2 buffer_p gate_n head2 head2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xdown2 buffer_p gate_n foot2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xfoot2 vss buffer_p foot2 foot2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

.ends range_bank
