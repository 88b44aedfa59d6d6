rastik range_bank: capacitance, parasitic and leakage of a and b in each range
.option gmin=1e-18 abstol=1e-18 method=gear

* levels of a and b
.param held = 0.35
.param top = 0.5
.param bottom = 0.1
.param middle = 0.25
.param drift = 0.05

* The ramps follow the discharge current, taken as 55 zero-bias replica pfets (2.5 pA at
* typical), but the low range never ramps slower than 1 V/s. That is 100 times the slow and
* cold discharge, which tests the on switches at 0.5 V there. The high range ramps 8 times faster.
* The operating point does not converge at ss and 0 C with gmin this small, so the buffers settle
* in the transient for the time the discharge current takes to move a node by the full swing.
.param replicas = 55
.param c_low = 2.4e-12
.param slope = 1
.param settle = 1

* timeline, both banks start together
.param ramp_low = {(top - bottom) / slope}
.param ramp_high = {ramp_low / 8}
.param hold = {ramp_low / 2}
.param low_down = {settle + ramp_low}
.param low_up = {low_down + hold}
.param low_end = {low_up + ramp_low}
.param high_down = {settle + ramp_high}
.param high_up = {high_down + hold}
.param high_end = {high_up + ramp_high}
.param stop = {low_end + hold}
.csparam replicas = {replicas}
.csparam c_low = {c_low}
.csparam ramp_low = {ramp_low}
.csparam ramp_high = {ramp_high}
.csparam hold = {hold}
.csparam settle = {settle}
.csparam low_down = {low_down}
.csparam low_up = {low_up}
.csparam low_end = {low_end}
.csparam high_down = {high_down}
.csparam high_up = {high_up}
.csparam high_end = {high_end}
.csparam stop = {stop}
.csparam swing = {top - bottom}
.csparam drift = {drift}
.csparam top = {top}
.csparam bottom = {bottom}
.csparam vdd = {vdd}

* supplies, one for each measured bank and one for the slow pair
vdd_low vdd_low 0 {vdd}
vdd_high vdd_high 0 {vdd}
vdd_slow vdd_slow 0 {vdd}
vbuffer vbuffer 0 {vdd}

* range drivers
xbuffer_low 0 0 0 vbuffer vbuffer range_low sky130_fd_sc_hd__buf_1
xbuffer_high vbuffer 0 0 vbuffer vbuffer range_high sky130_fd_sc_hd__buf_1

* replica of the discharge current
vreplica_source replica_source 0 {held}
vreplica_drain replica_drain 0 {bottom}
xreplica replica_drain replica_source replica_source replica_source sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* a ramps down and up through the full swing while b is held, as in the oscillator
va_low drive_a_low 0 pwl(0 {top} {settle} {top} {low_down} {bottom} {low_up} {bottom} {low_end} {top} {stop} {top})
va_high drive_a_high 0 pwl(0 {top} {settle} {top} {high_down} {bottom} {high_up} {bottom} {high_end} {top} {stop} {top})
vb_low drive_b_low 0 {held}
vb_high drive_b_high 0 {held}

* source impedance
ra_low drive_a_low a_low 1meg
rb_low drive_b_low b_low 1meg
ra_high drive_a_high a_high 1meg
rb_high drive_b_high b_high 1meg

xlow a_low b_low range_low vdd_low 0 range_bank
xhigh a_high b_high range_high vdd_high 0 range_bank

* a and b near the middle of the swing, drifting apart slower than the discharge
va_slow drive_a_slow 0 pwl(0 {middle} {settle} {middle} {1.5 * settle} {middle - drift} {2.5 * settle} {middle + drift} {3 * settle} {middle})
vb_slow drive_b_slow 0 pwl(0 {middle} {settle} {middle} {1.5 * settle} {middle + drift} {2.5 * settle} {middle - drift} {3 * settle} {middle})
ra_slow_low drive_a_slow a_slow_low 1meg
rb_slow_low drive_b_slow b_slow_low 1meg
ra_slow_high drive_a_slow a_slow_high 1meg
rb_slow_high drive_b_slow b_slow_high 1meg
xslow_low a_slow_low b_slow_low range_low vdd_slow 0 range_bank
xslow_high a_slow_high b_slow_high range_high vdd_slow 0 range_bank

