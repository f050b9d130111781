huamix trim DAC sweep of every code with the LO switching

.include cells/huamix_core.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

* code 32 until the control block sets each code
.include benches/controls.inc

* RF silent, LO switching
vsp sp 0 dc 0
vsn sn 0 dc 0
.include benches/lo_source.inc

.include benches/fixture.inc

* This run takes the codes whose remainder by 3 is part.
.param part=0
vpart part 0 dc {part}
rpart part 0 1k

.option method=gear
.control
set wr_singlescale
set wr_vecnames

* read the supply and this run's first code
op
let supply = v(vdd)
let first = v(part)
set supply = "$&supply"
set first = "$&first"
destroy all

* every third code with the LO switching
setplot const
let code = $first
let swept = 0
save v(ifp) v(ifn)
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
  set name = "$&code"
  tran 5p 6.557377n 0 5p
  let vdiff = v(ifp) - v(ifn)
  wrdata trim_sweep_lo{$name}.txt vdiff
  destroy
  setplot const
  let code = code + 3
  let swept = swept + 1
end
let codes_swept = swept
print codes_swept
.endc
.end
