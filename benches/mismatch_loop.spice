* loop of one mismatch sample on one high-range unit, written into the sample's deck by the mismatch bench
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.param ten=1e6

* the four blocks in the same order as the levels deck
xlatch ra rb a b vdd 0 dls_latch
xsensea a rb sa vdd 0 dls_hyst
xsenseb b ra sb vdd 0 dls_hyst
xoutput sa sb ra rb out enable vdd 0 out_latch

* one C_H unit in place of the bank, and the macro's estimated wire loads
xunit a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwa a 0 3f
cwb b 0 3f

vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
ven enable_in 0 pwl(0 0 {ten} 0 {ten+10u} {vdd})
xbufen enable_in 0 0 vdd_drive vdd_drive enable sky130_fd_sc_hd__buf_1
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

.control
set supply_node = vdd
set settle_nodes = ( a )
set count_node = out
set raw_file = loop.raw
set raw_vectors = "v(enable) v(out) v(a) v(b) i(vsupply)"
.endc