.control
set num_threads=1
echo "gmin = 1e-18"
echo "abstol = 1e-18"

* ramp slope and settling time from the replica
tran 1u 10u
let replica = abs(i(vreplica_drain)[length(time) - 1])
let slope_set = replicas * replica / c_low
let settle_set = (top - bottom) / slope_set
if slope_set < 1
  let slope_set = 1
end
alterparam slope = $&slope_set
alterparam settle = $&settle_set
reset

* The slow run uses the gmin of the macro deck. At ss and 0 C the range buffers must hold their
* levels against leakage of that size, which the ramps at gmin 1e-18 do not show.
option gmin=1e-15
echo "gmin_slow = 1e-15"
save v(a_slow_low) v(b_slow_low) v(a_slow_high) v(b_slow_high)
save v(xslow_low.gate_n) v(xslow_low.gate_p) v(xslow_low.top_a) v(xslow_low.bottom_a)
save v(xslow_high.gate_n) v(xslow_high.gate_p)
let step = settle / 200
let slow_stop = 3 * settle
tran $&step $&slow_stop 0 $&step
linearize v(a_slow_low) v(b_slow_low) v(a_slow_high) v(b_slow_high) v(xslow_low.gate_n) v(xslow_low.gate_p) v(xslow_low.top_a) v(xslow_low.bottom_a) v(xslow_high.gate_n) v(xslow_high.gate_p)

* levels over the slow drift, after one settling time at the middle
let step = settle / 200
let n_start = floor(settle / step + 0.5)
let n_end = length(time) - 1
let level = v(xslow_low.gate_n)
let slow_gate_n_on = vecmin(level[n_start, n_end]) / vdd * 100
let level = v(xslow_low.gate_p)
let slow_gate_p_on = vecmax(level[n_start, n_end]) / vdd * 100
let level = v(xslow_high.gate_n)
let slow_gate_n_off = vecmax(level[n_start, n_end]) / vdd * 100
let higher = (v(a_slow_high) + v(b_slow_high) + abs(v(a_slow_high) - v(b_slow_high))) / 2
let margin = v(xslow_high.gate_p) - higher
let slow_gate_p_margin = vecmin(margin[n_start, n_end]) * 1e3
let error = abs(v(a_slow_low) - v(b_slow_low) - v(xslow_low.top_a) + v(xslow_low.bottom_a))
let slow_lag = vecmax(error[n_start, n_end]) / (2 * drift) * 100
echo "slow_gate_n_on_pct = $&slow_gate_n_on"
echo "slow_gate_p_on_pct = $&slow_gate_p_on"
echo "slow_gate_n_off_pct = $&slow_gate_n_off"
echo "slow_gate_p_margin_mv = $&slow_gate_p_margin"
echo "slow_lag_pct = $&slow_lag"
set slow_held = 1
if slow_gate_n_on < 90 | slow_gate_p_on > 10 | slow_gate_n_off > 10 | slow_gate_p_margin < 0
  set slow_held = 0
end

option gmin=1e-18
save i(va_low) i(vb_low) i(va_high) i(vb_high) i(vdd_low) i(vdd_high)
save v(xlow.gate_n) v(xlow.gate_p) v(xhigh.gate_n) v(xhigh.gate_p)
save v(a_low) v(b_low) v(xlow.top_a) v(xlow.bottom_a)
let step = ramp_high / 100
let limit = ramp_high / 20
tran $&step $&stop 0 $&limit
linearize i(va_low) i(vb_low) i(va_high) i(vb_high) i(vdd_low) i(vdd_high) v(xlow.gate_n) v(xlow.gate_p) v(xhigh.gate_n) v(xhigh.gate_p) v(a_low) v(b_low) v(xlow.top_a) v(xlow.bottom_a)

