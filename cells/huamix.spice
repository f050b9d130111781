* huamix mixer

.subckt huamix rfp rfn lop lon ifp ifn en trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
xcore rfp rfn lop lon ifp ifn vcm vlo vbn vdd vss huamix_core
xbias en vbn vbp vcm vlo vdd vss huamix_bias
xtrim trim0 trim1 trim2 trim3 trim4 trim5 ifp ifn vbp vdd vss huamix_trim

* bias lines across the floorplan
xcwbn vbn vss cparasitic c=20f ; estimated route
xcwcm vcm vss cparasitic c=10f ; estimated route
xcwlo vlo vss cparasitic c=10f ; estimated route
xcwbp vbp vss cparasitic c=30f ; estimated route

* IF lines from the core to the DAC
xcwip ifp vss cparasitic c=20f ; estimated route
xcwin ifn vss cparasitic c=20f ; estimated route
.ends huamix
