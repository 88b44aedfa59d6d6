out_drive block bench, in ramped at the loop's own edge rate into one inv_1
.option gmin=1e-15 abstol=1e-15
.option method=gear reltol=1e-4 chgtol=1e-20

* drive and load on the macro supply, stand-in on its own
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsource vsource 0 {vdd}

* Ramp time of in, from the edges that the latch gives at 0.5 V and 1.8 V at
* each corner, log-linear in between. The corner is told by its temperature.
btemperature temperature 0 v=temper
bramp ramp_time 0 v=v(temperature) < 13 ? exp(ln(50m) + (v(vdd) - 0.5)*ln(2m/50m)/1.3)
+ : v(temperature) < 48 ? exp(ln(0.5m) + (v(vdd) - 0.6)*ln(20u/0.5m)/1.2)
+ : exp(ln(1u) + (v(vdd) - 1.8)*ln(20u/0.5m)/1.2)

* stand-in for the latch output, a current-limited inverter
* Its switches are long so that the off one leaks far less than the mirrored current.
vcontrol control 0 {vdd}
xcontrol control 0 0 vsource vsource go sky130_fd_sc_hd__buf_1
bbias_p bias_p 0 i=4e-15*v(vsource)/v(ramp_time)
bbias_n vsource bias_n i=4e-15*v(vsource)/v(ramp_time)
xmirror_p bias_p bias_p vsource vsource sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_p upper bias_p vsource vsource sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_p stand_out go upper vsource sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_n stand_out go lower 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_n lower bias_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmirror_n bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vsense stand_out in 0
cwire in 0 2f

xdut in out vdd 0 out_drive
xload out 0 0 vload vload load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(in) v(out) v(xdut.inverted) v(xdut.buffered) i(vdd) i(vload) i(vsense) v(ramp_time)
echo "gmin = 1e-15"
echo "abstol = 1e-15"

let vsup = @vdd[dc]
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
let vmid = 0.5*vsup
let cycles = 2
let edges = 2*cycles
let edge_start = vector(edges)
let edge_mid = vector(edges)
let quiet_from = vector(edges)
let quiet_to = vector(edges)

* ramp time from the operating point, carried over to the constant plot
op
let ramp_found = v(ramp_time)
set ramp_text = "$&ramp_found"
setplot const
let ramp = $ramp_text
let hold = 20*ramp
let tlimit = (4 + 2*edges)*hold
let step_max = ramp/100
let step_print = ramp/1000
let ok = 1


* settle with in low
stop when time gt $&hold
tran $&step_print $&tlimit 0 $&step_max

let k = 0
while k lt edges
  let edge_start[k] = time[length(time)-1]
  if k % 2 = 0
    alter vcontrol dc = 0
    delete all
    stop when v(out) lt $&vmid
  else
    alter vcontrol dc = $&vsup
    delete all
    stop when v(out) gt $&vmid
  end
  resume
  let edge_mid[k] = time[length(time)-1]
  if edge_mid[k] ge tlimit
    let ok = 0
    break
  end
  let quiet_from[k] = edge_mid[k] + hold/2
  let quiet_to[k] = edge_mid[k] + hold
  let tnext = quiet_to[k]
  delete all
  stop when time gt $&tnext
  resume
  let k = k + 1
end
if ok = 0
  echo "out_drive: out did not follow in before the time limit"
  quit
end

* out must cross mid-rail exactly once for each input edge
let above = v(out) gt vmid
let points = length(above)
let after = time[1,points-1] gt edge_start[0]
let steps = (above[1,points-1] - above[0,points-2])*after
let out_rises = mean(steps gt 0)*(points-1)
let out_falls = mean(steps lt 0)*(points-1)
if abs(out_rises - cycles) gt 0.5 or abs(out_falls - cycles) gt 0.5
  echo "out_drive: out made $&out_rises rising and $&out_falls falling edges, expected $&cycles of each"
  quit
end

