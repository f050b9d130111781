* IF load resistors

.subckt if_load ifp ifn vdd vss
* RL of two rsil unit segments (w=1u l=44u, about 310 ohm each)
* RB in the bias is built from the same segment, so gain tracks RL/RB
xrp1 vdd ifp_mid vss rsil w=1u l=44u ; RL unit segment
xrp2 ifp_mid ifp vss rsil w=1u l=44u ; RL unit segment
xrn1 vdd ifn_mid vss rsil w=1u l=44u ; RL unit segment
xrn2 ifn_mid ifn vss rsil w=1u l=44u ; RL unit segment
.ends if_load
