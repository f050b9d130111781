* RF input termination

.subckt rf_term rfp rfn vcm vss
* 50 ohm halves, wide poly for matching and current
xrp rfp vcm vss rppd w=10u l=1.65u ; 50 ohm, 10 um for matching
xrn rfn vcm vss rppd w=10u l=1.65u ; 50 ohm, 10 um for matching
.ends rf_term
