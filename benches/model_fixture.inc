* huamix model fixture

* sources and controls, as for the transistors
.include drive.inc

* The model card huamix_fit comes from the model bench's fit.
nmix rfp rfn lop lon ifp ifn en trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 huamix_fit

* IF lines to the next stage, as in the transistor fixture
xcwip ifp 0 cparasitic c=20f ; estimated route
xcwin ifn 0 cparasitic c=20f ; estimated route

* next stage
cifp ifp 0 1p
cifn ifn 0 1p
