* LO switching quad

.subckt lo_quad lop lon vlo xp xn ifp ifn vss
* LO coupling, 0.49 pF against about 0.16 pF of switch gate and wiring
xcp lop gp cap_cmim w=18u l=18u ; 0.49 pF, about 75 % of the LO reaches the gate
xcn lon gn cap_cmim w=18u l=18u ; 0.49 pF, about 75 % of the LO reaches the gate

* gate bias from vlo, 2 kohm puts the high-pass corner near 160 MHz
xrp vlo gp vss rppd w=1u l=7.5u ; 2 kohm, 1 ns settling of the gate bias
xrn vlo gn vss rppd w=1u l=7.5u ; 2 kohm, 1 ns settling of the gate bias

* switches at minimum length for speed, 60 um so half the density frees overdrive for the x node lift
xm1 ifp gp xp vss sg13_lv_nmos w=60u l=0.13u ng=10 ; 5 replicas of the vlo device
xm2 ifn gn xp vss sg13_lv_nmos w=60u l=0.13u ng=10 ; 5 replicas of the vlo device
xm3 ifp gn xn vss sg13_lv_nmos w=60u l=0.13u ng=10 ; 5 replicas of the vlo device
xm4 ifn gp xn vss sg13_lv_nmos w=60u l=0.13u ng=10 ; 5 replicas of the vlo device
.ends lo_quad
