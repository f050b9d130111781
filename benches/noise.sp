huamix DSB noise figure from the switching and held quad

.include cells/huamix_core.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

.param frf=2.45e9
.param vrf={sqrt(8*100*1e-3*10**(-30/10))}

.include benches/controls.inc

* RF tone at -30 dBm available, unit differential EMF for the held gain
vsp sp 0 dc 0 ac 0.5 sin(0 {vrf/2} {frf})
vsn sn 0 dc 0 ac -0.5 sin(0 {-vrf/2} {frf})

.include benches/lo_source.inc

.include benches/fixture.inc

* coupling extension for the held runs, negligible while switching
cnp sp1 rfp 1e-18
cnn sn1 rfn 1e-18

* gate holders, open while switching
ihp 0 xcore.xquad.gp dc 0
ihn 0 xcore.xquad.gn dc 0

* source temperature replica, 100 ohm into a silent 100 ohm
vcheck check 0 dc 0 ac 1
rcheck check check1 100
rcheck_load check1 0 100 noisy=0

* 8 ps and gear at reltol 1e-3, as in the gain bench
.option method=gear reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames

* The resistor noise of ngspice 45 runs at the instance temp plus TNOM in
* Celsius, so -10.15 with TNOM at 27 gives 290 K; the replica reads it back.
set source_temp = -10.15

* 5 pF at 2.44 GHz is 1.22 nF at 10 MHz
set coupling_extra = 1.215e-9

* switching record for the gain and the gate split
save v(ifp) v(ifn) v(rfp) v(rfn) v(xcore.xquad.gp) v(xcore.xquad.gn)
tran 8p 120n 0 8p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let vsplit = v(xcore.xquad.gp) - v(xcore.xquad.gn)
wrdata noise_tran.txt vif vrf vsplit
meas tran split_high max vsplit from=20n to=120n
meas tran split_low min vsplit from=20n to=120n
let peak = max(abs(split_high), abs(split_low))
set peak = "$&peak"
echo "noise: largest gate split $peak V while switching"

* The save list of the switching run leaves .noise with nothing to write
delete all

* Go back to Sparse, because ngspice runs no .noise analysis with KLU
option sparse

* held state with the source of use at 10 MHz
alter rsp temp = $source_temp
alter rsn temp = $source_temp
alter rcheck temp = $source_temp
alter cnp c = $coupling_extra
alter cnn c = $coupling_extra

* split at rest, before .noise leaves the operating point
op
let split_rest = v(xcore.xquad.gp) - v(xcore.xquad.gn)
set split_rest = "$&split_rest"

* read back the source temperature
noise v(check1) vcheck lin 1 10meg 10meg
let kelvin = onoise_spectrum^2 / (1.380649e-23 * 100)
set kelvin = "$&kelvin"
echo "kelvin" > noise_source.txt
echo "$kelvin" >> noise_source.txt
echo "noise: source resistors at $kelvin K"

* calibrate the holders from rest and one trial current
alter ihp dc = 50u
alter ihn dc = -50u
op
let per_amp = (v(xcore.xquad.gp) - v(xcore.xquad.gn) - $split_rest) / 50u
set per_amp = "$&per_amp"
echo "noise: split $split_rest V at rest, $per_amp V/A from the holders"

* held noise at each split, dense where the ramps are
echo "fraction target reached current psd" > noise_held.txt
foreach fraction -1 -0.8 -0.6 -0.45 -0.3 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.3 0.45 0.6 0.8 1
  let target = $fraction * $peak
  let current = (target - $split_rest) / $per_amp
  let opposite = -current
  set target = "$&target"
  set current = "$&current"
  set opposite = "$&opposite"
  alter ihp dc = $current
  alter ihn dc = $opposite
  op
  let reached = v(xcore.xquad.gp) - v(xcore.xquad.gn)
  set reached = "$&reached"
  noise v(ifp,ifn) vsp lin 1 10meg 10meg
  let psd = onoise_spectrum^2
  set psd = "$&psd"
  echo "$fraction $target $reached $current $psd" >> noise_held.txt
  echo "noise: split $reached V for $target V, $psd V2/Hz"
end

* held gain from the source EMF at both peak splits
echo "fraction reached gain" > noise_ac.txt
foreach fraction -1 1
  let target = $fraction * $peak
  let current = (target - $split_rest) / $per_amp
  let opposite = -current
  set current = "$&current"
  set opposite = "$&opposite"
  alter ihp dc = $current
  alter ihn dc = $opposite
  op
  let reached = v(xcore.xquad.gp) - v(xcore.xquad.gn)
  set reached = "$&reached"
  ac lin 1 10meg 10meg
  let held = abs(v(ifp) - v(ifn))
  set held = "$&held"
  echo "$fraction $reached $held" >> noise_ac.txt
  echo "noise: held gain $held at split $reached V"
end
.endc
.end
