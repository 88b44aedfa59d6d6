rastik osc: one macro in each range, started by ENABLE after a settled preset
.include $ROOT/spice/rastik.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.param ten=1e6

* supplies, each macro with its own load
vdd_low vdd_low 0 {vdd}
vdd_high vdd_high 0 {vdd}
vdrive vdd_drive 0 {vdd}

* pins through kit buffers
ven enable_in 0 pwl(0 0 {ten} 0 {ten+10u} {vdd})
xbufen enable_in 0 0 vdd_drive vdd_drive enable sky130_fd_sc_hd__buf_1
vrangelow range_low_in 0 0
xbufrl range_low_in 0 0 vdd_drive vdd_drive range_low sky130_fd_sc_hd__buf_1
vrangehigh range_high_in 0 {vdd}
xbufrh range_high_in 0 0 vdd_drive vdd_drive range_high sky130_fd_sc_hd__buf_1

* macros and their inverter loads
xlow enable range_low out_low vdd_low 0 rastik
xloadlow out_low 0 0 vdd_low vdd_low load_low sky130_fd_sc_hd__inv_1
xhigh enable range_high out_high vdd_high 0 rastik
xloadhigh out_high 0 0 vdd_high vdd_high load_high sky130_fd_sc_hd__inv_1

.control
set supply_node = vdd_low
set settle_nodes = ( xlow.a xlow.b xhigh.a xhigh.b )
set count_node = out_low
set raw_file = osc.raw
set raw_vectors = "v(enable) v(out_low) v(out_high) i(vdd_low) i(vdd_high)"
.endc
.include $ROOT/benches/run_from_preset.inc
.end
