* huamix bench fixture

* sources and controls, resolved beside this file
.include drive.inc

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
