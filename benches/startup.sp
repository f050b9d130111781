huamix bias start-up after the supply ramp and after enable

.include cells/huamix_core.spice
.include cells/rf_term.spice
.include cells/rf_gm.spice
.include cells/lo_quad.spice
.include cells/if_load.spice
.include cells/huamix_bias.spice
.include cells/huamix_trim.spice

* supply ramp of 10 us, en low from 14 us for en_low with 1 ns edges
* make en-pulse sets en_low with --at to pulses shorter than vcm's discharge.
.param en_low=3u
.csparam en_rise={14u + en_low}
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_src 0 dc {vdd} pwl(0 0 10u {vdd} 14u {vdd} 14.001u 0 {14u + en_low} 0 {14.001u + en_low} {vdd})
vtrim5 trim5_src 0 dc {vdd} pwl(0 0 10u {vdd})
vtrim4 trim4_src 0 dc 0
vtrim3 trim3_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim0 trim0_src 0 dc 0

* RF and LO held static
vsp sp 0 dc 0
vsn sn 0 dc 0
vlp lp 0 dc 0
vln ln 0 dc 0

.include benches/fixture.inc

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* reference current from the DC solution at the run's supply
op
let ivdd_op = -i(vdd)
let supply = v(vdd)
set supply = "$&supply"
echo "ivdd_op en_rise" > startup_op.txt
echo "$&ivdd_op $&en_rise" >> startup_op.txt

* bias current at the supply ends against 1.2 V
alter vdd dc = 1.2
alter ven dc = 1.2
alter vtrim5 dc = 1.2
op
let inominal = -i(vdd)
set inominal = "$&inominal"
alter vdd dc = 1.08
alter ven dc = 1.08
alter vtrim5 dc = 1.08
op
let bias_drift_low_pct = 100 * (-i(vdd) / $inominal - 1)
print bias_drift_low_pct
alter vdd dc = 1.32
alter ven dc = 1.32
alter vtrim5 dc = 1.32
op
let bias_drift_high_pct = 100 * (-i(vdd) / $inominal - 1)
print bias_drift_high_pct
alter vdd dc = $supply
alter ven dc = $supply
alter vtrim5 dc = $supply

* ramp, then en low and high
save i(vdd)
tran 2n 22u 0 10n
let ivdd = -i(vdd)
wrdata startup.txt ivdd
.endc
.end
