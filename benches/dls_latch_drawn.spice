rastik dls_latch drawn: discharge current and held level at 0.6 V and 1.8 V, latch alone
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.param supply={vdd}

* drives from kit buffers on their own supply
vsupply vdd 0 {supply}
vdrive vdd_drive 0 {supply}
vhold_in hold_in 0 0
xbufra hold_in 0 0 vdd_drive vdd_drive ra sky130_fd_sc_hd__buf_1
vrun_in run_in 0 {supply}
xbufrb run_in 0 0 vdd_drive vdd_drive rb sky130_fd_sc_hd__buf_1
xbufen run_in 0 0 vdd_drive vdd_drive en sky130_fd_sc_hd__buf_1

* a held while it sources the discharge current, b held at 0.2 V to read that current
xdut ra rb en a b vdd 0 dls_latch
isink a 0 0
vforce b 0 0.2

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"

* The nodes settle in a transient from the drives, because the operating point
* of these leakage-held nodes does not converge at ss and 0 C.
foreach name 0v6 1v8
  set supply = `echo $name | tr v .`
  alter vsupply dc = $supply
  alter vdrive dc = $supply
  alter vrun_in dc = $supply
  alter isink dc = 0
  tran 10m 20 uic
  let idls = -i(vforce)[length(time) - 1]
  set idls = "$&idls"
  alter isink dc = $idls
  tran 10m 20 uic
  let vabh = v(a)[length(time) - 1]
  let idls_pa = 1e12 * $idls
  echo "idls_{$name}_pa = $&idls_pa"
  echo "vabh_{$name}_v = $&vabh"
  set idls_{$name} = "$&idls_pa"
  set vabh_{$name} = "$&vabh"
end
let idls_spread = 100 * abs($idls_1v8 - $idls_0v6) / $idls_0v6
let vabh_shift = 1000 * ($vabh_1v8 - $vabh_0v6)
echo "idls_spread_pct = $&idls_spread"
echo "vabh_shift_mv = $&vabh_shift"
.endc
.end
