rastik dls_latch: discharge current, held level and low level
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* drives from kit buffers on their own supply at the block's voltage
vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vhold_in hold_in 0 0
xbufra hold_in 0 0 vdd_drive vdd_drive ra sky130_fd_sc_hd__buf_1
vrun_in run_in 0 {vdd}
xbufrb run_in 0 0 vdd_drive vdd_drive rb sky130_fd_sc_hd__buf_1

* a held while it sources the discharge current, b discharging freely
xdut ra rb a b vdd 0 dls_latch
isource a 0 0

* second copy with b forced to the middle of its swing
xprobe ra rb a2 b2 vdd 0 dls_latch
vforce b2 0 0.2

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"
let vcorner = @vsupply[dc]
set vcorner = "$&vcorner"

* discharge current against supply, b at 0.2 V
* each point is a transient from a cold start, since the operating point
* of these leakage-biased nodes does not converge at ss and 0 C
alter vsupply dc = 0.5
alter vdrive dc = 0.5
alter vrun_in dc = 0.5
tran 10m 100 uic
let last = length(time) - 1
let idls_0v5 = -i(vforce)[last] * 1e12
set idls_0v5 = "$&idls_0v5"
echo "idls_0v5_pa = $idls_0v5"
alter vsupply dc = 0.6
alter vdrive dc = 0.6
alter vrun_in dc = 0.6
tran 10m 100 uic
let last = length(time) - 1
let idls_0v6 = -i(vforce)[last] * 1e12
set idls_0v6 = "$&idls_0v6"
echo "idls_0v6_pa = $idls_0v6"
alter vsupply dc = 1.2
alter vdrive dc = 1.2
alter vrun_in dc = 1.2
tran 10m 100 uic
let last = length(time) - 1
let idls_1v2 = -i(vforce)[last] * 1e12
set idls_1v2 = "$&idls_1v2"
echo "idls_1v2_pa = $idls_1v2"
alter vsupply dc = 1.8
alter vdrive dc = 1.8
alter vrun_in dc = 1.8
tran 10m 100 uic
let last = length(time) - 1
let idls_1v8 = -i(vforce)[last] * 1e12
set idls_1v8 = "$&idls_1v8"
echo "idls_1v8_pa = $idls_1v8"
let spread = $idls_1v8 / $idls_0v5
echo "idls_spread = $&spread"

* levels at the corner supply
alter vsupply dc = $vcorner
alter vdrive dc = $vcorner
alter vrun_in dc = $vcorner
tran 10m 100 uic
let last = length(time) - 1
let idls = -i(vforce)[last]
let vabl = v(b)[last]
set idls = "$&idls"
set vabl = "$&vabl"
echo "vabl_v = $vabl"
alter isource dc = $idls
tran 10m 100 uic
let last = length(time) - 1
let vabh = v(a)[last]
echo "vabh_v = $&vabh"
let swing = vabh - $vabl
echo "vab_swing_v = $&swing"
.endc
.end
