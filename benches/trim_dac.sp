huamix trim DAC transfer in use, quad held and LO switching

.include cells/huamix_core.spice
.include cells/rf_term.spice
.include cells/rf_gm.spice
.include cells/lo_quad.spice
.include cells/if_load.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

* code 32 until the control block sets each code
.include benches/controls.inc

* RF silent, LO switching once the holders below are released
vsp sp 0 dc 0
vsn sn 0 dc 0
.include benches/lo_source.inc

.include benches/fixture.inc

* hold the quad gates at the LO peak levels from 50 ohm
rhp xcore.xquad.gp ghp 50
rhn xcore.xquad.gn ghn 50
vhp ghp 0 dc 0.9
vhn ghn 0 dc 0.9

* Source stepping for every operating point: on the extracted core the
* first Newton pass meets a singular matrix, and the point that dynamic gmin
* stepping returned was off by 1.3 mV at one code of one sample, where a
* short transient from it moved back onto the transfer within 1 ns. Source
* stepping gives the point on the transfer (doc/design_notes.rst). A 1 Tohm
* shunt on every node (1 pA at 1 V) lets source stepping start where every
* transistor is off; without it the first operating point at the slow
* corner fell back to ngspice's transient op. The direct Newton pass that
* precedes source stepping failed at every point tried, so noopiter skips
* its 100 iterations and leaves every reading as it was.
.option method=gear gminsteps=0 rshunt=1e12 noopiter klu
.control
set wr_singlescale
set wr_vecnames

* find vlo and the supply with the gates near their bias, and print the DAC reference
op
let dac_vgs_v = v(xbias.dacres)
let dac_gate_v = v(xbias.dacgate)
print dac_vgs_v dac_gate_v
let supply = v(vdd)
let high = v(vlo) + 0.23
let low = v(vlo) - 0.23
set supply = "$&supply"
set high = "$&high"
set low = "$&low"
destroy all
echo "state code vdiff" > trim_dac.txt

* every code as an operating point in each switching state
* The loop vectors live in the const plot because every op opens a new plot.
setplot const
let code = 0
let state = 1
while state < 3
  if state = 1
    alter vhp dc = $high
    alter vhn dc = $low
  else
    alter vhp dc = $low
    alter vhn dc = $high
  end
  let code = 0
  while code < 64
    let rest = code
    let l0 = $supply * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let l1 = $supply * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let l2 = $supply * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let l3 = $supply * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let l4 = $supply * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let l5 = $supply * (rest - 2 * floor(rest / 2))
    alter vtrim0 dc = $&l0
    alter vtrim1 dc = $&l1
    alter vtrim2 dc = $&l2
    alter vtrim3 dc = $&l3
    alter vtrim4 dc = $&l4
    alter vtrim5 dc = $&l5
    op
    let vdiff = v(ifp) - v(ifn)
    echo "$&state $&code $&vdiff" >> trim_dac.txt
    destroy
    setplot const
    let code = code + 1
  end
  let state = state + 1
end

* release the gates to the LO and run the codes of the scale
* A 1 Tohm holder leaves the 2 kohm bias resistors in charge of the gates.
* Each run lasts 16 LO periods at a 10 ps step, and the post averages the
* last of them.
alter rhp = 1e12
alter rhn = 1e12
save v(ifp) v(ifn)
foreach code 0 31 32 63
  let rest = $code
  let l0 = $supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let l1 = $supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let l2 = $supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let l3 = $supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let l4 = $supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let l5 = $supply * (rest - 2 * floor(rest / 2))
  alter vtrim0 dc = $&l0
  alter vtrim1 dc = $&l1
  alter vtrim2 dc = $&l2
  alter vtrim3 dc = $&l3
  alter vtrim4 dc = $&l4
  alter vtrim5 dc = $&l5
  tran 10p 6.557377n 0 10p
  let vdiff = v(ifp) - v(ifn)
  wrdata trim_dac_lo{$code}.txt vdiff
  destroy
  setplot const
end
.endc
.end
