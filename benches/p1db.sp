huamix input 1 dB compression, stepped RF level

.include cells/huamix_core.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

* A 40 MHz IF fits one whole IF period after a 5 ns settle in each 30 ns step.
.param frf=2.48e9
.param tseg=30n tramp=1n

* EMF peak of each available power level into 100 ohm
.param a0={sqrt(8*100*1e-3*10**(-30/10))}
.param a1={sqrt(8*100*1e-3*10**(-15/10))}
.param a2={sqrt(8*100*1e-3*10**(-12/10))}
.param a3={sqrt(8*100*1e-3*10**(-9/10))}
.param a4={sqrt(8*100*1e-3*10**(-6/10))}

.include benches/controls.inc

* RF tone stepped every 30 ns from 10 ns on
vamp amp 0 pwl(0 {a0} {10n+tseg} {a0} {10n+tseg+tramp} {a1}
+ {10n+2*tseg} {a1} {10n+2*tseg+tramp} {a2}
+ {10n+3*tseg} {a2} {10n+3*tseg+tramp} {a3}
+ {10n+4*tseg} {a3} {10n+4*tseg+tramp} {a4})
bsp sp 0 v = 0.5 * v(amp) * sin(2 * pi * frf * time)
bsn sn 0 v = -0.5 * v(amp) * sin(2 * pi * frf * time)

.include benches/lo_source.inc
* the LO corners as breakpoints, which the window P1dB needs (benches/lo_source.inc)
.param locorners=1

.include benches/fixture.inc

* 8 ps at the default reltol, as in the gain deck (doc/notes/ci_budget.rst)
.option method=gear reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
tran 8p 160n 0 8p
let vif = v(ifp) - v(ifn)
wrdata p1db.txt vif
.endc
.end
