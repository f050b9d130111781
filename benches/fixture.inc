* huamix bench fixture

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

* The leaf cells are placed here, with the wiring of cells/huamix.spice, so
* that probes of inner core nets keep their names once the core is extracted.
xcore rfp rfn lop lon ifp ifn vcm vlo vbn vdd 0 huamix_core
xbias en vbn vbp vcm vlo vdd 0 huamix_bias
xtrim trim0 trim1 trim2 trim3 trim4 trim5 ifp ifn vbp vdd 0 huamix_trim

* bias lines across the floorplan
xcwbn vbn 0 cparasitic c=20f ; estimated route
xcwcm vcm 0 cparasitic c=10f ; estimated route
xcwlo vlo 0 cparasitic c=10f ; estimated route
xcwbp vbp 0 cparasitic c=30f ; estimated route

* IF lines from the core to the DAC
xcwip ifp 0 cparasitic c=20f ; estimated route
xcwin ifn 0 cparasitic c=20f ; estimated route

* next stage
cifp ifp 0 1p
cifn ifn 0 1p
