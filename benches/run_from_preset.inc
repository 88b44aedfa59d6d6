.control
set num_threads=1
echo "gmin = $gmin"
echo "abstol = $abstol"
if $?chgtol
  echo "chgtol = $chgtol"
end

* preset: ENABLE low until every watched node moves under 5 mV in a window
* that doubles each time, so the run starts from a settled preset at any corner.
* A node that moves more in each longer window is still ramping, so it only
* counts as quiet once its move shrinks or falls under 0.5 mV.
let window = 1m
let settled = 0
let passes = 0
let quiet = 0
let count = 0
foreach node $settle_nodes
  let count = count + 1
end
let previous = vector(count + 1) * 0
let moved = vector(count + 1) + 1
stop when time > 1m
tran 1u 1e4 0 10m
let vsupply = v($supply_node)[length(time) - 1]
let rising = 0.6 * vsupply
let falling = 0.4 * vsupply
set rising = "$&rising"
set falling = "$&falling"
* the last edge runs on past the 30 % and 70 % levels at which the measure takes an edge
let beyond_rising = 0.8 * vsupply
let beyond_falling = 0.2 * vsupply
set beyond_rising = "$&beyond_rising"
set beyond_falling = "$&beyond_falling"
while settled = 0
  let last = length(time) - 1
  let moving = 0
  let index = 0
  foreach node $settle_nodes
    let now = v($node)[last]
    let move = abs(now - previous[index])
    if move > 5m
      let moving = 1
    end
    if move > 0.5m
      if move > 0.75 * moved[index]
        let moving = 1
      end
    end
    let moved[index] = move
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
let tprobe_limit = 5000 * tenable
set tenable = "$&tenable"
set tprobe = "$&tprobe"
set tprobe_limit = "$&tprobe_limit"
echo "preset settled, enable at $tenable s"
destroy all

* first edge after ENABLE: b starts from V_AB,H and discharges by dV, a quarter
* of the counted output's period, so it sets the time step and the time limits
* of the run at every corner
* The watch starts at ENABLE, because an operating point that fails at ss
* becomes a transient whose first point can already read high. An edge within
* 20 probe steps is probed again with a step 20 times finer, up to three times.
alterparam ten = $tenable
set probe = "$tprobe"
set tries = 0
while 1
  reset
  stop when time > $tenable
  tran 1u $tprobe_limit 0 $probe
  delete all
  stop when v($count_node) > $rising
  stop when time > $tprobe_limit
  resume
  let first = vecmax(time) - $tenable
  let last = length(time) - 1
  if v($count_node)[last] < $rising
    echo "Error: no edge of $count_node within 5000 preset times"
    quit 1
  end
  if first > 20 * $probe
    break
  end
  let count = $tries + 1
  if count > 3
    echo "Error: $count_node rose within 20 probe steps of ENABLE at the finest probe"
    quit 1
  end
  let finer = $probe / 20
  set tries = "$&count"
  set probe = "$&finer"
  destroy all
end
let share = 0.01
if $?step_share
  let share = $step_share
end
let tstep = share * first
let wait = 2000 * first
if wait < 50 * $tenable
  let wait = 50 * $tenable
end
set tstep = "$&tstep"
set wait = "$&wait"
destroy all

* run: fourteen edges of the counted output, or count_edges where the deck sets
* it; each must come within the longer of 20 times the last interval and 2000
* times the first edge's delay
set edges_wanted = 14
if $?count_edges
  set edges_wanted = $count_edges
end
reset
stop when time > $tenable
tran 1u 1e6 0 $tstep
let edges = 0
let previous = $tenable
let interval = 0
while edges < $edges_wanted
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
let deadline = vecmax(time) + $wait
set deadline = "$&deadline"
delete all
if edges % 2 = 0
  stop when v($count_node) < $beyond_falling
else
  stop when v($count_node) > $beyond_rising
end
stop when time > $deadline
resume
if vecmax(time) >= $deadline
  echo "Error: the last edge of $count_node did not pass 20 % or 80 % of the supply"
  quit 1
end
write $raw_file $raw_vectors
.endc
