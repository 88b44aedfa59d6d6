rastik loop_delay: loop edges from the real ramps of a and b, against the high-range half-period
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* gear integration, because trapezoidal ringing at the long steps between edges gave single-point
* glitches on the output drive that counted as OUT edges
* reltol of 3e-4 and more operating-point steps, because without them the operating point failed
* at ss, and the transient operating point that ngspice puts in its place left the held node with
* a current error for the whole run
.option gmin=1e-15 abstol=1e-15 reltol=3e-4 method=gear itl1=1000 gminsteps=100 srcsteps=100

vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* pins through kit buffers
ven_in enable_in 0 0
xbufen enable_in 0 0 vdd_drive vdd_drive enable sky130_fd_sc_hd__buf_1
vrange_in range_in 0 0
xbufrange range_in 0 0 vdd_drive vdd_drive range sky130_fd_sc_hd__buf_1

xmacro enable range out vdd 0 rastik
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

* forcing of a and b for the static trip, through 1 ohm while connect is 1 and released at 0
vtrip trip 0 0
vconnect connect 0 1
bforce_a xmacro.a trip i = v(connect) * v(xmacro.a, trip)
bforce_b xmacro.b trip i = v(connect) * v(xmacro.b, trip)

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"
let supply = @vsupply[dc]
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* static trip of the macro's own sensor on a, where its output passes 0.2 V
* Both nodes are forced in the preset, so the sensor is loaded by the output
* latch as in the loop. A 20 mV sweep brackets the trip and a 0.5 mV sweep reads it.
set top = 0.8
set bottom = 0
set spacing = 0.02
foreach sweep coarse fine
  dc vtrip $top $bottom -$spacing
  let index = 0
  while v(xmacro.sa)[index] < 0.2
    let index = index + 1
    if index > length(v(xmacro.sa)) - 1
      echo "Error: the sensor never tripped in the $sweep sweep"
      quit 1
    end
  end
  if index = 0
    echo "Error: the sensor output is above 0.2 V at the top of the $sweep sweep"
    quit 1
  end
  let above = v(xmacro.sa)[index]
  let below = v(xmacro.sa)[index - 1]
  let vdlsl = v(xmacro.a)[index - 1] + (0.2 - below) * (v(xmacro.a)[index] - v(xmacro.a)[index - 1]) / (above - below)
  let upper = v(xmacro.a)[index - 1]
  let lower = v(xmacro.a)[index]
  set top = "$&upper"
  set bottom = "$&lower"
  set spacing = 0.0005
end
set vdlsl = "$&vdlsl"
echo "vdlsl_v = $vdlsl"
destroy all

* a and b released for the transient
alter vconnect dc = 0

