rastik dls_hyst: trip level against supply, hold and reset
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.param supply={vdd}

* the node falls over 10 s from 0.4 V, comes back, then reset is pulsed
vsupply vdd 0 {supply}
vdrive vdd_drive 0 {supply}
vnode node_in 0 pwl(0 0.4 1 0.4 11 0 12 0 13 0.4 20 0.4)
rnode node_in node 1meg
vreset reset_in 0 pwl(0 0 16 0 16.001 {supply} 17 {supply} 17.001 0)
xbufreset reset_in 0 0 vdd_drive vdd_drive rst sky130_fd_sc_hd__buf_1
xdut node rst out vdd 0 dls_hyst
* next stage input, one g2 gate pair
cload out 0 1f

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"
* the trip is read where out reaches 0.2 V, about where the output latch reacts

alterparam supply = 0.5
reset
tran 1m 20 0 10m
meas tran vdlsl_0v5_v find v(node) when v(out) = 0.2 rise = 1
meas tran held_0v5_v find v(out) at = 15.9
meas tran cleared_0v5_v find v(out) at = 19.9

alterparam supply = 0.6
reset
tran 1m 20 0 10m
meas tran vdlsl_0v6_v find v(node) when v(out) = 0.2 rise = 1
meas tran held_0v6_v find v(out) at = 15.9
meas tran cleared_0v6_v find v(out) at = 19.9

alterparam supply = 1.2
reset
tran 1m 20 0 10m
meas tran vdlsl_1v2_v find v(node) when v(out) = 0.2 rise = 1
meas tran held_1v2_v find v(out) at = 15.9
meas tran cleared_1v2_v find v(out) at = 19.9

alterparam supply = 1.8
reset
tran 1m 20 0 10m
meas tran vdlsl_1v8_v find v(node) when v(out) = 0.2 rise = 1
meas tran held_1v8_v find v(out) at = 15.9
meas tran cleared_1v8_v find v(out) at = 19.9
.endc
.end
