range_bank block bench: capacitance, off leakage and supply current in both ranges

.option gmin=1e-18 abstol=1e-18 method=gear

* drive levels
.param vcm = 0.3
.param swing = 0.2
.param cm_swing = 0.1
.param leak_low = 0.1
.param leak_high = 0.5

* The drive slope follows the corner. The control block sets it to the zero-bias leakage of a
* minimum pfet, the kind of current that discharges a and b, over the nominal low-range
* capacitance (about 2 V/s at tt). A fixed slope would show the off switches as closed at ff
* and the on switches as lagging at ss.
.param c_nominal = 1.2e-12
.param slope = 2

* timeline, low-range bank (slope) and high-range bank (8 slope)
.param tq = {swing / slope}
.param tc = {cm_swing / slope}
.param tqh = {tq / 8}
.param tch = {tc / 8}
.param t0 = {4 * tq}
.param l1 = {t0 + tq}
.param l2 = {l1 + 2 * tq}
.param l3 = {l2 + 2 * tq}
.param l4 = {l3 + tq}
.param lc0 = {l4 + tq / 4}
.param lc1 = {lc0 + tc}
.param lc2 = {lc1 + 2 * tc}
.param lc3 = {lc2 + 2 * tc}
.param lc4 = {lc3 + tc}
.param k1 = {t0 + tqh}
.param k2 = {k1 + 2 * tqh}
.param k3 = {k2 + 2 * tqh}
.param k4 = {k3 + tqh}
.param kc0 = {k4 + tqh / 4}
.param kc1 = {kc0 + tch}
.param kc2 = {kc1 + 2 * tch}
.param kc3 = {kc2 + 2 * tch}
.param kc4 = {kc3 + tch}
.param hold = {4 * tqh}
.param h0 = {lc4 + tq / 4}
.param p1 = {h0 + tqh / 8}
.param p2 = {p1 + hold}
.param h1 = {p2 + tqh / 8}
.param h2 = {h1 + hold}
.param h3 = {h2 + tqh / 8}
.param h4 = {h3 + hold}
.csparam c_nominal = {c_nominal}
.csparam swing = {swing}
.csparam hold = {hold}
.csparam tq = {tq}
.csparam tc = {tc}
.csparam tqh = {tqh}
.csparam tch = {tch}
.csparam t0 = {t0}
.csparam l1 = {l1}
.csparam l2 = {l2}
.csparam lc1 = {lc1}
.csparam lc2 = {lc2}
.csparam k1 = {k1}
.csparam k2 = {k2}
.csparam kc1 = {kc1}
.csparam kc2 = {kc2}
.csparam h1 = {h1}
.csparam h2 = {h2}
.csparam h4 = {h4}

* supplies, one per bank so that each range has its own current
vdd_low vdd_low 0 {vdd}
vdd_high vdd_high 0 {vdd}
vbuf vbuf 0 {vdd}

* range drivers
xbuf_low 0 0 0 vbuf vbuf range_low sky130_fd_sc_hd__buf_1
xbuf_high vbuf 0 0 vbuf vbuf range_high sky130_fd_sc_hd__buf_1

* slope reference, a minimum pfet at zero bias across 0.2 V
vref_top ref_top 0 {vcm}
vref_bottom ref_bottom 0 {leak_low}
xref ref_bottom ref_top ref_top ref_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* a and b: differential triangle, common-mode triangle, both high to charge the peak, then
* the two leakage holds
va_low drive_a_low 0 pwl(0 {vcm} {t0} {vcm} {l1} {vcm + swing / 2} {l2} {vcm - swing / 2}
+ {l3} {vcm + swing / 2} {l4} {vcm} {lc0} {vcm} {lc1} {vcm + cm_swing} {lc2} {vcm - cm_swing}
+ {lc3} {vcm + cm_swing} {lc4} {vcm} {h0} {vcm} {p1} {leak_high} {p2} {leak_high}
+ {h1} {leak_low} {h2} {leak_low} {h3} {leak_high} {h4} {leak_high})
vb_low drive_b_low 0 pwl(0 {vcm} {t0} {vcm} {l1} {vcm - swing / 2} {l2} {vcm + swing / 2}
+ {l3} {vcm - swing / 2} {l4} {vcm} {lc0} {vcm} {lc1} {vcm + cm_swing} {lc2} {vcm - cm_swing}
+ {lc3} {vcm + cm_swing} {lc4} {vcm} {h0} {vcm} {p1} {leak_high} {p2} {leak_high}
+ {h1} {leak_high} {h2} {leak_high} {h3} {leak_low} {h4} {leak_low})
va_high drive_a_high 0 pwl(0 {vcm} {t0} {vcm} {k1} {vcm + swing / 2} {k2} {vcm - swing / 2}
+ {k3} {vcm + swing / 2} {k4} {vcm} {kc0} {vcm} {kc1} {vcm + cm_swing} {kc2} {vcm - cm_swing}
+ {kc3} {vcm + cm_swing} {kc4} {vcm} {h0} {vcm} {p1} {leak_high} {p2} {leak_high}
+ {h1} {leak_low} {h2} {leak_low} {h3} {leak_high} {h4} {leak_high})
vb_high drive_b_high 0 pwl(0 {vcm} {t0} {vcm} {k1} {vcm - swing / 2} {k2} {vcm + swing / 2}
+ {k3} {vcm - swing / 2} {k4} {vcm} {kc0} {vcm} {kc1} {vcm + cm_swing} {kc2} {vcm - cm_swing}
+ {kc3} {vcm + cm_swing} {kc4} {vcm} {h0} {vcm} {p1} {leak_high} {p2} {leak_high}
+ {h1} {leak_high} {h2} {leak_high} {h3} {leak_low} {h4} {leak_low})

