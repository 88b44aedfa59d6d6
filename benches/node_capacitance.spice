rastik node_capacitance: capacitance between a and b, and node capacitance of a and b, in the preset of each range
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* reltol stays at its default, because with 1e-4 the operating point at ss and 0 C does
* not converge and falls back to a transient one that leaves a and b near 0.07 V.
.option gmin=1e-15 abstol=1e-15

* a reading frequency of zero lets the deck choose its own, and the model bench sets one
.param read_hz = 0
.csparam read_hz = {read_hz}

* supplies, each macro with its own load
vdd_low vdd_low 0 {vdd}
vdd_high vdd_high 0 {vdd}
vdrive vdd_drive 0 {vdd}

* pins through kit buffers, ENABLE held low
ven enable_in 0 0
xbufen enable_in 0 0 vdd_drive vdd_drive enable sky130_fd_sc_hd__buf_1
vrangelow range_low_in 0 0
xbufrl range_low_in 0 0 vdd_drive vdd_drive range_low sky130_fd_sc_hd__buf_1
vrangehigh range_high_in 0 {vdd}
xbufrh range_high_in 0 0 vdd_drive vdd_drive range_high sky130_fd_sc_hd__buf_1

* macros and their inverter loads
xlow enable range_low out_low vdd_low 0 rastik
xloadlow out_low 0 0 vdd_low vdd_low load_low sky130_fd_sc_hd__inv_1
xhigh enable range_high out_high vdd_high 0 rastik
xloadhigh out_high 0 0 vdd_high vdd_high load_high sky130_fd_sc_hd__inv_1

* probes on a, b and the hold nodes, named as in the extracted macro
iprobe_low_a 0 xlow.a dc 0 ac 0
iprobe_low_b 0 xlow.b dc 0 ac 0
iprobe_low_ka 0 xlow.xlatch_ka dc 0 ac 0
iprobe_low_kb 0 xlow.xlatch_kb dc 0 ac 0
iprobe_high_a 0 xhigh.a dc 0 ac 0
iprobe_high_b 0 xhigh.b dc 0 ac 0
iprobe_high_ka 0 xhigh.xlatch_ka dc 0 ac 0
iprobe_high_kb 0 xhigh.xlatch_kb dc 0 ac 0

.control
set num_threads=1
option keepopinfo
echo "gmin = 1e-15"
echo "abstol = 1e-15"
set ranges = ( low high )
set ports = ( a b ka kb )

* one ac run per excited node
foreach port $ports
  foreach range $ranges
    alter @iprobe_{$range}_{$port}[acmag] = 1
  end
  ac dec 1 1m 10meg
  set ac_$port = $curplot
  foreach range $ranges
    alter @iprobe_{$range}_{$port}[acmag] = 0
  end

  * preset check on its operating point
  setplot previous
  let supply = v(vdd_low)
  foreach range $ranges
    let va = v(x{$range}.a)
    let vb = v(x{$range}.b)
    let vra = v(x{$range}.ra)
    let vrb = v(x{$range}.rb)
    if abs(va - vb) > 5m or va < 0.1 or va > 0.6 or vb < 0.1 or vb > 0.6 or vra > 0.1 * supply or vrb < 0.9 * supply
      echo "Error: $range range, run on $port, is not in the preset: a = $&va, b = $&vb, ra = $&vra, rb = $&vrb"
      quit 1
    end
  end
  setplot $ac_a
end
let points = length(frequency)
if points <> 11
  echo "Error: the ac run gave $&points points, not 11"
  quit 1
end

* admittance of a and b
* The hold switch of a node is on in the preset but off while that node discharges, so
* ka and kb are taken as ground (the Schur complement of the impedance matrix over them).
* Left free, the 72 holder drains on each would add about 20 fF to C_p.
let omega = 2 * pi * real(frequency)
foreach range $ranges
  set na = x{$range}.a
  set nb = x{$range}.b
  set nk = x{$range}.xlatch_ka
  set nl = x{$range}.xlatch_kb
  let zaa = {$ac_a}.v($na)
  let zba = {$ac_a}.v($nb)
  let zka = {$ac_a}.v($nk)
  let zla = {$ac_a}.v($nl)
  let zab = {$ac_b}.v($na)
  let zbb = {$ac_b}.v($nb)
  let zkb = {$ac_b}.v($nk)
  let zlb = {$ac_b}.v($nl)
  let zak = {$ac_ka}.v($na)
  let zbk = {$ac_ka}.v($nb)
  let zkk = {$ac_ka}.v($nk)
  let zlk = {$ac_ka}.v($nl)
  let zal = {$ac_kb}.v($na)
  let zbl = {$ac_kb}.v($nb)
  let zkl = {$ac_kb}.v($nk)
  let zll = {$ac_kb}.v($nl)
  let held = zkk * zll - zkl * zlk
  let m11 = (zak * zll - zal * zlk) / held
  let m12 = (zal * zkk - zak * zkl) / held
  let m21 = (zbk * zll - zbl * zlk) / held
  let m22 = (zbl * zkk - zbk * zkl) / held
  let s11 = zaa - m11 * zka - m12 * zla
  let s12 = zab - m11 * zkb - m12 * zlb
  let s21 = zba - m21 * zka - m22 * zla
  let s22 = zbb - m21 * zkb - m22 * zlb
  let det = s11 * s22 - s12 * s21
  let yaa = s22 / det
  let yab = -s12 / det
  let yba = -s21 / det
  let ybb = s11 / det
  let c_{$range} = real(-imag(yab) / omega) * 1e15
  let cp_a_{$range} = real(imag(yaa + yab) / omega) * 1e15
  let cp_b_{$range} = real(imag(ybb + yba) / omega) * 1e15
