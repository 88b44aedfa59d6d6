rastik dls_hyst: trip level and output levels against supply, output latch as load
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.param supply={vdd}

vsupply vdd 0 {supply}
vdrive vdd_drive 0 {supply}
ven_in en_in 0 {supply}
xbufen en_in 0 0 vdd_drive vdd_drive en sky130_fd_sc_hd__buf_1
vin in 0 0.3
xdut in out vdd 0 dls_hyst
xidle idle_in idle vdd 0 dls_hyst
vidle idle_in 0 0.5
xload out idle ra rb en vdd 0 out_latch

.control
set num_threads=1
echo "gmin = 1e-15"
echo "abstol = 1e-15"

* levels read 0.1 V either side of the trip, error in percent of the supply
let worst = 0
foreach name 0v5 0v6 1v2 1v8
  set supply = `echo $name | tr v .`
  alter vsupply dc = $supply
  alter vdrive dc = $supply
  alter ven_in dc = $supply
  dc vin 0.6 0 -0.001
  let index = 0
  while v(out)[index] < 0.2
    let index = index + 1
    if index > length(v(out)) - 2
      echo "Error: sensor never tripped at $supply V"
      quit 1
    end
  end
  let trip = v(in)[index]
  let high = v(out)[index + 100]
  let low = v(out)[index - 100]
  echo "vdlsl_{$name}_v = $&trip"
  echo "out_high_{$name}_v = $&high"
  echo "out_low_{$name}_v = $&low"
  let error = 100 * max(low, $supply - high) / $supply
  if error > worst
    let worst = error
  end
  set worst = "$&worst"
  destroy all
  let worst = $worst
end
echo "rail_error_pct = $&worst"
.endc
.end
