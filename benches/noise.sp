huamix DSB noise figure estimate with the quad held

.include cells/huamix_core.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

.include benches/controls.inc

* RF source with unit differential EMF for the transfer
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
vlp lp 0 dc 0
vln ln 0 dc 0

.include benches/fixture.inc

* pass 10 MHz from the source, which the 5 pF coupling would block
cnp sp1 rfp 1n
cnn sn1 rfn 1n

* hold the quad gates at the LO peak levels from 50 ohm
rhp xcore.xquad.gp ghp 50
rhn xcore.xquad.gn ghn 50
vhp ghp 0 dc 0.9
vhn ghn 0 dc 0.9

.control
* find vlo with the gates near their bias
op
let vlo = v(vlo)
let high = vlo + 0.23
let low = vlo - 0.23
set high = "$&high"
set low = "$&low"
set nf_worst = -1
set nf_low_worst = -1
set hold_least = 10

* each switching state in turn
foreach state 1 2
  if $state = 1
    alter vhp dc = $high
    alter vhn dc = $low
  else
    alter vhp dc = $low
    alter vhn dc = $high
  end

  * confirm the holders reach the quad gates
  op
  let split = abs(v(xcore.xquad.gp) - v(xcore.xquad.gn))
  let least = min(split, $hold_least)
  set hold_least = "$&least"
  alter rsp noisy = 1
  alter rsn noisy = 1
  noise v(ifp,ifn) vsp lin 1 10meg 10meg
  let total = onoise_spectrum^2
  set total = "$&total"
  alter rsp noisy = 0
  alter rsn noisy = 0
  noise v(ifp,ifn) vsp lin 1 10meg 10meg
  let source = $total - onoise_spectrum^2
  * Upper estimate: all noise but the source is taken as IF-side, which the
  * mixer does not scale by 2(2/pi)^2 as it does the two RF sidebands.
  let nf_high = 10 * log10(1 + ($total - source) / (0.810569 * source))
  let nf_low = 10 * log10($total / source)
  echo "state $state: total $total V2/Hz, source part $&source V2/Hz"
  let worse = max(nf_high, $nf_worst)
  let worse_low = max(nf_low, $nf_low_worst)
  set nf_worst = "$&worse"
  set nf_low_worst = "$&worse_low"
end

let nf_dsb_db = $nf_worst
let nf_dsb_low_db = $nf_low_worst
let gate_hold_v = $hold_least
print nf_dsb_db nf_dsb_low_db gate_hold_v
.endc
.end
