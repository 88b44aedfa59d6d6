* gear, as in the level deck
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear

* blocks in the order of the level deck
* ngspice draws each device's mismatch as the netlist is expanded, so these four instances
* take the same draws as there only while they come first and in the same order.
xlatch ra rb enable a b vdd 0 dls_latch
xsensea a sa vdd 0 dls_hyst
xsenseb b sb vdd 0 dls_hyst
xbank a b range vdd 0 range_bank

* rest of the loop as placed in the macro, and the load on out
xoutput sa sb ra rb enable vdd 0 out_latch
xdrive rb out vdd 0 out_drive
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

* estimated wire loads
cwa a 0 3f
cwb b 0 3f
cwsa sa 0 0.5f
cwsb sb 0 0.5f
cwra ra 0 1f
cwrb rb 0 1f

* pins through kit buffers on their own supply
vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
ven_in enable_in 0 0
xbufen enable_in 0 0 vdd_drive vdd_drive enable sky130_fd_sc_hd__buf_1
vrange_in range_in 0 0
xbufrange range_in 0 0 vdd_drive vdd_drive range sky130_fd_sc_hd__buf_1

.csparam supply = {vdd}
.csparam step_limit = {step_limit}
.csparam budget = {budget}

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"
let half = supply / 2
set half = "$&half"
set supply = "$&supply"
set step_limit = "$&step_limit"

* preset with ENABLE low until a and b move under 1 mV in three windows running
* The run starts from zero without an operating point, which does not converge at ss,
* and ENABLE low holds g2 in one state while the holders charge a and b.
let window = 100 * step_limit
save v(enable) v(a) v(b) v(ra) v(rb)
stop when time > $&window
tran 1u 1e4 0 $step_limit uic
let windows = 0
let quiet = 0
let last_a = 0
let last_b = 0
while quiet < 3
  let now_a = v(a)[length(time) - 1]
  let now_b = v(b)[length(time) - 1]
  if abs(now_a - last_a) < 1m and abs(now_b - last_b) < 1m
    let quiet = quiet + 1
  else
    let quiet = 0
  end
  let last_a = now_a
  let last_b = now_b
  let windows = windows + 1
  if windows > 40
    echo "Error: a and b did not settle in 40 preset windows"
    quit 1
  end
  let next = time[length(time) - 1] + window
  delete all
  stop when time > $&next
  resume
end

* toggle from b, then from a, each within a budget of time steps
* The first toggle after ENABLE is measured, since b falls through its trip at its own
* slope with a held, as in every later half-period. Either gate of a toggle can pass half
* the supply first, so each run goes on until both have.
alter ven_in dc = $supply
set nodes = ( ra rb rb ra )
set moves = ( rise fall rise fall )
let index = 1
while index <= 4
  set node = $nodes[$&index]
  set move = $moves[$&index]
  let rising = index eq 1 or index eq 3
  let limit = length(time) + budget
  delete all
  if rising
    stop when v($node) > $half
  else
    stop when v($node) < $half
  end
  stop after $&limit
  resume
  let last = length(time) - 1
  let level = v($node)[last]
  if rising and level < $half or not rising and level > $half
    let end_a = v(a)[last]
    let end_b = v(b)[last]
    let end_ra = v(ra)[last]
    let end_rb = v(rb)[last]
    echo "Error: $node did not $move through half the supply within $&budget time steps, and the loop ended with a at $&end_a V, b at $&end_b V, ra at $&end_ra V and rb at $&end_rb V"
    quit 1
  end
  let index = index + 1
end
write chain.raw v(enable) v(a) v(b) v(ra) v(rb)
.endc
