* LO source, trapezoid of amplitude alo a side, 60 ps ramps

* Each period starts at mid-ramp so the source begins at its mean and the
* coupling capacitors hold no differential charge from the operating point.
* lop is high for the share duty of each period and lon is its complement,
* delayed by skew. lsine=1 swaps the trapezoid for a sine of the same
* amplitude, for the edge records outside CI.
.param flo=2.44e9 tlo={1/flo} tedge=60p alo=0.25 duty=0.5 skew=0 lsine=0
.param atrap={alo*(1-lsine)} asine={alo*lsine}
vlp lp lp_sine pwl(0 0 {tedge/2} {atrap} {duty*tlo-tedge/2} {atrap} {duty*tlo+tedge/2} {-atrap}
+ {tlo-tedge/2} {-atrap} {tlo} 0) r=0
vln ln ln_sine pwl(0 0 {tedge/2} {-atrap} {duty*tlo-tedge/2} {-atrap} {duty*tlo+tedge/2} {atrap}
+ {tlo-tedge/2} {atrap} {tlo} 0) r=0 td={skew}
vlp_sine lp_sine 0 dc 0 sin(0 {asine} {flo})
vln_sine ln_sine 0 dc 0 sin(0 {-asine} {flo} {skew})