* source impedance
ra_low drive_a_low a_low 1meg
rb_low drive_b_low b_low 1meg
ra_high drive_a_high a_high 1meg
rb_high drive_b_high b_high 1meg

xlow a_low b_low range_low vdd_low 0 range_bank
xhigh a_high b_high range_high vdd_high 0 range_bank

.control
set num_threads=1
echo "gmin = 1e-18"
echo "abstol = 1e-18"

* drive slope
tran 1u 10u
let reference = abs(i(vref_bottom)[length(time) - 1])
let slope_set = reference / c_nominal
alterparam slope = $&slope_set
reset

save i(va_low) i(vb_low) i(va_high) i(vb_high) i(vdd_low) i(vdd_high)
save v(a_low) v(b_low) v(xlow.top_a) v(xlow.bottom_a) v(xlow.top_b) v(xlow.bottom_b)
save v(xlow.gate_n) v(xlow.gate_p) v(xhigh.gate_n) v(xhigh.gate_p) v(xhigh.peak)
let dt = tch / 40
set dt = $&dt
tran $dt $&h4 0 $dt

* derived traces
let ia_low = -i(va_low)
let ib_low = -i(vb_low)
let ia_high = -i(va_high)
let ib_high = -i(vb_high)
let idd_low = -i(vdd_low)
let idd_high = -i(vdd_high)
let lag = (v(a_low) - v(b_low)) - (v(xlow.top_a) - v(xlow.bottom_a))
let lag_twin = (v(b_low) - v(a_low)) - (v(xlow.top_b) - v(xlow.bottom_b))
let gate_n_on = v(xlow.gate_n)
let gate_p_on = v(xlow.gate_p)
let gate_n_off = v(xhigh.gate_n)
let gate_p_off = v(xhigh.gate_p)
let peak = v(xhigh.peak)

* window indices, centred where the triangles cross vcm
let dt = tch / 40
let n = floor(tq / 4 / dt)
let nh = floor(tqh / 4 / dt)
let nc = floor(tc / 4 / dt)
let nch = floor(tch / 4 / dt)
let i_low_dn = floor((l1 + tq) / dt)
let i_low_up = floor((l2 + tq) / dt)
let i_high_dn = floor((k1 + tqh) / dt)
let i_high_up = floor((k2 + tqh) / dt)
let i_low_cdn = floor((lc1 + tc) / dt)
let i_low_cup = floor((lc2 + tc) / dt)
let i_high_cdn = floor((kc1 + tch) / dt)
let i_high_cup = floor((kc2 + tch) / dt)
let i_hold1 = floor((h2 - hold / 2) / dt)
let i_hold1_end = floor(h2 / dt) - 2
let i_hold2 = floor((h4 - hold / 2) / dt)
let i_hold2_end = floor(h4 / dt) - 2
let i_holds = floor(h1 / dt)
let i_start = floor(t0 / dt)
let w1 = i_low_dn - n
let w2 = i_low_dn + n
set low_dn = "$&w1,$&w2"
let w1 = i_low_up - n
let w2 = i_low_up + n
set low_up = "$&w1,$&w2"
let w1 = i_high_dn - nh
let w2 = i_high_dn + nh
set high_dn = "$&w1,$&w2"
let w1 = i_high_up - nh
let w2 = i_high_up + nh
set high_up = "$&w1,$&w2"
let w1 = i_low_cdn - nc
let w2 = i_low_cdn + nc
set low_cdn = "$&w1,$&w2"
let w1 = i_low_cup - nc
let w2 = i_low_cup + nc
set low_cup = "$&w1,$&w2"
let w1 = i_high_cdn - nch
let w2 = i_high_cdn + nch
set high_cdn = "$&w1,$&w2"
let w1 = i_high_cup - nch
let w2 = i_high_cup + nch
set high_cup = "$&w1,$&w2"
set hold1 = "$&i_hold1,$&i_hold1_end"
set hold2 = "$&i_hold2,$&i_hold2_end"
set holds = "$&i_holds,$&i_hold2_end"
set start = $&i_start

linearize ia_low ib_low ia_high ib_high idd_low idd_high lag lag_twin gate_n_on gate_p_on gate_n_off gate_p_off peak
let slope_low = swing / tq
let slope_high = swing / tqh

