huamix offset trim, one session a sample

* supply and controls, altered by the trim search
vdd vdd 0 dc {vdd}
ven en_src 0 dc {vdd}
vtrim5 trim5_src 0 dc {vdd}
vtrim4 trim4_src 0 dc 0
vtrim3 trim3_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim0 trim0_src 0 dc 0

* RF source silent, LO switching
vsp sp 0 dc 0
vsn sn 0 dc 0
.include benches/lo_source.inc
* the LO corners as breakpoints, which the trim offsets need (benches/lo_source.inc)
.param locorners=1

.include benches/fixture.inc

* reltol 1e-3 with the 10 ps step of huamix/trimbench.py (doc/notes/ci_budget.rst)
.option method=gear reltol=1e-3 klu
.end
