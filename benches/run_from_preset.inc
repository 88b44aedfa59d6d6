.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"

* preset: ENABLE low until every watched node moves under 5 mV in a window
* that doubles each time, so the run starts from a settled preset at any corner
let window = 1m
let settled = 0
let passes = 0
let quiet = 0
let count = 0
foreach node $settle_nodes
  let count = count + 1
end
let previous = vector(count + 1) * 0
stop when time > 1m
tran 1u 1e4 0 10m
let vsupply = v($supply_node)[length(time) - 1]
let rising = 0.6 * vsupply
let falling = 0.4 * vsupply
set rising = "$&rising"
set falling = "$&falling"
while settled = 0
  let last = length(time) - 1
  let moving = 0
  let index = 0
  foreach node $settle_nodes
    let now = v($node)[last]
    if abs(now - previous[index]) > 5m
      let moving = 1
    end
    let previous[index] = now
    let index = index + 1
  end
  if moving = 0
    let quiet = quiet + 1
  else
    let quiet = 0
  end
  if quiet > 2
    let settled = 1
  else
    let passes = passes + 1
    if passes > 17
      echo "Error: preset did not settle"
      quit 1
    end
    let window = 2 * window
    let tnext = time[last] + window
    set tnext = "$&tnext"
    delete all
    stop when time > $tnext
    resume
  end
end
let tenable = vecmax(time)
let tprobe = tenable / 50
let tprobe_limit = 51 * tenable
set tenable = "$&tenable"
set tprobe = "$&tprobe"
set tprobe_limit = "$&tprobe_limit"
echo "preset settled, enable at $tenable s"
destroy all

* first edge after ENABLE: its delay is a loop delay, which follows the corner,
* so it sets the time step and the time limits of the run
alterparam ten = $tenable
reset
stop when v($count_node) > $rising
stop when time > $tprobe_limit
tran 1u $tprobe_limit 0 $tprobe
let first = vecmax(time) - $tenable
if vecmax(v($count_node)) < $rising
  echo "Error: no edge of $count_node within 50 preset times"
  quit 1
end
* a first edge at ENABLE itself (OUT already high) falls back to the preset time
let tstep = 0.4 * first
if tstep < $tprobe
  let tstep = $tprobe
end
let wait = 2000 * first
if wait < 50 * $tenable
  let wait = 50 * $tenable
end
set tstep = "$&tstep"
set wait = "$&wait"
destroy all

* run: fourteen edges of the counted output; each must come within the longer
* of 20 times the last interval and 2000 times the first edge's delay
reset
stop when time > $tenable
tran 1u 1e6 0 $tstep
let edges = 0
let previous = $tenable
let interval = 0
while edges < 14
  let deadline = vecmax(time) + $wait
  if 20 * interval > $wait
    let deadline = vecmax(time) + 20 * interval
  end
  set deadline = "$&deadline"
  delete all
  if edges % 2 = 0
    stop when v($count_node) > $rising
  else
    stop when v($count_node) < $falling
  end
  stop when time > $deadline
  resume
  if vecmax(time) >= $deadline
    echo "Error: $count_node stopped after $&edges edges"
    quit 1
  end
  let edges = edges + 1
  if edges > 1
    let interval = vecmax(time) - previous
  end
  let previous = vecmax(time)
end
write $raw_file $raw_vectors
.endc
