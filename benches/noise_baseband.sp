huamix baseband noise of the held quad against the trim code

.include cells/huamix_core.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

.include benches/controls.inc

* RF source at rest, unit differential EMF
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5

.include benches/lo_source.inc

.include benches/fixture.inc

* gate holders, open while switching
ihp 0 xcore.xquad.gp dc 0
ihn 0 xcore.xquad.gn dc 0

* Sparse rather than KLU, because ngspice runs no .noise analysis with KLU
.option method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames

* short switching run for the peak gate split of use
save v(vdd) v(xcore.xquad.gp) v(xcore.xquad.gn)
tran 8p 10n 0 8p
let vsplit = v(xcore.xquad.gp) - v(xcore.xquad.gn)
meas tran peak max vsplit from=5n to=10n
let supply = v(vdd)[0]
set peak = "$&peak"
set supply = "$&supply"
echo "noise_baseband: peak gate split $peak V while switching"

* The save list of the switching run leaves .noise with nothing to write
delete all

* calibrate the holders from rest and one trial current
op
let split_rest = v(xcore.xquad.gp) - v(xcore.xquad.gn)
set split_rest = "$&split_rest"
alter ihp dc = 50u
alter ihn dc = -50u
op
let current = 50u * ($peak - $split_rest) / (v(xcore.xquad.gp) - v(xcore.xquad.gn) - $split_rest)
let opposite = -current
set current = "$&current"
set opposite = "$&opposite"
alter ihp dc = $current
alter ihn dc = $opposite

* held spectrum at each trim code
foreach code 0 11 32 53 63
  foreach bit 0 1 2 3 4 5
    let level = $supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    set level = "$&level"
    alter vtrim$bit dc = $level
  end
  op
  let reached = v(xcore.xquad.gp) - v(xcore.xquad.gn)
  set reached = "$&reached"
  noise v(ifp,ifn) vsp dec 10 1k 10meg
  setplot previous
  let psd = onoise_spectrum^2
  set file = "noise_baseband_{$code}.txt"
  wrdata $file psd
  echo "noise_baseband: code $code held at $reached V, $file"
end
.endc
.end
