* Mixer core

.subckt huamix_core rfp rfn lop lon ifp ifn vcm vlo vbn vdd vss
xterm rfp rfn vcm vss rf_term
xgm rfp rfn xp xn vbn vss rf_gm
xquad lop lon vlo xp xn ifp ifn vss lo_quad
xload ifp ifn vdd vss if_load
.ends huamix_core
