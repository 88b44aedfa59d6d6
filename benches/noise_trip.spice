* itl1, gminsteps and srcsteps, because a failed operating point at ss and 0 C falls back to a
* transient one, and the noise analysis would then linearise around the wrong levels
.option gmin=1e-15 abstol=1e-15 itl1=1000 gminsteps=100 srcsteps=100

vsupply vdd 0 {vdd}
vsensor vdd_sensor 0 {vdd}
ven en 0 {vdd}

* sensor of a at its trip, on a supply of its own to read its current
vin in 0 dc {vdd} ac 1
xsense in out vdd_sensor 0 dls_hyst

* output latch as in the macro, the other sensor low and ra high while a falls
vidle idle_in 0 {vdd}
xidle idle_in idle vdd 0 dls_hyst
xload out idle ra rb en vdd 0 out_latch
.nodeset v(ra)={vdd} v(rb)=0

* shot noise of the pull-ups and of the input stack
* As in the footer deck, each rshot is set to 2 V_T / I from the sensor current, and its noise
* current of 2 q I is copied across its group. The input stack is taken as one transistor in
* weak inversion, whose drain sits many V_T above its source at the trip.
vshot_pull shot_pull 0 0
rshot_pull shot_pull 0 1e12
fshot_pull vdd_sensor out vshot_pull 1
vshot_stack shot_stack 0 0
rshot_stack shot_stack 0 1e12
fshot_stack out 0 vshot_stack 1

.csparam supply = {vdd}
.csparam sense_level = {sense_level}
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
set supply = "$&supply"
set sense_level = "$&sense_level"
set thermal_voltage = "$&thermal_voltage"
set band = "$&points $&band_low $&band_high"

* trip, where out rises through the level at which the output latch reacts
dc vin $supply 0 -1m
let index = 0
while v(out)[index] < $sense_level
  let index = index + 1
  if index > length(v(out)) - 1
    echo "Error: the sensor output never reached $sense_level V"
    quit 1
  end
end
if index = 0
  echo "Error: the sensor output is above $sense_level V with its input at the supply"
  quit 1
end
let before = index - 1
let trip = v(in)[before] + ($sense_level - v(out)[before]) * (v(in)[index] - v(in)[before]) / (v(out)[index] - v(out)[before])
set trip = "$&trip"

alter vin dc = $trip
op
let itrip = -i(vsensor)
let vout = v(out)
let vra = v(ra)
let vrb = v(rb)
let shot_resistance = 2 * $thermal_voltage / itrip
echo "vdlsl = $trip"
echo "itrip = $&itrip"
echo "vout = $&vout"
echo "vra = $&vra"
echo "vrb = $&vrb"
set shot_resistance = "$&shot_resistance"
alter rshot_pull = $shot_resistance
alter rshot_stack = $shot_resistance

noise v(out) vin dec $band 1
setplot previous
let model_white = 0 * frequency
foreach index 0 1 2 3
  let model_white = model_white + onoise.m.xsense.xpull{$index}.msky130_fd_pr__pfet_01v8.id^2
  let model_white = model_white + onoise.m.xsense.xinput{$index}.msky130_fd_pr__nfet_01v8.id^2
end
let model_white = sqrt(model_white)
let shot = sqrt(onoise_rshot_pull^2 + onoise_rshot_stack^2)
wrdata trip.txt onoise_spectrum inoise_spectrum model_white shot
.endc
