rastik macro osc: the drawn macro in the high range, started by ENABLE after a settled preset
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* gear integration and reltol as in the osc bench's decks
.option gmin=1e-15 abstol=1e-15 reltol=3e-4 method=gear itl1=1000 gminsteps=100 srcsteps=100
.param ten=1e6

vdd_macro vdd_macro 0 {vdd}
vdrive vdd_drive 0 {vdd}

* pins through kit buffers
ven enable_in 0 pwl(0 0 {ten} 0 {ten+10u} {vdd})
xbufen enable_in 0 0 vdd_drive vdd_drive enable sky130_fd_sc_hd__buf_1
vrange range_in 0 {vdd}
xbufrange range_in 0 0 vdd_drive vdd_drive range sky130_fd_sc_hd__buf_1

xmacro enable range out vdd_macro 0 rastik
xload out 0 0 vdd_macro vdd_macro load sky130_fd_sc_hd__inv_1

.save v(vdd_macro) v(enable) v(out) i(vdd_macro) v(xmacro.a) v(xmacro.b)

* five edges of OUT: the measurement counts an edge once it passes 30 or 70 % of
* the supply, which the fifth edge gives the fourth, for one full cycle
.control
set supply_node = vdd_macro
set settle_nodes = ( xmacro.a xmacro.b )
set count_node = out
set count_edges = 5
set raw_file = macro_osc.raw
set raw_vectors = "v(enable) v(out) i(vdd_macro)"
.endc
.include $ROOT/benches/run_from_preset.inc
.end
