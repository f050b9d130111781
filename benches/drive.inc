* huamix source and control impedances

* RF source impedance, AC-coupled above 320 MHz
* make coupling sets ccouple with --at to find the largest coupling that
* vcm charges within the start-up time.
.param ccouple=5p
rsp sp sp1 50
rsn sn sn1 50
csp sp1 rfp {ccouple}
csn sn1 rfn {ccouple}

* LO source impedance
rlp lp lop 50
rln ln lon 50

* control drive
ren en_src en 1k
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k
rt2 trim2_src trim2 1k
rt3 trim3_src trim3 1k
rt4 trim4_src trim4 1k
rt5 trim5_src trim5 1k
