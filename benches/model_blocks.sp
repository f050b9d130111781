huamix blocks for the model fit

* RF tones, silent when the bench sets vrf=0, the second one off unless
* the two-tone check sets vrf2
.param prf=-30 frf=2.45e9 vrf={sqrt(8*100*1e-3*10**(prf/10))}
.param vrf2=0 frf2=2.455e9

* differential test current into the IF pins, off unless istep is set
.param istep=0 tstep=5n

.include benches/controls.inc

vsp sp sp2 dc 0 sin(0 {vrf/2} {frf})
vsn sn sn2 dc 0 sin(0 {-vrf/2} {frf})
vsp2 sp2 0 dc 0 sin(0 {vrf2/2} {frf2})
vsn2 sn2 0 dc 0 sin(0 {-vrf2/2} {frf2})

.include benches/lo_source.inc

.include benches/fixture.inc

iif ifp ifn dc 0 pwl(0 0 {tstep} 0 {tstep+10p} {istep})

* core supply current, the 10th pin of xcore
.probe i(xcore,10)

.option method=gear reltol=1e-3 klu
.end
