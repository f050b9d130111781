* LO source, trapezoid of amplitude alo a side, 60 ps ramps

* Each period starts at mid-ramp so the source begins at its mean and the
* coupling capacitors hold no differential charge from the operating point.
* lop is high for the share duty of each period and lon is its complement,
* delayed by skew. lsine=1 swaps the trapezoid for a sine of the same
* amplitude, for the edge records outside CI.
.param flo=2.44e9 tlo={1/flo} tedge=60p alo=0.25 duty=0.5 skew=0 lsine=0 locorners=0
.param atrap={alo*(1-lsine)} asine={alo*lsine}

* The trapezoid is computed from time rather than drawn as a repeating PWL,
* because every PWL corner is a breakpoint after which ngspice cuts the step
* to a tenth and the integration order to one, which added 29 % to the
* timepoints of a gain run (doc/notes/ci_budget.rst). locorners=1 keeps the
* PWL, whose corners fall on timepoints: the trim and p1db decks set it,
* because without timepoints on the corners the trim offsets moved by up to
* 0.024 mV and the window P1dB by 0.021 dB.
.func lophase(t) {t - tlo*floor(t/tlo)}
.func trapezoid(p) {p < duty*tlo ? atrap*min(1, min(2*p/tedge, 2*(duty*tlo - p)/tedge))
+ : -atrap*min(1, min(2*(p - duty*tlo)/tedge, 2*(tlo - p)/tedge))}
.if (locorners == 1)
vlp lp lp_sine pwl(0 0 {tedge/2} {atrap} {duty*tlo-tedge/2} {atrap} {duty*tlo+tedge/2} {-atrap}
+ {tlo-tedge/2} {-atrap} {tlo} 0) r=0
vln ln ln_sine pwl(0 0 {tedge/2} {-atrap} {duty*tlo-tedge/2} {-atrap} {duty*tlo+tedge/2} {atrap}
+ {tlo-tedge/2} {atrap} {tlo} 0) r=0 td={skew}
.else
vlp lp lp_trap dc 0
vln ln ln_trap dc 0
blp lp_trap lp_sine v = trapezoid(lophase(time))
bln ln_trap ln_sine v = time < skew ? 0 : -trapezoid(lophase(time - skew))
.endif
vlp_sine lp_sine 0 dc 0 sin(0 {asine} {flo})
vln_sine ln_sine 0 dc 0 sin(0 {-asine} {flo} {skew})
