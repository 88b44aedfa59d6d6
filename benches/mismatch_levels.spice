* block levels of one mismatch sample, written into the sample's deck by the mismatch bench
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* the four blocks in the same order as the loop deck, so that both draw the same sample
xlatch ra rb a b vdd 0 dls_latch
xsensea trip_a rst_a sa vdd 0 dls_hyst
xsenseb trip_b rst_b sb vdd 0 dls_hyst
xoutput idle idle idle_ra idle_rb idle_out idle vdd 0 out_latch

vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vidle idle 0 0
vrst rst_in 0 0
xbufrsta rst_in 0 0 vdd_drive vdd_drive rst_a sky130_fd_sc_hd__buf_1
xbufrstb rst_in 0 0 vdd_drive vdd_drive rst_b sky130_fd_sc_hd__buf_1

* latch drive, and a node forced to the middle of its swing or left free
vra_in ra_in 0 {vdd}
xbufra ra_in 0 0 vdd_drive vdd_drive ra sky130_fd_sc_hd__buf_1
vrb_in rb_in 0 0
xbufrb rb_in 0 0 vdd_drive vdd_drive rb sky130_fd_sc_hd__buf_1
vforce force 0 0.2
rforce_a force a 1
rforce_b force b 1e20
isink_a a 0 0
isink_b b 0 0

* sensor inputs fall from 0.4 V over 10 s
vtrip trip_in 0 pwl(0 0.4 1 0.4 11 0)
rtrip_a trip_in trip_a 1meg
rtrip_b trip_in trip_b 1meg

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"

* a discharging into the forced level, b free: I_a, then V_AB,H of b
tran 10m 12 uic
let last = length(time) - 1
let current_a = -i(vforce)[last]
let supply = v(vdd)[last]
set supply = "$&supply"
meas tran trip_a_v find v(trip_a) when v(sa) = 0.2 rise = 1
meas tran trip_b_v find v(trip_b) when v(sb) = 0.2 rise = 1
set current_a = "$&current_a"
alter isink_b dc = $current_a
tran 10m 12 uic
let held_b = v(b)[length(time) - 1]
echo "held_b_v = $&held_b"

* b discharging, a free: I_b, then V_AB,H of a
alter vra_in dc = 0
alter vrb_in dc = $supply
alter isink_b dc = 0
alter rforce_a 1e20
alter rforce_b 1
tran 10m 12 uic
let current_b = -i(vforce)[length(time) - 1]
set current_b = "$&current_b"
alter isink_a dc = $current_b
tran 10m 12 uic
let held_a = v(a)[length(time) - 1]
echo "held_a_v = $&held_a"
echo "current_a = $current_a"
echo "current_b = $current_b"
.endc
