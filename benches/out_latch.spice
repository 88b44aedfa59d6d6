out_latch block bench, set and reset from DLS-rate inputs
.option gmin=1e-15 abstol=1e-15
.option method=gear reltol=1e-4 chgtol=1e-20

* stand-in for the G1 outputs and the G3 inputs
.subckt bench_dls_inv in out vdd vss
xheader vdd out top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_up out in top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpull_down out in bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xfooter bottom out vss bottom sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends

* block and load on vdd, everything else on its own supply
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vbuf vbuf 0 {vdd}

* stimulus, switched by alter from the control block
vsrc_a src_a 0 {vdd}
vsrc_b src_b 0 {vdd}
vsrc_en src_en 0 0
xbuf_a src_a 0 0 vbuf vbuf drive_a sky130_fd_sc_hd__buf_1
xbuf_b src_b 0 0 vbuf vbuf drive_b sky130_fd_sc_hd__buf_1
xbuf_en src_en 0 0 vbuf vbuf en sky130_fd_sc_hd__buf_1
xsense_a drive_a sa vbench 0 bench_dls_inv
xsense_b drive_b sb vbench 0 bench_dls_inv

xdut sa sb ra rb out en vdd 0 out_latch

* two G3 inputs on each of ra and rb, one inv_1 on out
xload_a1 ra load_a1 vbench 0 bench_dls_inv
xload_a2 ra load_a2 vbench 0 bench_dls_inv
xload_b1 rb load_b1 vbench 0 bench_dls_inv
xload_b2 rb load_b2 vbench 0 bench_dls_inv
xload out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1

* preset state, so that the operating point does not start metastable
.nodeset v(en)=0 v(sa)=0 v(sb)=0 v(ra)=0 v(rb)={vdd} v(out)=0

* leakage reference that sets the time step
xreference leak vbench vbench vbench sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.4 ps=1.4
vreference leak 0 0

.control
set num_threads=1
save v(out) v(ra) v(rb) v(sa) v(sb) v(en) i(vdd) i(vreference)
echo "gmin = 1e-15"
echo "abstol = 1e-15"

let vsup = @vdd[dc]
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
let vmid = 0.5*vsup
let vflip = 0.3*vsup
let tlimit = 1000
let cycles = 2
let ok = 1
let set_start = vector(cycles)
let set_mid = vector(cycles)
let set_quiet = vector(cycles)
let set_end = vector(cycles)
let reset_start = vector(cycles)
let reset_mid = vector(cycles)
let reset_quiet = vector(cycles)
let reset_end = vector(cycles)

* The regeneration in out_latch is fast after a leakage-slow approach, and
* large steps there can land the solver in the wrong latch state. The step is
* capped at 1/500 of the time a reference leakage takes to move 1 fF by vdd,
* and never below 1 us, where the truncation error control resolves the edge.
op
let step_max = max(1e-15*vsup/abs(i(vreference))/500, 1u)
let step_print = step_max/10

* hold the preset until the inputs are low, rb is high and out is low,
* then as long again, and release it
stop when v(sa) lt $&vlow
tran $&step_print $&tlimit 0 $&step_max
delete all
stop when v(sb) lt $&vlow
resume
delete all
stop when v(rb) gt $&vflip
resume
delete all
stop when v(out) lt $&vlow
resume
let tnext = 2*time[length(time)-1]
delete all
stop when time gt $&tnext
resume
let released = time[length(time)-1]
alter vsrc_en dc = $&vsup
delete all
stop when v(en) gt $&vhigh
resume
if time[length(time)-1] ge tlimit
  let ok = 0
end