* sample indices
let step = ramp_high / 100
let n_settle = floor(settle / step + 0.5)
let n_low_down = floor(low_down / step + 0.5)
let n_low_up = floor(low_up / step + 0.5)
let n_low_end = floor(low_end / step + 0.5)
let n_high_down = floor(high_down / step + 0.5)
let n_high_up = floor(high_up / step + 0.5)
let n_high_end = floor(high_end / step + 0.5)
let n_stop = length(time) - 1
let n_half = floor(hold / 2 / step)

* The charge into b over a ramp is C_ab times the swing, and leakage cancels between the
* falling and the rising ramp. The charge into a also carries a's own capacitance to ground.
let qa = integ(i(va_low))
let qb = integ(i(vb_low))
let cab_low = (qb[n_low_end] - qb[n_low_up] - qb[n_low_down] + qb[n_settle]) / (2 * swing) * 1e15
let ca_low = (qa[n_low_down] - qa[n_settle] - qa[n_low_end] + qa[n_low_up]) / (2 * swing) * 1e15
let qa = integ(i(va_high))
let qb = integ(i(vb_high))
let cab_high = (qb[n_high_end] - qb[n_high_up] - qb[n_high_down] + qb[n_settle]) / (2 * swing) * 1e15
let ca_high = (qa[n_high_down] - qa[n_settle] - qa[n_high_end] + qa[n_high_up]) / (2 * swing) * 1e15
let cp_a_low = ca_low - cab_low
let cp_a_high = ca_high - cab_high
let cab_ratio = cab_low / cab_high

* lag of the switched halves behind a - b at the end of the low-range fall
let lag = v(a_low) - v(b_low) - v(xlow.top_a) + v(xlow.bottom_a)
let lag_pct = -lag[n_low_down] / swing * 100

* leakage into a over the second half of each hold, the worse of the two levels
let current = i(va_low)
let at_bottom = mean(current[n_low_up - n_half, n_low_up - 2])
let at_top = mean(current[n_stop - n_half, n_stop])
let leak_low = at_bottom
if abs(at_top) > abs(at_bottom)
  let leak_low = at_top
end
let current = i(va_high)
let at_bottom = mean(current[n_high_up - n_half, n_high_up - 2])
let at_top = mean(current[n_stop - n_half, n_stop])
let leak_high = at_bottom
if abs(at_top) > abs(at_bottom)
  let leak_high = at_top
end
let leak_low_fa = leak_low * 1e15
let leak_high_fa = leak_high * 1e15

let current = -i(vdd_low)
let idd_low_fa = mean(current[n_settle, n_stop]) * 1e15
let current = -i(vdd_high)
let idd_high_fa = mean(current[n_settle, n_stop]) * 1e15
let slope_low = swing / ramp_low

* levels at the start of the ramps
let level = v(xlow.gate_n)
let gate_n_on = level[n_settle]
let level = v(xlow.gate_p)
let gate_p_on = level[n_settle]
let level = v(xhigh.gate_n)
let gate_n_off = level[n_settle]
let level = v(xhigh.gate_p)
let gate_p_off = level[n_settle]

* print nothing unless both banks were in their range when the ramps started
if gate_n_on - gate_p_on > 0.3 & gate_p_off - gate_n_off > 0.3 & $slow_held > 0
  echo "slope_low_v_per_s = $&slope_low"
  echo "cab_low_ff = $&cab_low"
  echo "cab_high_ff = $&cab_high"
  echo "cab_ratio = $&cab_ratio"
  echo "lag_pct = $&lag_pct"
  echo "cp_a_ff = $&cp_a_high"
  echo "cp_a_low_ff = $&cp_a_low"
  echo "leak_a_high_fa = $&leak_high_fa"
  echo "leak_a_low_fa = $&leak_low_fa"
  echo "idd_low_fa = $&idd_low_fa"
  echo "idd_high_fa = $&idd_high_fa"
  echo "gate_n_on_v = $&gate_n_on"
  echo "gate_p_off_v = $&gate_p_off"
else
  echo "error: the range buffers had not settled, or lost their levels in the slow run"
end
.endc

.end
