rastik powerup: supply ramped from zero with ENABLE and RANGE tied to it
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* gear integration, because trapezoidal ringing at the long steps between edges gave single-point
* glitches on the output drive that counted as OUT edges
* reltol of 3e-4 and more operating-point steps, because without them the operating point failed
* at ss, and the transient operating point that ngspice puts in its place left the held node with
* a current error for the whole run
.option gmin=1e-15 abstol=1e-15 reltol=3e-4 method=gear itl1=1000 gminsteps=100 srcsteps=100

* the rail rises over 10 ms, as from a harvester
vdd_macro vdd_macro 0 pwl(0 0 10m {vdd})
xmacro vdd_macro vdd_macro out vdd_macro 0 rastik
xload out 0 0 vdd_macro vdd_macro load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"

* fourteen edges of OUT in the high range, or fail at 400 s, which covers
* fourteen edges at the slow corner with a wide margin
stop when time > 20m
tran 1u 400 0 10m
let supply = v(vdd_macro)[length(time) - 1]
let rising = 0.6 * supply
let falling = 0.4 * supply
set rising = "$&rising"
set falling = "$&falling"
let edges = 0
while edges < 14
  delete all
  if edges % 2 = 0
    stop when v(out) > $rising
  else
    stop when v(out) < $falling
  end
  resume
  if vecmax(time) > 399
    echo "out stopped after $&edges edges"
    break
  end
  let edges = edges + 1
end
write powerup.raw v(vdd_macro) v(out) i(vdd_macro)
.endc
.end