end

* reading frequency
* The figures are read at the highest decade at which the low range still holds its whole
* bank and no figure moves by more than 2 % up to the next decade. That decade moves with
* corner and netlist, since the low-range switches open above a few hertz at ss and 0 C and
* floating plates and wells join through leakage at low frequency. The node conductance
* does not bias the result, because the matrix is inverted exactly.
set figures = ( c_low c_high cp_a_low cp_b_low cp_a_high cp_b_high )
let chosen = -1
if read_hz > 0

  * at a given frequency, the nearest point on a log scale, with the move to the next decade
  let index = 0
  let nearest = 1e9
  while index < points - 1
    let distance = abs(log10(real(frequency[index]) / read_hz))
    if distance < nearest
      let nearest = distance
      let chosen = index
    end
    let index = index + 1
  end
  if chosen >= 0
    let worst = 0
    foreach figure $figures
      let values = $figure
      let lower = values[chosen]
      let upper = values[chosen + 1]
      if not (lower > 0)
        echo "Error: $figure is not positive at $&read_hz Hz"
        quit 1
      end
      let move = abs(upper - lower) / lower * 100
      if move > worst
        let worst = move
      end
    end
    let drift = worst
  end
else
  let index = points - 2
  while index >= 0
    let flat = 0
    if c_low[index] > 4 * c_high[index] and c_low[index + 1] > 4 * c_high[index + 1]
      let flat = 1
      let worst = 0
      foreach figure $figures
        let values = $figure
        let lower = values[index]
        let upper = values[index + 1]
        if not (lower > 0 and upper > 0)
          let flat = 0
        else
          let move = abs(upper - lower) / lower * 100
          if move > worst
            let worst = move
          end
        end
      end
      if worst > 2
        let flat = 0
      end
    end
    if flat = 1
      let chosen = index
      let drift = worst
      break
    end
    let index = index - 1
  end
end
if chosen < 0
  echo "Error: no decade from 1 mHz to 1 MHz keeps every figure positive and within 2 % over the next decade"
  quit 1
end

* figures at the reading frequency
let read_freq_hz = real(frequency[chosen])
let c_low_ff = c_low[chosen]
let c_high_ff = c_high[chosen]
let cp_a_low_ff = cp_a_low[chosen]
let cp_b_low_ff = cp_b_low[chosen]
let cp_a_high_ff = cp_a_high[chosen]
let cp_b_high_ff = cp_b_high[chosen]
let cp_max_ff = cp_a_low_ff
foreach figure cp_b_low_ff cp_a_high_ff cp_b_high_ff
  if $figure > cp_max_ff
    let cp_max_ff = $figure
  end
end

* A period holds one half-period of each node, so the charge takes the mean C_p of a and b.
let charge_low = 2 * c_low_ff + (cp_a_low_ff + cp_b_low_ff) / 2
let charge_high = 2 * c_high_ff + (cp_a_high_ff + cp_b_high_ff) / 2
let range_charge_ratio = charge_low / charge_high

echo "read_freq_hz = $&read_freq_hz"
echo "cap_drift_pct = $&drift"
echo "c_low_ff = $&c_low_ff"
echo "c_high_ff = $&c_high_ff"
echo "cp_a_low_ff = $&cp_a_low_ff"
echo "cp_b_low_ff = $&cp_b_low_ff"
echo "cp_a_high_ff = $&cp_a_high_ff"
echo "cp_b_high_ff = $&cp_b_high_ff"
echo "cp_max_ff = $&cp_max_ff"
echo "range_charge_ratio = $&range_charge_ratio"
.endc
.end
