* huamix model fixture

* RF source impedance, AC-coupled above 320 MHz
rsp sp sp1 50
rsn sn sn1 50
csp sp1 rfp 5p
csn sn1 rfn 5p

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

* The model card huamix_fit comes from the model bench's fit.
nmix rfp rfn lop lon ifp ifn en trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 huamix_fit

* IF lines to the next stage, as in the transistor fixture
xcwip ifp 0 cparasitic c=20f ; estimated route
xcwin ifn 0 cparasitic c=20f ; estimated route

* next stage
cifp ifp 0 1p
cifn ifn 0 1p
