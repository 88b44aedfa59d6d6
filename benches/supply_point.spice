* one macro in one range at one supply, written into each point's deck by the supply sweep
* gear integration, because trapezoidal ringing at the long steps between edges gave single-point
* glitches on the output drive that counted as OUT edges
* reltol of 3e-4 and more operating-point steps, because without them the operating point failed
* at ss, and the transient operating point that ngspice puts in its place left the held node with
* a current error for the whole run
.option reltol=3e-4 method=gear itl1=1000 gminsteps=100 srcsteps=100
.param ten=1e6

vdd_macro vdd_macro 0 {supply}
vdrive vdd_drive 0 {supply}
ven enable_in 0 pwl(0 0 {ten} 0 {ten+10u} {supply})
xbufen enable_in 0 0 vdd_drive vdd_drive enable sky130_fd_sc_hd__buf_1
vrange range_in 0 {range_level * supply}
xbufrange range_in 0 0 vdd_drive vdd_drive range sky130_fd_sc_hd__buf_1
xmacro enable range out vdd_macro 0 rastik
xload out 0 0 vdd_macro vdd_macro load sky130_fd_sc_hd__inv_1

.control
set supply_node = vdd_macro
set settle_nodes = ( xmacro.a xmacro.b )
set count_node = out
set raw_file = point.raw
set raw_vectors = "v(enable) v(out) i(vdd_macro)"
.endc
