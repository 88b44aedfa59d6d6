* itl1, gminsteps and srcsteps, because a failed operating point at ss and 0 C falls back to a
* transient one, and the noise analysis would then linearise around the wrong levels
.option gmin=1e-15 abstol=1e-15 itl1=1000 gminsteps=100 srcsteps=100

* drives of a discharge of a
vsupply vdd 0 {vdd}
vra ra 0 {vdd}
vrb rb 0 0
ven en 0 {vdd}

* a held on its ramp, its current read through hsense at 1 V per A
vhold a 0 dc {vdlsl} ac 1
hsense sense 0 vhold 1

* b on its own holder, which also delivers the bank's displacement current
isink b 0 0

xlatch ra rb en a b vdd 0 dls_latch
xsensea a sa vdd 0 dls_hyst
xsenseb b sb vdd 0 dls_hyst

* shot noise of the footer
* The kit's channel noise of these pfets in weak inversion falls short of the shot noise of
* their current. rshot, shorted by vshot, is set to 2 V_T / I_DLS, and fshot copies its noise
* current of 2 q I_DLS across the footer.
vshot shot 0 0
rshot shot 0 1e12
fshot a xlatch.za vshot 1

.csparam vdlsl = {vdlsl}
.csparam carry = {carry}
.csparam thermal_voltage = {thermal_voltage}
.csparam band_low = {band_low}
.csparam band_high = {band_high}
.csparam points = {points}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "gmin = $gmin"
echo "abstol = $abstol"
set trip = "$&vdlsl"
set carry = "$&carry"
set thermal_voltage = "$&thermal_voltage"
set band = "$&points $&band_low $&band_high"

* middle of the ramp, which starts at V_AB,H plus the kick through the bank
set level = $trip
set sink = 0
foreach pass 1 2 3 4
  alter vhold dc = $level
  alter isink dc = $sink
  op
  let sink = -$carry * i(vhold)
  let level = $trip + (1 + $carry) * (v(b) - $trip) / 2
  set sink = "$&sink"
  set level = "$&level"
end
alter vhold dc = $level
alter isink dc = $sink
op
let idls = -i(vhold)
let vabh = v(b)
let shot_resistance = 2 * $thermal_voltage / idls
echo "idls = $&idls"
echo "vabh = $&vabh"
echo "level = $level"
set shot_resistance = "$&shot_resistance"
alter rshot = $shot_resistance

noise v(sense) vhold dec $band 1
setplot previous
let footer_white = 0 * frequency
foreach index 0 1 2 3 4 5 6 7
  let footer_white = footer_white + onoise.m.xlatch.xfoot_a{$index}.msky130_fd_pr__pfet_01v8.id^2
end
let footer_white = sqrt(footer_white)
wrdata footer.txt onoise_spectrum footer_white onoise_rshot
.endc
