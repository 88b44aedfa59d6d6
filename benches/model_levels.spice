* gear, since trapezoidal ringing of a few percent shows in the forced branch current
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear

* blocks as placed in the macro, low range
xlatch ra rb vdd a b vdd 0 dls_latch
xsensea a sa vdd 0 dls_hyst
xsenseb b sb vdd 0 dls_hyst
xbank a b range vdd 0 range_bank

* estimated wire loads, and the output latch inputs on the sensors
cwa a 0 3f
cwb b 0 3f
cwsa sa 0 2.5f
cwsb sb 0 2.5f

* drives from kit buffers on their own supply, the forced side discharging
vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vra_in ra_in 0 {ra_level * vdd}
vrb_in rb_in 0 {rb_level * vdd}
vrange_in range_in 0 0
xbufra ra_in 0 0 vdd_drive vdd_drive ra sky130_fd_sc_hd__buf_1
xbufrb rb_in 0 0 vdd_drive vdd_drive rb sky130_fd_sc_hd__buf_1
xbufrange range_in 0 0 vdd_drive vdd_drive range sky130_fd_sc_hd__buf_1

* forced node
* A plain source, whose current is a branch of the solution, because a forcing resistor leaves a
* current of femtoamperes to the solver's voltage tolerance. It holds the node mid-swing while
* the held node settles, then falls and rises through the swing at the same rate.
vforce @forced@ 0 pwl(0 {middle} {settle} {middle} {settle + move} {top} {fall} {top} {fall + ramp} {bottom}
+ {rise} {bottom} {rise + ramp} {top} {stop} {top})

* the held node sinks the forced node's current while it settles, as the bank carries it in the macro
vcopy copy 0 pwl(0 1 {settle} 1 {settle + 1m} 0)
bcopy @held@ 0 i = -v(copy) * i(vforce)

.csparam stop = {stop}
.csparam step_limit = {step_limit}

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"
save v(@forced@) v(@held@) i(vforce)
tran 1m $&stop 0 $&step_limit uic
write levels.raw v(@forced@) v(@held@) i(vforce)
.endc
