* RF transconductor

.subckt rf_gm rfp rfn xp xn vbn vss
* pair sides of ten bias-reference units (w=10.9u l=0.45u ng=2) each
* 50 uA a unit puts the pair at gm/ID of about 14, as in the bias reference
xmp0 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmp1 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmp2 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmp3 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmp4 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmp5 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmp6 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmp7 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmp8 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmp9 xp rfp tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmn0 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmn1 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmn2 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmn3 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmn4 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmn5 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmn6 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmn7 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmn8 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2
xmn9 xn rfn tail vss sg13_lv_nmos w=10.9u l=0.45u ng=2

* tail of twenty units (w=16u l=0.5u ng=4) mirrored from vbn
* low inversion coefficient keeps Vdsat under 0.15 V at 85 C
xt0 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt1 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt2 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt3 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt4 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt5 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt6 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt7 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt8 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt9 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt10 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt11 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt12 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt13 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt14 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt15 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt16 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt17 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt18 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt19 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4

* x-node wiring to the quad
xcxp xp vss cparasitic c=20f
xcxn xn vss cparasitic c=20f
xctl tail vss cparasitic c=15f
.ends rf_gm
