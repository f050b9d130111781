* RF input termination

.subckt rf_term rfp rfn vcm vss
* 50 ohm halves, wide poly for matching and current
xrp rfp vcm vss rppd w=10u l=1.65u
xrn rfn vcm vss rppd w=10u l=1.65u
.ends rf_term
