huamix model in the bench fixture

* RF tones, the second one off unless the two-tone run sets vrf2
.param prf=-30 frf=2.45e9 vrf={sqrt(8*100*1e-3*10**(prf/10))}
.param vrf2=0 frf2=2.451e9

.include benches/controls.inc

vsp sp sp2 dc 0 sin(0 {vrf/2} {frf})
vsn sn sn2 dc 0 sin(0 {-vrf/2} {frf})
vsp2 sp2 0 dc 0 sin(0 {vrf2/2} {frf2})
vsn2 sn2 0 dc 0 sin(0 {-vrf2/2} {frf2})

.include benches/lo_source.inc

.include benches/model_fixture.inc

.option method=gear reltol=1e-4
.end
