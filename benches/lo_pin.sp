huamix LO pin impedance at the operating point

.include cells/huamix_core.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

.include benches/controls.inc

* RF silent, LO as a differential small signal behind the 50 ohm source
vsp sp 0 dc 0
vsn sn 0 dc 0
vlp lp 0 dc 0 ac 0.5
vln ln 0 dc 0 ac -0.5

.include benches/fixture.inc

.option method=gear reltol=1e-4
.control
* gate and RF pin bias at the operating point
op
let vlo_v = v(vlo)
let vcm_v = v(vcm)
print vlo_v vcm_v

ac lin 1 2.44g 2.44g

* half the differential pin voltage over the current into lop, a side
let zside = (v(lop) - v(lon)) / (-2 * i(vlp))
let lo_pin_r_ohm = real(zside)
let lo_pin_c_ff = -1e15 / (2 * pi * 2.44e9 * imag(zside))
print lo_pin_r_ohm lo_pin_c_ff
.endc
.end
