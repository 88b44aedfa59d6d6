rastik dls_hyst drawn: trip level and output levels at the corner's supply, output latch gates as load
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.param supply = {vdd}
.csparam supply = {supply}

vsupply vdd 0 {supply}
vdrive drive 0 {supply}
rdrive drive in 1meg
xdut in out vdd 0 dls_hyst

* the set input of out_latch: gates of xup_a_s and xdown_a_s
xload_p vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_n 0 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"

* levels read 0.1 V either side of the mid-rail crossing, on a 1 mV sweep
dc vdrive $&supply 0 -1m
let half = supply / 2
let index = 0
let last = length(v(out)) - 101
while v(out)[index] < half
  let index = index + 1
  if index > last
    echo "error: out never crossed mid-rail"
    quit 1
  end
end
if index < 100
  echo "error: trip within 0.1 V of the supply"
  quit 1
end
let trip = v(in)[index]
let high = v(out)[index + 100]
let low = v(out)[index - 100]
let error = 100 * max(low, supply - high) / supply
echo "vdlsl_v = $&trip"
echo "out_high_v = $&high"
echo "out_low_v = $&low"
echo "rail_error_pct = $&error"
.endc
.end