* Every step waits for the block itself, so the run scales with the corner.
* Settling and quiet windows each last as long as the latency of the edge.
let k = 0
while k lt cycles
  if ok = 0
    break
  end

  * set, sb falls once ra is past 30 % of vdd
  let set_start[k] = time[length(time)-1]
  alter vsrc_b dc = 0
  delete all
  stop when v(ra) gt $&vflip
  resume
  let tnow = time[length(time)-1]
  if tnow ge tlimit
    let ok = 0
    break
  end
  let set_mid[k] = tnow
  let latency = tnow - set_start[k]
  alter vsrc_b dc = $&vsup
  let tnext = tnow + latency
  delete all
  stop when time gt $&tnext
  resume
  let set_quiet[k] = time[length(time)-1]
  let tnext = set_quiet[k] + latency
  delete all
  stop when time gt $&tnext
  resume
  let set_end[k] = time[length(time)-1]

  * reset, sa falls once rb is past 30 % of vdd
  let reset_start[k] = set_end[k]
  alter vsrc_a dc = 0
  delete all
  stop when v(rb) gt $&vflip
  resume
  let tnow = time[length(time)-1]
  if tnow ge tlimit
    let ok = 0
    break
  end
  let reset_mid[k] = tnow
  let latency = tnow - reset_start[k]
  alter vsrc_a dc = $&vsup
  let tnext = tnow + latency
  delete all
  stop when time gt $&tnext
  resume
  let reset_quiet[k] = time[length(time)-1]
  let tnext = reset_quiet[k] + latency
  delete all
  stop when time gt $&tnext
  resume
  let reset_end[k] = time[length(time)-1]

  let k = k + 1
end
if ok = 0
  echo "out_latch: stuck, an edge did not come before the time limit"
  quit
end

* out edges after the release, counted on mid-rail crossings
let above = v(out) gt vmid
let points = length(above)
let after = time[1,points-1] gt released
let steps = (above[1,points-1] - above[0,points-2])*after
let out_rises = mean(steps gt 0)*(points-1)
let out_falls = mean(steps lt 0)*(points-1)
let out_edges = out_rises + out_falls
print out_edges
if out_rises ne cycles or out_falls ne cycles
  echo "out_latch: out made $&out_rises rising and $&out_falls falling edges, expected $&cycles of each"
  quit
end

* full swing and static current in every quiet window
let idd_high = vector(cycles)
let idd_low = vector(cycles)
let k = 0
while k lt cycles
  let from = set_quiet[k]
  let to = set_end[k]
  let high_min = -1
  meas tran high_min min v(out) from=$&from to=$&to > /dev/null
  let current = 1
  meas tran current avg i(vdd) from=$&from to=$&to > /dev/null
  let idd_high[k] = -current
  let from = reset_quiet[k]
  let to = reset_end[k]
  let low_max = 2*vsup
  meas tran low_max max v(out) from=$&from to=$&to > /dev/null
  let current = 1
  meas tran current avg i(vdd) from=$&from to=$&to > /dev/null
  let idd_low[k] = -current
  if high_min lt vhigh or low_max gt vlow
    echo "out_latch: out is not within 10 % of the rails in cycle $&k"
    let ok = 0
  end
  if idd_high[k] le 0 or idd_low[k] le 0
    echo "out_latch: no supply current found in cycle $&k"
    let ok = 0
  end
  let k = k + 1
end
if ok = 0
  quit
end

