huamix LO pin impedance, LO switching and at the operating point

.include cells/huamix_core.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

.include benches/controls.inc

* RF silent, LO as in every bench: trapezoid of alo a side behind 50 ohm
vsp sp 0 dc 0
vsn sn 0 dc 0
.include benches/lo_source.inc

.include benches/fixture.inc

.option method=gear reltol=1e-4
.control
* gate and RF pin bias at the operating point
op
let vlo_v = v(vlo)
let vcm_v = v(vcm)
print vlo_v vcm_v

* Small signal at the operating point, where the quad sits at its crossing
alter vlp acmag = 0.5
alter vln acmag = 0.5
alter vln acphase = 180
ac lin 1 2.44g 2.44g
* half the differential pin voltage over the current through the 50 ohm feeds, a side
let zop = (v(lop) - v(lon)) / ((v(lp) - v(lop) - v(ln) + v(lon)) / 50)
let lo_pin_op_r_ohm = real(zop)
let lo_pin_op_c_ff = -1e15 / (2 * pi * 2.44e9 * imag(zop))
print lo_pin_op_r_ohm lo_pin_op_c_ff

* In use: the fundamental of the same ratio with the LO switching at alo,
* over LO periods 11 to 20, once the gate bias has settled (about 1 ns)
alter vlp acmag = 0
alter vln acmag = 0
save v(lp) v(ln) v(lop) v(lon)
tran 1p 8.1967n 4.0984n 1p
let vd = v(lop) - v(lon)
let id = (v(lp) - v(lop) - v(ln) + v(lon)) / 50
linearize vd id
let w = 2 * pi * 2.44e9
let vre = mean(vd * cos(w * time))
let vim = -mean(vd * sin(w * time))
let ire = mean(id * cos(w * time))
let iim = -mean(id * sin(w * time))
let imag2 = ire * ire + iim * iim
let lo_pin_r_ohm = (vre * ire + vim * iim) / imag2
let zim = (vim * ire - vre * iim) / imag2
let lo_pin_c_ff = -1e15 / (w * zim)
print lo_pin_r_ohm lo_pin_c_ff
.endc
.end
