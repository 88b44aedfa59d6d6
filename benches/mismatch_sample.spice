* gear, since trapezoidal ringing of a few percent shows in the forced branch currents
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
cwra ra 0 1f
cwrb rb 0 1f

* drives from kit buffers on their own supply
vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vra_in ra_in 0 pwl(0 {vdd} {swap} {vdd} {swap + 10u} 0)
vrb_in rb_in 0 pwl(0 0 {swap} 0 {swap + 10u} {vdd})
vrange_in range_in 0 0
xbufra ra_in 0 0 vdd_drive vdd_drive ra sky130_fd_sc_hd__buf_1
xbufrb rb_in 0 0 vdd_drive vdd_drive rb sky130_fd_sc_hd__buf_1
xbufrange range_in 0 0 vdd_drive vdd_drive range sky130_fd_sc_hd__buf_1

* forcing paths
* A control voltage connects each node to its force source through 1 ohm or releases it, so the
* whole sample is one transient. A new transient would restart from zero, because the operating
* point does not converge at ss. A resistance of megohms would leave the measured current to the
* solver's voltage tolerance.
vforce_a force_a 0 pwl(0 {low} {level_end_a} {low} {park_a} {top} {fall_a} {top} {fall_a + ramp} {bottom}
+ {rise_a} {bottom} {rise_a + ramp} {top} {swap} {top} {swap + move} {held} {stop} {held})
vforce_b force_b 0 pwl(0 {held} {swap} {held} {swap + move} {low} {level_end_b} {low} {park_b} {top}
+ {fall_b} {top} {fall_b + ramp} {bottom} {rise_b} {bottom} {rise_b + ramp} {top} {stop} {top})
vconnect_a connect_a 0 pwl(0 1 {swap + move} 1 {swap + move + 1m} 0 {level_end_b} 0 {level_end_b + 1m} 1)
vconnect_b connect_b 0 pwl(0 0 {level_end_a} 0 {level_end_a + 1m} 1)
bforce_a a force_a i = v(connect_a) * v(a, force_a)
bforce_b b force_b i = v(connect_b) * v(b, force_b)

* each held node sinks the current that the other side's force source delivers
vcopy_a copy_a 0 pwl(0 0 {swap + move + 5m} 0 {swap + move + 6m} 1 {level_end_b} 1 {level_end_b + 1m} 0)
vcopy_b copy_b 0 pwl(0 0 5m 0 6m 1 {level_end_a} 1 {level_end_a + 1m} 0)
bcopy_a a 0 i = -v(copy_a) * i(vforce_b)
bcopy_b b 0 i = -v(copy_b) * i(vforce_a)

.csparam stop = {stop}
.csparam step_limit = {step_limit}

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"
save v(a) v(b) v(sa) v(sb) i(vforce_a) i(vforce_b)
tran 1m $&stop 0 $&step_limit uic
write sample.raw v(a) v(b) v(sa) v(sb) i(vforce_a) i(vforce_b)
.endc
