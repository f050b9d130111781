* LO trapezoid, 1 Vpp differential at alo=0.25, 60 ps ramps

* Each period starts at mid-ramp so the source begins at its mean and the
* coupling capacitors hold no differential charge from the operating point.
.param flo=2.44e9 tlo={1/flo} tedge=60p alo=0.25
vlp lp 0 pwl(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo}
+ {tlo-tedge/2} {-alo} {tlo} 0) r=0
vln ln 0 pwl(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo}
+ {tlo-tedge/2} {alo} {tlo} 0) r=0
