.subckt range_bank a b range vdd vss

* unit sizes
* One half of C_H is 151 fF at typical.
.param unit_side = 8.5
* The correction halves add about 1.0 C_H to the low range (range_bank bench, extracted), against
* the loop delay and the node capacitance of the drawn macro. Their side centres the range ratio
* of the extracted macro between 0.5 V and 1.8 V and between 0 C and 70 C.
.param correction_side = 7.9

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
xsw_a_top_p a gate_p top_a peak sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the 0.2 um bin leaks four times more from a at 0.1 V with the gate at 1.8 V on ss
xsw_b_bottom_n b gate_n bottom_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xsw_a_top_n
xsw_b_bottom_p b gate_p bottom_a peak sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xsw_a_top_p

xsw_b_top_n b gate_n top_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xsw_a_top_n
xsw_b_top_p b gate_p top_b peak sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xsw_a_top_p
xsw_a_bottom_n a gate_n bottom_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xsw_a_top_n
xsw_a_bottom_p a gate_p bottom_b peak sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xsw_a_top_p

* peak of a and b, for the switch wells
xpeak_a peak peak a peak sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.5 leaks back into a far less than a 0.2 um pfet at zero bias
xpeak_b peak peak b peak sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xpeak_a

* range buffers
* They are static, because a dls stage pulls up with femtoamperes on ss at 0 C and 0.5 V, and
* the gmin of the macro deck alone then holds gate_n near 0.23 V.
xup1 gate_n range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdown1 gate_n range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little with gate_n high at ff
xup2 gate_p gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdown2 gate_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xdown1

.ends range_bank
