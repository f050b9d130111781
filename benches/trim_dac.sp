huamix trim DAC transfer in use, quad held and LO switching

.include cells/huamix_core.spice
.include cells/rf_term.spice
.include cells/rf_gm.spice
.include cells/lo_quad.spice
.include cells/if_load.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

* supply, enable, and the trim pins driven from one swept code
* vcode holds the code as a voltage; each trim pin follows its bit of the
* code, and between two adjacent codes the pins that differ ramp linearly,
* so a dc sweep of vcode moves the DAC from code to code by continuation
* from the last solution (doc/notes/ci_budget.rst). At a whole code every
* pin sits at 0 or vdd, as with the held sources of the other benches.
* Source stepping scales vcode with vdd; the pins read the code as
* v(code) * vdd / v(vdd) and scale their level with v(vdd), so while ngspice
* steps the sources every pin holds its bit and follows the supply, as a
* held source of its own would (the floor of 1 mV only keeps the division
* finite where every level is below 1 mV).
vdd vdd 0 dc {vdd}
ven en_src 0 dc {vdd}
vcode code 0 dc 32
.func trimbit(n, w) {floor(n / w) - 2 * floor(n / (2 * w))}
.func trimramp(c, w) {trimbit(floor(c + 1e-6), w) + (c - floor(c + 1e-6)) * (trimbit(floor(c + 1e-6) + 1, w) - trimbit(floor(c + 1e-6), w))}
.func trimlevel(c, s, w) {s * trimramp(c * vdd / max(s, 1e-3), w)}
btrim5 trim5_src 0 v = trimlevel(v(code), v(vdd), 32)
btrim4 trim4_src 0 v = trimlevel(v(code), v(vdd), 16)
btrim3 trim3_src 0 v = trimlevel(v(code), v(vdd), 8)
btrim2 trim2_src 0 v = trimlevel(v(code), v(vdd), 4)
btrim1 trim1_src 0 v = trimlevel(v(code), v(vdd), 2)
btrim0 trim0_src 0 v = trimlevel(v(code), v(vdd), 1)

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

* Source stepping for the first operating point, the first point of each
* sweep and any point that falls back: on the extracted core the first
* Newton pass meets a singular matrix, and the point that dynamic gmin
* stepping returned was off by 1.3 mV at one code of one sample, where a
* short transient from it moved back onto the transfer within 1 ns. Source
* stepping gives the point on the transfer (doc/design_notes.rst). The
* 1 Tohm shunt on every node (rshunt, 1 pA at 1 V) is there because source
* stepping starts with every source at zero and every transistor off, where
* nodes between off devices have no DC path; without it source stepping
* failed at all eight slow samples and ngspice fell back to its transient op
* (signoff/pending, trim_dac_shunt). The direct Newton pass that
* precedes source stepping failed at every point tried, so noopiter skips
* its 100 iterations and leaves every reading as it was.
* trtol=1 resolves the LO corners in the switching runs, as in the gain deck
.option method=gear gminsteps=0 rshunt=1e12 noopiter klu trtol=1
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

* every code as a point of one dc sweep in each switching state
* The sweep steps an eighth of a code: the first point is an operating point
* solved as above, and each next one starts from the last solution. A point
* that fails to converge from there is solved from zero by source stepping
* as before, so every reading is the operating point at its code; the held
* readings match the separate operating points within 0.3 uV
* (doc/notes/ci_budget.rst). The loop vectors live in the const plot.
setplot const
let state = 1
while state < 3
  if state = 1
    alter vhp dc = $high
    alter vhn dc = $low
  else
    alter vhp dc = $low
    alter vhn dc = $high
  end
  dc vcode 0 63 0.125
  let vdiff = v(ifp) - v(ifn)
  let code = 0
  while code < 64
    let reading = vdiff[8 * code]
    echo "$&state $&code $&reading" >> trim_dac.txt
    let code = code + 1
  end
  destroy
  setplot const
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
  alter vcode dc = $code
  tran 10p 6.557377n 0 10p
  let vdiff = v(ifp) - v(ifn)
  wrdata trim_dac_lo{$code}.txt vdiff
  destroy
  setplot const
end
.endc
.end
