* gear, since trapezoidal ringing of a few percent shows in the forced branch current
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear

* the macro and its load, ENABLE high, low range
vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
ven_in enable_in 0 {vdd}
vrange_in range_in 0 0
xbufen enable_in 0 0 vdd_drive vdd_drive enable sky130_fd_sc_hd__buf_1
xbufrange range_in 0 0 vdd_drive vdd_drive range sky130_fd_sc_hd__buf_1
xmacro enable range out vdd 0 rastik
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

* kit buffers override the output latch, so the forced side discharges and the other holds
vra_in ra_in 0 {ra_level * vdd}
vrb_in rb_in 0 {rb_level * vdd}
xbufra ra_in 0 0 vdd_drive vdd_drive xmacro.ra sky130_fd_sc_hd__buf_1
xbufrb rb_in 0 0 vdd_drive vdd_drive xmacro.rb sky130_fd_sc_hd__buf_1

* forced node
* A plain source, whose current is a branch of the solution, because a forcing resistor leaves a
* current of femtoamperes to the solver's voltage tolerance. It holds the node mid-swing while
* the held node settles, then falls and rises through the swing at the same rate.
vforce xmacro.@forced@ 0 pwl(0 {middle} {settle} {middle} {settle + move} {top} {fall} {top} {fall + ramp} {bottom}
+ {rise} {bottom} {rise + ramp} {top} {stop} {top})

* the held node sinks the forced node's current while it settles, as the bank carries it in the macro
vcopy copy 0 pwl(0 1 {settle} 1 {settle + 1m} 0)
bcopy xmacro.@held@ 0 i = -v(copy) * i(vforce)

.csparam stop = {stop}
.csparam step_limit = {step_limit}

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"
save v(xmacro.@forced@) v(xmacro.@held@) i(vforce)
tran 1m $&stop 0 $&step_limit uic
write levels.raw v(xmacro.@forced@) v(xmacro.@held@) i(vforce)
.endc