* differential: I = (C_ab + (C_a + C_b) / 4) d(va - vb)/dt, leakage cancels between the slopes
let cap_low = (mean(ia_low[$low_up]) - mean(ia_low[$low_dn]) + mean(ib_low[$low_dn]) - mean(ib_low[$low_up])) / (4 * slope_low) * 1e15
let cap_high = (mean(ia_high[$high_up]) - mean(ia_high[$high_dn]) + mean(ib_high[$high_dn]) - mean(ib_high[$high_up])) / (4 * slope_high) * 1e15
let cap_ratio = cap_low / cap_high

* common mode: I = C_a d(va)/dt
let cap_a_low = (mean(ia_low[$low_cup]) - mean(ia_low[$low_cdn])) / (2 * slope_low) * 1e15
let cap_b_low = (mean(ib_low[$low_cup]) - mean(ib_low[$low_cdn])) / (2 * slope_low) * 1e15
let cap_a_high = (mean(ia_high[$high_cup]) - mean(ia_high[$high_cdn])) / (2 * slope_high) * 1e15
let cap_b_high = (mean(ib_high[$high_cup]) - mean(ib_high[$high_cdn])) / (2 * slope_high) * 1e15

* lag of the switched halves behind a - b, as a time constant
let tau = (mean(lag[$low_up]) - mean(lag[$low_dn]) + mean(lag_twin[$low_dn]) - mean(lag_twin[$low_up])) / (4 * slope_low)
let tau_over_period = tau / (4 * tq)

* holds, worse of the two with its sign (positive is drawn from the node into the bank)
let la1 = mean(ia_high[$hold1])
let la2 = mean(ia_high[$hold2])
let lb1 = mean(ib_high[$hold1])
let lb2 = mean(ib_high[$hold2])
let leak_a = la1
if abs(la2) > abs(la1)
  let leak_a = la2
end
let leak_b = lb1
if abs(lb2) > abs(lb1)
  let leak_b = lb2
end
let la1 = mean(ia_low[$hold1])
let la2 = mean(ia_low[$hold2])
let lb1 = mean(ib_low[$hold1])
let lb2 = mean(ib_low[$hold2])
let leak_low_a = la1
if abs(la2) > abs(la1)
  let leak_low_a = la2
end
let leak_low_b = lb1
if abs(lb2) > abs(lb1)
  let leak_low_b = lb2
end
let leak_a_pa = leak_a * 1e12
let leak_b_pa = leak_b * 1e12
let leak_low_a_pa = leak_low_a * 1e12
let leak_low_b_pa = leak_low_b * 1e12
let idd_low_pa = mean(idd_low[$holds]) * 1e12
let idd_high_pa = mean(idd_high[$holds]) * 1e12
let gate_n_on_v = mean(gate_n_on[$holds])
let gate_p_on_v = mean(gate_p_on[$holds])
let gate_n_off_v = mean(gate_n_off[$holds])
let gate_p_off_v = mean(gate_p_off[$holds])
let peak_v = mean(peak[$hold2])
let tau_ms = tau * 1e3
let tau_pct = tau_over_period * 100

* The operating point fails at ss with gmin this small, and the transient then starts from a
* wrong state. The triangles start only after 4 tq, and the buffer must have settled by then.
let settled_low = gate_n_on[$start] - gate_p_on[$start]
let settled_high = gate_p_off[$start] - gate_n_off[$start]

* print nothing unless both banks were driven from a settled state and read a capacitance
if settled_low > 0.3 & settled_high > 0.3
  if cap_high > 1 & cap_low > 1
    echo "slope_v_per_s = $&slope_low"
    echo "cap_low_ff = $&cap_low"
    echo "cap_high_ff = $&cap_high"
    echo "cap_ratio = $&cap_ratio"
    echo "cap_a_ff = $&cap_a_low"
    echo "cap_b_ff = $&cap_b_low"
    echo "cap_a_ff = $&cap_a_high"
    echo "cap_b_ff = $&cap_b_high"
    echo "leak_a_pa = $&leak_a_pa"
    echo "leak_b_pa = $&leak_b_pa"
    echo "leak_a_low_pa = $&leak_low_a_pa"
    echo "leak_b_low_pa = $&leak_low_b_pa"
    echo "idd_pa = $&idd_low_pa"
    echo "idd_pa = $&idd_high_pa"
    echo "follow_tau_ms = $&tau_ms"
    echo "follow_tau_pct = $&tau_pct"
    echo "gate_n_on_v = $&gate_n_on_v"
    echo "gate_p_on_v = $&gate_p_on_v"
    echo "gate_n_off_v = $&gate_n_off_v"
    echo "gate_p_off_v = $&gate_p_off_v"
    echo "peak_v = $&peak_v"
  else
    echo "error: the bank reads no capacitance"
  end
else
  echo "error: the range buffer had not settled when the drive started"
end
.endc

.end
