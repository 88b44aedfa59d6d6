rastik out_latch: release from the balanced point, then set and reset from sensor outputs
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.param supply={vdd}

vsupply vdd 0 {supply}
vdrive vdd_drive 0 {supply}
ven_in en_in 0 {supply}
xbufen en_in 0 0 vdd_drive vdd_drive en sky130_fd_sc_hd__buf_1

* sensors on slowly falling nodes, so the set inputs rise at the loop's own rate
vnode_a node_a 0 0.5
vnode_b node_b 0 0.5
xsensea node_a sa vdd 0 dls_hyst
xsenseb node_b sb vdd 0 dls_hyst

* latch, with its loads: the g3 footer and hold switches, and the output drive into inv_1
xdut sa sb ra rb en vdd 0 out_latch
xlatch ra rb en a b vdd 0 dls_latch
ca a 0 300f
cb b 0 300f
xdrive rb out vdd 0 out_drive
xload out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1

* both outputs start at mid-rail
.ic v(ra)={supply/2} v(rb)={supply/2}

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"

* Each step runs long enough for slow_cold, where the leakage that moves
* these nodes is about a hundred times lower than at typical.
let worst = 0
foreach name 0v5 1v8
  set supply = `echo $name | tr v .`
  alterparam supply = $supply
  reset
  alter vnode_a dc = 0.5
  alter vnode_b dc = 0.5
  tran 10m 20 uic
  let split = 100 * abs(v(ra)[length(time) - 1] - v(rb)[length(time) - 1]) / $supply
  echo "split_{$name}_pct = $&split"
  if 100 - split > worst
    let worst = 100 - split
  end
  set worst = "$&worst"
  destroy all
  let worst = $worst

  * set from a, then reset from b, each node pulled to 0 V
  alter vnode_a dc = 0
  tran 10m 60 uic
  let ra_set = v(ra)[length(time) - 1]
  let rb_set = v(rb)[length(time) - 1]
  let error = 100 * max(ra_set, $supply - rb_set) / $supply
  echo "set_error_{$name}_pct = $&error"
  if error > worst
    let worst = error
  end
  set worst = "$&worst"
  destroy all
  let worst = $worst
end
echo "latch_error_pct = $&worst"
.endc
.end