* The first cycle settles the block. Edges are judged from the second on, each
* against the quiet windows on either side of it.
let out_rise = 0
let out_fall = 0
let charge_rise = -1e3
let charge_fall = -1e3
let delay_set = -1e3
let delay_reset = -1e3
let missing = 1e3
let set_measured = 1
let reset_measured = 1
let k = 1
while k lt cycles
  let from = set_start[k]
  let rise_time = missing
  let rise_mid = missing
  let delay = missing
  meas tran rise_time trig v(out) val=$&vlow rise=1 td=$&from targ v(out) val=$&vhigh rise=1 td=$&from > /dev/null
  meas tran rise_mid when v(out)=$&vmid rise=1 from=$&from > /dev/null
  if rise_time ge missing or rise_mid ge missing
    echo "out_latch: the out edge of the set in cycle $&k was not found"
    let ok = 0
    break
  end
  let out_rise = max(out_rise, rise_time)
  let sb_top = 0
  let rb_top = 0
  meas tran sb_top max v(sb) from=$&from to=$&rise_mid > /dev/null
  meas tran rb_top max v(rb) from=$&from to=$&rise_mid > /dev/null
  if sb_top gt vmid and rb_top gt vmid
    meas tran delay trig v(sb) val=$&vmid rise=1 td=$&from targ v(rb) val=$&vmid fall=1 td=$&from > /dev/null
  end
  if delay ge missing
    let set_measured = 0
  else
    let delay_set = max(delay_set, delay)
  end

  let from = reset_start[k]
  let fall_time = missing
  let fall_mid = missing
  let delay = missing
  meas tran fall_time trig v(out) val=$&vhigh fall=1 td=$&from targ v(out) val=$&vlow fall=1 td=$&from > /dev/null
  meas tran fall_mid when v(out)=$&vmid fall=1 from=$&from > /dev/null
  if fall_time ge missing or fall_mid ge missing
    echo "out_latch: the out edge of the reset in cycle $&k was not found"
    let ok = 0
    break
  end
  let out_fall = max(out_fall, fall_time)
  let sa_top = 0
  let ra_top = 0
  meas tran sa_top max v(sa) from=$&from to=$&fall_mid > /dev/null
  meas tran ra_top max v(ra) from=$&from to=$&fall_mid > /dev/null
  if sa_top gt vmid and ra_top gt vmid
    meas tran delay trig v(sa) val=$&vmid rise=1 td=$&from targ v(ra) val=$&vmid fall=1 td=$&from > /dev/null
  end
  if delay ge missing
    let reset_measured = 0
  else
    let delay_reset = max(delay_reset, delay)
  end

  * Supply charge from the input edge to as long again after out, less the
  * static current of the state before and after the out edge.
  let from = set_start[k]
  let to = rise_mid + (rise_mid - from)
  let supply_rise = missing
  meas tran supply_rise integ i(vdd) from=$&from to=$&to > /dev/null
  let leak = idd_low[k-1]*(rise_mid - from) + idd_high[k]*(to - rise_mid)
  let charge_rise = max(charge_rise, -supply_rise - leak)
  let from = reset_start[k]
  let to = fall_mid + (fall_mid - from)
  let supply_fall = missing
  meas tran supply_fall integ i(vdd) from=$&from to=$&to > /dev/null
  let leak = idd_high[k]*(fall_mid - from) + idd_low[k]*(to - fall_mid)
  let charge_fall = max(charge_fall, -supply_fall - leak)
  if supply_rise ge missing or supply_fall ge missing
    echo "out_latch: the supply charge of cycle $&k was not found"
    let ok = 0
    break
  end
  let k = k + 1
end
if ok = 0
  quit
end

let charge_rise_pc = charge_rise*1e12
let charge_fall_pc = charge_fall*1e12
let idd_out_high_pa = vecmax(idd_high[1,cycles-1])*1e12
let idd_out_low_pa = vecmax(idd_low[1,cycles-1])*1e12
let idd_static_pa = max(idd_out_high_pa, idd_out_low_pa)
let out_rise_ns = out_rise*1e9
let out_fall_ns = out_fall*1e9
let delay_set_us = delay_set*1e6
let delay_reset_us = delay_reset*1e6
print charge_rise_pc charge_fall_pc
print idd_static_pa idd_out_high_pa idd_out_low_pa
print out_rise_ns out_fall_ns
if set_measured
  print delay_set_us
else
  echo "out_latch: rb or sb stays below vdd/2, so the set delay is not defined"
end
if reset_measured
  print delay_reset_us
else
  echo "out_latch: ra or sa stays below vdd/2, so the reset delay is not defined"
end
.endc
.end
