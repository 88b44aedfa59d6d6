rastik out_latch drawn: release from mid-rail, then a set and a reset, at the corner's supply
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.param supply = {vdd}

* Each phase runs long enough for slow_cold, where the limiter leakage that lifts
* ra and rb is about a hundred times lower than at typical.
.param phase = 20
.param edge = 1m
.csparam supply = {supply}
.csparam phase = {phase}

vsupply vdd 0 {supply}
vdrive vdd_drive 0 {supply}
xbufen vdd_drive 0 0 vdd_drive vdd_drive en sky130_fd_sc_hd__buf_1

* sensor outputs: sa high in the second phase, sb high in the fourth
vset set_drive 0 pwl(0 0 {phase} 0 {phase + edge} {supply} {2 * phase} {supply} {2 * phase + edge} 0)
vreset reset_drive 0 pwl(0 0 {3 * phase} 0 {3 * phase + edge} {supply} {4 * phase} {supply} {4 * phase + edge} 0)
rset set_drive sa 1meg
rreset reset_drive sb 1meg

xdut sa sb ra rb en vdd 0 out_latch

* loads: the g3 footer and hold switch gates on ra and rb, and the output drive's input on rb
xra_n 0 ra 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xra_p vdd ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb_n 0 rb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb_p vdd rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_n 0 rb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p vdd rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* both outputs start at mid-rail
.ic v(ra)={supply / 2} v(rb)={supply / 2}

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"

save v(ra) v(rb)
let stop = 5 * phase
tran 10m $&stop uic
linearize v(ra) v(rb)

* levels at the end of the release, of the hold after the set and of the hold after the reset
let samples = length(time) - 1
let release = floor(samples / 5)
let ra_release = v(ra)[release]
let rb_release = v(rb)[release]
let ra_set = v(ra)[3 * release]
let rb_set = v(rb)[3 * release]
let ra_reset = v(ra)[samples]
let rb_reset = v(rb)[samples]
let split = 100 * abs(ra_release - rb_release) / supply
let set_error = 100 * max(ra_set, supply - rb_set) / supply
let reset_error = 100 * max(rb_reset, supply - ra_reset) / supply
let worst = max(100 - split, max(set_error, reset_error))
echo "split_pct = $&split"
echo "set_error_pct = $&set_error"
echo "reset_error_pct = $&reset_error"
echo "latch_error_pct = $&worst"
.endc
.end
