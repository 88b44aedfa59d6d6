rastik dls_latch: discharge current, held level and sensor trip against supply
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

* a held while it sources the discharge current, b held at 0.2 V to read that current
xdut ra rb vdd a b vdd 0 dls_latch
xsensea a sa vdd 0 dls_hyst
xsenseb b sb vdd 0 dls_hyst
isink a 0 0
vforce b 0 0.2

* sensor alone, input swept for its trip level, read where out passes 0.2 V, where the output latch reacts
vtrip trip 0 0.3
xsense trip out vdd 0 dls_hyst
cout out 0 2f

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"

* Every point settles in a transient from the drives, since the operating point
* of these leakage-held nodes does not converge at ss and 0 C.
foreach name 0v5 0v6 1v2 1v8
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
  set vabh = "$&vabh"
  dc vtrip 0.5 0 -0.001
  let index = 0
  while v(out)[index] < 0.2
    let index = index + 1
    if index > length(v(out)) - 2
      echo "Error: sensor never tripped at $supply V"
      quit 1
    end
  end
  let vdlsl = v(trip)[index]
  let idls_pa = 1e12 * $idls
  let dv = $vabh - vdlsl
  echo "idls_{$name}_pa = $&idls_pa"
  echo "vabh_{$name}_v = $vabh"
  echo "vdlsl_{$name}_v = $&vdlsl"
  echo "dv_{$name}_v = $&dv"
  set dv_{$name} = "$&dv"
  set idls_{$name} = "$&idls_pa"
end
let dvs = vector(4)
let dvs[0] = $dv_0v5
let dvs[1] = $dv_0v6
let dvs[2] = $dv_1v2
let dvs[3] = $dv_1v8
let currents = vector(4)
let currents[0] = $idls_0v5
let currents[1] = $idls_0v6
let currents[2] = $idls_1v2
let currents[3] = $idls_1v8
let dv_min_mv = 1000 * vecmin(dvs)
echo "dv_min_mv = $&dv_min_mv"

* a spread over a dV that is not positive would read as small, so it is left out
if vecmin(dvs) > 0
  let dv_spread = 100 * (vecmax(dvs) - vecmin(dvs)) / $dv_0v6
  echo "dv_spread_pct = $&dv_spread"
else
  echo "no dv_spread_pct, as dV is not positive at every supply"
end
let idls_spread = 100 * (vecmax(currents) - vecmin(currents)) / $idls_0v6
echo "idls_spread_pct = $&idls_spread"
.endc
.end