* levels, idle current and input charge by edge
let missing = 1e3
let out_low = 0
let out_high = 2*vsup
let inner_error = 0
let in_error = 0
let idle = 0
let load_idle = 0
let out_rise = 0
let out_fall = 0
let in_rise = 0
let in_fall = 0
let charge = 0
let in_charge = 0
let k = 0
while k lt edges
  let from = quiet_from[k]
  let to = quiet_to[k]
  let level_max = missing
  let level_min = missing
  let inverted_max = missing
  let inverted_min = missing
  let buffered_max = missing
  let buffered_min = missing
  let current = missing
  let load_current = missing
  let in_max = missing
  let in_min = missing
  meas tran level_max max v(out) from=$&from to=$&to > /dev/null
  meas tran level_min min v(out) from=$&from to=$&to > /dev/null
  meas tran inverted_max max v(xdut.inverted) from=$&from to=$&to > /dev/null
  meas tran inverted_min min v(xdut.inverted) from=$&from to=$&to > /dev/null
  meas tran buffered_max max v(xdut.buffered) from=$&from to=$&to > /dev/null
  meas tran buffered_min min v(xdut.buffered) from=$&from to=$&to > /dev/null
  meas tran in_max max v(in) from=$&from to=$&to > /dev/null
  meas tran in_min min v(in) from=$&from to=$&to > /dev/null
  meas tran current avg i(vdd) from=$&from to=$&to > /dev/null
  meas tran load_current avg i(vload) from=$&from to=$&to > /dev/null
  if current ge missing or load_current ge missing or level_max ge missing or buffered_min ge missing or in_min ge missing
    echo "out_drive: the quiet window after edge $&k was not measured"
    let ok = 0
    break
  end
  let idle = max(idle, -current)
  let load_idle = max(load_idle, -load_current)

  * even edges take in high, so out, inverted low and buffered high
  if k % 2 = 0
    let in_error = max(in_error, vsup - in_min)
    let out_low = max(out_low, level_max)
    let inner_error = max(inner_error, max(inverted_max, vsup - buffered_min))
  else
    let in_error = max(in_error, in_max)
    let out_high = min(out_high, level_min)
    let inner_error = max(inner_error, max(vsup - inverted_min, buffered_max))
  end

  let from = edge_start[k]
  let to = quiet_from[k]
  let out_time = missing
  let in_time = missing
  if k % 2 = 0
    meas tran out_time trig v(out) val=$&vhigh fall=1 td=$&from targ v(out) val=$&vlow fall=1 td=$&from > /dev/null
    meas tran in_time trig v(in) val=$&vlow rise=1 td=$&from targ v(in) val=$&vhigh rise=1 td=$&from > /dev/null
  else
    meas tran out_time trig v(out) val=$&vlow rise=1 td=$&from targ v(out) val=$&vhigh rise=1 td=$&from > /dev/null
    meas tran in_time trig v(in) val=$&vhigh fall=1 td=$&from targ v(in) val=$&vlow fall=1 td=$&from > /dev/null
  end
  let drive_charge = missing
  let load_charge = missing
  let source_charge = missing
  meas tran drive_charge integ i(vdd) from=$&from to=$&to > /dev/null
  meas tran load_charge integ i(vload) from=$&from to=$&to > /dev/null
  meas tran source_charge integ i(vsense) from=$&from to=$&to > /dev/null
  if out_time ge missing or in_time ge missing or drive_charge ge missing or load_charge ge missing or source_charge ge missing
    echo "out_drive: edge $&k was not measured"
    let ok = 0
    break
  end
  let charge = max(charge, -drive_charge - load_charge)
  if k gt 0
    let in_charge = max(in_charge, abs(source_charge))
  end
  if k % 2 = 0
    let out_fall = max(out_fall, out_time)
    let in_rise = max(in_rise, in_time)
  else
    let out_rise = max(out_rise, out_time)
    let in_fall = max(in_fall, in_time)
  end
  let k = k + 1
end
if ok = 0
  quit
end
if in_error gt 0.02*vsup
  echo "out_drive: the stand-in leaves in more than 2 % from a rail, so no figure is valid"
  quit
end
if out_low gt vlow or out_high lt vhigh
  echo "out_drive: out is not within 10 % of the rails"
end
if inner_error gt vlow
  echo "out_drive: an inner node is not within 10 % of the rails"
end

* The charge into in covers the 2 fF wire as well, which is taken off.
* The first edge is left out, since it starts from the operating point.
let out_rise_ns = out_rise*1e9
let out_fall_ns = out_fall*1e9
let edge_charge_pc = charge*1e12
let idle_pa = idle*1e12
let load_idle_pa = load_idle*1e12
let out_low_v = out_low
let out_high_v = out_high
let inner_error_v = inner_error
let in_cap_ff = in_charge/vsup*1e15 - 2
let in_rise_us = in_rise*1e6
let in_fall_us = in_fall*1e6
print out_rise_ns out_fall_ns edge_charge_pc idle_pa load_idle_pa
print out_low_v out_high_v inner_error_v in_cap_ff in_rise_us in_fall_us
.endc
.end
