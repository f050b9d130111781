huamix trim DAC transfer over all 64 codes

.include cells/huamix_core.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

* code 32 until the loop below sets each code
.include benches/controls.inc

* RF and LO held static
vsp sp 0 dc 0
vsn sn 0 dc 0
vlp lp 0 dc 0
vln ln 0 dc 0

.include benches/fixture.inc

.control
op
let supply = v(vdd)
set supply = "$&supply"
echo "code vdiff" > trim_dac.txt

* step the code and solve each operating point
* The loop vectors live in the const plot because every op opens a new plot.
setplot const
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
  echo "$&code $&vdiff" >> trim_dac.txt
  destroy
  setplot const
  let code = code + 1
end
.endc
.end
