rastik out_drive drawn: in held low, high and low again after slow edges at the corner's supply, one inv_1 as load
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear
.param supply = {vdd}

* Each phase runs long enough for slow_cold, where inverted takes about 70 ms to
* return to vdd after in falls, because the starved first stage has picoamperes.
.param phase = 1
.param edge = 1m
.csparam supply = {supply}
.csparam phase = {phase}
.csparam edge = {edge}

vsupply vdd 0 {supply}
vload vload 0 {supply}

* input ramps through a source resistance and a short wire
vdrive drive 0 pwl(0 0 {phase} 0 {phase + edge} {supply} {2 * phase} {supply} {2 * phase + edge} 0)
rdrive drive in 1meg
cwire in 0 2f

xdut in out vdd 0 out_drive
xload out 0 0 vload vload load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"

save v(in) v(out) v(xdut.inverted) v(xdut.buffered)
let stop = 3 * phase
let step_max = phase / 500
tran $&step_max $&stop 0 $&step_max

* levels over the last tenth of each phase, in low, high, low
let missing = 1e3
let error = 0
let k = 1
while k le 3
  let to = k * phase
  let from = to - phase / 10
  let in_min = missing
  let in_max = missing
  let out_min = missing
  let out_max = missing
  let inverted_min = missing
  let inverted_max = missing
  let buffered_min = missing
  let buffered_max = missing
  meas tran in_min min v(in) from=$&from to=$&to > /dev/null
  meas tran in_max max v(in) from=$&from to=$&to > /dev/null
  meas tran out_min min v(out) from=$&from to=$&to > /dev/null
  meas tran out_max max v(out) from=$&from to=$&to > /dev/null
  meas tran inverted_min min v(xdut.inverted) from=$&from to=$&to > /dev/null
  meas tran inverted_max max v(xdut.inverted) from=$&from to=$&to > /dev/null
  meas tran buffered_min min v(xdut.buffered) from=$&from to=$&to > /dev/null
  meas tran buffered_max max v(xdut.buffered) from=$&from to=$&to > /dev/null
  if in_max ge missing or out_max ge missing or inverted_max ge missing or buffered_max ge missing
    echo "error: phase $&k was not measured"
    quit 1
  end
  if in_min ge missing or out_min ge missing or inverted_min ge missing or buffered_min ge missing
    echo "error: phase $&k was not measured"
    quit 1
  end
  if k = 2
    let in_error = supply - in_min
    let error = max(error, max(inverted_max, max(supply - buffered_min, out_max)))
  else
    let in_error = in_max
    let error = max(error, max(supply - inverted_min, max(buffered_max, supply - out_min)))
  end

  * The input must sit on its rail, or the levels say nothing about the drive.
  if in_error gt 0.01 * supply
    echo "error: in is $&in_error V from its rail in phase $&k"
    quit 1
  end
  let k = k + 1
end

let rail_error_mv = 1000 * error
echo "rail_error_mv = $&rail_error_mv"
.endc
.end
