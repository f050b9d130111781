* RF transconductor

.subckt rf_gm rfp rfn xp xn vbn vss
* pair sides of ten bias-reference units (w=10.9u l=0.45u ng=2) each
* 50 uA a unit puts the pair at gm/ID of about 14, as in the bias reference
xmp0 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmp1 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmp2 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmp3 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmp4 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmp5 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmp6 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmp7 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmp8 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmp9 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmn0 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmn1 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmn2 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmn3 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmn4 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmn5 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmn6 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmn7 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmn8 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA
xmn9 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, 50 uA

* tail of twenty units (w=16u l=0.5u ng=1) mirrored from vbn
* One finger a unit, as xtail in the bias. The drawn row shares each drain
* between two fingers, so the tail node keeps the junction area it had with
* four fingers a unit.
* low inversion coefficient keeps Vdsat under 0.15 V at 85 C
xt0 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt1 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt2 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt3 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt4 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt5 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt6 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt7 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt8 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt9 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt10 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt11 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt12 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt13 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt14 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt15 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt16 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt17 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt18 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
xt19 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; tail unit, copies vbn at 50 uA
.ends rf_gm
