huamix conversion gain at -30 dBm

.include cells/huamix_core.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

.param frf=2.45e9
.param vrf={sqrt(8*100*1e-3*10**(-30/10))}

.include benches/controls.inc

* RF tone at -30 dBm available
vsp sp 0 dc 0 sin(0 {vrf/2} {frf})
vsn sn 0 dc 0 sin(0 {-vrf/2} {frf})

.include benches/lo_source.inc

.include benches/fixture.inc

* switch threshold replica, 100 nA per square, source at the x-node level
ivth vdd gth 23u
vxr xr 0 dc 0.4
xvth gth gth xr 0 sg13_lv_nmos w=30u l=0.13u ng=10

* 8 ps at the default reltol reads the figures of 5 ps at 1e-4 for a third
* less CPU, where 10 ps misses the window's top. trtol=1 lets the step
* control cut the steps at the corners of the LO trapezoid, which no
* breakpoint marks, so the gate peaks at the window's top read as with the
* corners marked (doc/notes/ci_budget.rst).
.option method=gear reltol=1e-3 klu trtol=1
.control
set wr_singlescale
set wr_vecnames

* bias the threshold replica at the quad's source level
op
let vx0 = v(xcore.xp)
alter vxr dc = $&vx0
op
let vth_sw = v(gth) - v(xr)
set vth_sw = "$&vth_sw"

save v(vdd) v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) v(xcore.xp) v(xcore.xn) v(xcore.xquad.gp) v(xcore.xquad.gn)
tran 8p 120n 0 8p

* export the record for the tone fit
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let ivdd = -i(vdd)
let vsup = v(vdd)
wrdata gain.txt vif vrf ivdd vsup

* headroom figures over the Fourier window
meas tran xp_min min v(xcore.xp) from=20n to=120n
meas tran xn_min min v(xcore.xn) from=20n to=120n
meas tran ifp_min min v(ifp) from=20n to=120n
meas tran ifn_min min v(ifn) from=20n to=120n
meas tran gp_max max v(xcore.xquad.gp) from=20n to=120n
meas tran gn_max max v(xcore.xquad.gn) from=20n to=120n
let xnode_min_v = min(xp_min, xn_min)
let onswitch_margin_v = min(ifp_min, ifn_min) - max(gp_max, gn_max) + $vth_sw
print xnode_min_v onswitch_margin_v
.endc
.end