* run state, kept in the constant plot between runs
* The maximum step sets the accuracy, because the truncation error test lets
* the leakage-driven loop edges through with steps that misplace them by tens of
* percent. The high range is run again with a third of the ENABLE toggle time while
* that toggle takes less than one step, then with 1/30 of its shortest loop edge
* until the step is under 1/15 of it. The low range, whose edges are longer,
* runs at 1/30 of the shortest high-range edge.
set ranges = ( low high )
let level = 1
let step_limit = 1m
let budget = 20000
let pass = 0
let finished = 0
let half_period_high = 0
let missing = 1e6
while finished = 0
  let position = level + 1
  set range = $ranges[$&position]
  let range_pin = level * $supply
  alter vrange_in dc = $&range_pin
  alter ven_in dc = 0
  set step_limit = "$&step_limit"
  let pass = pass + 1
  let failed = 0
  let restart = 0

  * preset until a and b move under 5 mV in three windows running
  * delete all also drops the saves, so they are given again before each run.
  let window = 30 * step_limit
  delete all
  save v(xmacro.a) v(xmacro.b) v(xmacro.sa) v(xmacro.sb) v(xmacro.ra) v(xmacro.rb) v(out)
  stop when time > $&window
  tran 1u 1e4 0 $step_limit
  let windows = 0
  let quiet = 0
  let last_a = 0
  let last_b = 0
  while quiet < 3
    let now_a = v(xmacro.a)[length(time) - 1]
    let now_b = v(xmacro.b)[length(time) - 1]
    if abs(now_a - last_a) < 5m and abs(now_b - last_b) < 5m
      let quiet = quiet + 1
    else
      let quiet = 0
    end
    let last_a = now_a
    let last_b = now_b
    let windows = windows + 1
    if windows > 20
      echo "Error: the preset did not settle in the $range range"
      quit 1
    end
    let window = 2 * window
    let next = time[length(time) - 1] + window
    delete all
    stop when time > $&next
    resume
  end
  let enable_time = time[length(time) - 1]

  * ENABLE, then the toggle from a and the toggle from b
  * The first rise of ra, the toggle that ENABLE starts, is not measured.
  * Every event has a budget of time steps, so a stalled loop ends at any corner.
  alter ven_in dc = $supply
  let event = 0
  foreach node xmacro.ra xmacro.rb xmacro.ra out
    if failed = 0 and restart = 0
      let limit = length(time) + budget
      delete all
      stop when v($node) > $half
      stop after $&limit
      resume
      if v($node)[length(time) - 1] < $half
        echo "Error: $node did not rise within $&budget steps of event $&event in the $range range"
        let failed = 1
      end
      if event = 0
        let start = time[length(time) - 1]
        let release = start - enable_time
        if level = 1 and step_limit > release
          let restart = 1
          let next_step = release / 3
          set next_step = "$&next_step"
        end
      end
      let event = event + 1
    end
  end
  if failed = 1
    quit 1
  end

  * out falls on the toggle from a and rises on the toggle from b
  * A high-range run with an edge missing is run again with a tenth of the step.
  * Each crossing is the last one before the node's own footer gate turns, since
  * the gate edges of a toggle couple into both nodes. The sensor output is taken
  * the same way and printed only where it passes 0.2 V.
  if restart = 0
    let cross_a = missing
    let sense_a = missing
    let own_a = missing
    let other_a = missing
    let out_a = missing
    meas tran own_a when v(xmacro.ra)=$half fall=1 td=$&start > /dev/null
    meas tran cross_a when v(xmacro.a)=$vdlsl fall=last from=$&start to=$&own_a > /dev/null
    meas tran sense_a when v(xmacro.sa)=0.2 rise=last from=$&start to=$&own_a > /dev/null
    meas tran other_a when v(xmacro.rb)=$half rise=1 td=$&cross_a > /dev/null
    meas tran out_a when v(out)=$half fall=1 td=$&cross_a > /dev/null
    let cross_b = missing
    let sense_b = missing
    let own_b = missing
    let other_b = missing
    let out_b = missing
    meas tran own_b when v(xmacro.rb)=$half fall=1 td=$&other_a > /dev/null
    meas tran cross_b when v(xmacro.b)=$vdlsl fall=last from=$&other_a to=$&own_b > /dev/null
    meas tran sense_b when v(xmacro.sb)=0.2 rise=last from=$&other_a to=$&own_b > /dev/null
    meas tran other_b when v(xmacro.ra)=$half rise=1 td=$&cross_b > /dev/null
    meas tran out_b when v(out)=$half rise=1 td=$&cross_b > /dev/null
    let times = vector(8)
    let times[0] = cross_a
    let times[1] = own_a
    let times[2] = other_a
    let times[3] = out_a
    let times[4] = cross_b
    let times[5] = own_b
    let times[6] = other_b
    let times[7] = out_b
    if vecmax(times) >= missing
      if level = 0
        echo "Error: an edge was not found in the low range"
        quit 1
      end
      echo "an edge was not found in the high range, pass $&pass"
      let restart = 1
      let next_step = step_limit / 10
      set next_step = "$&next_step"
    end
  end
  if restart = 0
    let half_period = cross_b - cross_a
    let sensor_fall = sense_a - cross_a
    let hold_fall = own_a - cross_a
    let loop_fall = other_a - cross_a
    let out_fall = out_a - cross_a
    let sensor_rise = sense_b - cross_b
    let hold_rise = own_b - cross_b
    let loop_rise = other_b - cross_b
    let out_rise = out_b - cross_b
    let shortest = min(min(hold_fall, loop_fall), min(hold_rise, loop_rise))
    if shortest <= 0
      echo "Error: a loop gate turned before its node crossed the trip in the $range range"
      quit 1
    end
    if level = 1 and step_limit > shortest / 15
      let restart = 1
      let next_step = shortest / 30
      set next_step = "$&next_step"
    end
    set half_period = "$&half_period"
    set shortest = "$&shortest"
  end
  set restart = "$&restart"

  * figures, the high range as soon as it is accepted
  if restart = 0
    let points = length(time)
    echo "max step $step_limit s, $&points points, pass $&pass in the $range range"
    echo "half_period_{$range}_s = $&half_period"
    if sense_a < missing
      echo "sensor_fall_{$range}_s = $&sensor_fall"
    end
    echo "hold_fall_{$range}_s = $&hold_fall"
    echo "loop_fall_{$range}_s = $&loop_fall"
    echo "out_fall_{$range}_s = $&out_fall"
    if sense_b < missing
      echo "sensor_rise_{$range}_s = $&sensor_rise"
    end
    echo "hold_rise_{$range}_s = $&hold_rise"
    echo "loop_rise_{$range}_s = $&loop_rise"
    echo "out_rise_{$range}_s = $&out_rise"
    if level = 1
      let loop_rise_share = 100 * loop_rise / half_period
      let loop_fall_share = 100 * loop_fall / half_period
      echo "loop_rise_share_pct = $&loop_rise_share"
      echo "loop_fall_share_pct = $&loop_fall_share"
    else
      let ratio = half_period / half_period_high
      echo "half_period_ratio = $&ratio"
    end
  end
  destroy all

  if $restart = 1
    if pass >= 8
      echo "Error: the step did not settle in 8 runs of the $range range"
      quit 1
    end
    let step_limit = $next_step
  else
    if level = 1
      let half_period_high = $half_period
      let step_limit = $shortest / 30
      let budget = floor(32 * half_period_high / step_limit) + 5000
      let level = 0
    else
      let finished = 1
    end
  end
end
.endc
.end
