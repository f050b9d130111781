* huamix bias block

.subckt huamix_bias en vbn vbp vcm vlo vdd vss

* Invert and buffer enable
xdisable_n disable en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static logic, minimum length
xdisable_p disable en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS width to balance
xenable_n enable disable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static logic, minimum length
xenable_p enable disable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS width to balance

* Mirror into the reference device
* The reference drain is held at the tail level by its own cascode, so the
* reference, the multiplier and the RF pair all run at a low drain voltage.
* With a plain diode at about 0.5 V the gain fell to 6.59 dB at the slow,
* cold, low-supply end (doc/design_notes.rst).
xref_source refmid pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; PMOS unit, saturated at 0.2 V drop
xref_cascode nref pcas refmid vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; same unit as the source to match
xref_ncas nref vcm refdrain vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit at Iref, drain at the tail level
xref refdrain nref vss vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; RF pair unit, sets the gm density

* Mirror the multiplier side
xmul_source mulmid pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; PMOS unit, pairs with xref_source
xmul_cascode pgate pcas mulmid vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; same unit as the source to match

* Bias the PMOS cascodes from the branch current
* The chain drops about 0.17 V so the PMOS sources sit just above
* saturation. A longer chain pulls pcas down onto the multiplier cascode,
* which then leaves saturation at 1.08 V with ss MOS and bcs passives.
* Deriving pcas from the loop current avoids a second stable point with
* starved cascodes.
xrcas1 pgate rcas1 vss rsil w=1u l=44u               ; 10 units, 0.17 V at Iref
xrcas2 rcas1 rcas2 vss rsil w=1u l=44u               ; cascode drop unit
xrcas3 rcas2 rcas3 vss rsil w=1u l=44u               ; cascode drop unit
xrcas4 rcas3 rcas4 vss rsil w=1u l=44u               ; cascode drop unit
xrcas5 rcas4 rcas5 vss rsil w=1u l=44u               ; cascode drop unit
xrcas6 rcas5 rcas6 vss rsil w=1u l=44u               ; cascode drop unit
xrcas7 rcas6 rcas7 vss rsil w=1u l=44u               ; cascode drop unit
xrcas8 rcas7 rcas8 vss rsil w=1u l=44u               ; cascode drop unit
xrcas9 rcas8 rcas9 vss rsil w=1u l=44u               ; cascode drop unit
xrcas10 rcas9 pcas vss rsil w=1u l=44u               ; cascode drop unit

* Cascode and degenerate the K=8 device
xmul_ncas1 pcas vcm muldrain vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; 4 pair units, drains near the reference drain
xmul_ncas2 pcas vcm muldrain vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; NMOS cascode unit
xmul_ncas3 pcas vcm muldrain vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; NMOS cascode unit
xmul_ncas4 pcas vcm muldrain vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; NMOS cascode unit
xmul1 muldrain nref rbtop vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; K=8 pair units
xmul2 muldrain nref rbtop vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; multiplier unit
xmul3 muldrain nref rbtop vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; multiplier unit
xmul4 muldrain nref rbtop vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; multiplier unit
xmul5 muldrain nref rbtop vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; multiplier unit
xmul6 muldrain nref rbtop vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; multiplier unit
xmul7 muldrain nref rbtop vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; multiplier unit
xmul8 muldrain nref rbtop vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; multiplier unit
xrb1 rbtop rb1 vss rsil w=1u l=44u                   ; 6 load units give Iref near 55 uA
xrb2 rb1 rb2 vss rsil w=1u l=44u                     ; RB unit
xrb3 rb2 rb3 vss rsil w=1u l=44u                     ; RB unit
xrb4 rb3 rb4 vss rsil w=1u l=44u                     ; RB unit
xrb5 rb4 rb5 vss rsil w=1u l=44u                     ; RB unit
xrb6 rb5 vss vss rsil w=1u l=44u                     ; RB unit

* Feed the replicas
xvbn_source vbnmid pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; PMOS unit, Iref
xvbn_cascode vbn pcas vbnmid vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; same unit as the source to match
xvcm_source vcmmid pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; PMOS unit, Iref
xvcm_cascode vcm pcas vcmmid vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; same unit as the source to match
xvlo_source vlo pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; PMOS unit, no cascode (headroom)

* Derive vbn from a tail unit
* The cascode holds the tail unit drain at the pair source voltage,
* so a mixer tail unit copies Iref closely at its own drain voltage.
xtail_cascode vbn vcm tailmid vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; pair unit, same VGS as the RF pair
xtail tailmid vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=1 ; one mixer tail unit

* Derive vcm from a pair unit
xvcm_replica vcm vcm cmsource vss sg13_lv_nmos w=10.9u l=0.45u ng=2 ; RF pair unit at Iref
xrcm1 cmsource rcm1 vss rsil w=1u l=44u              ; 10 units, tail drain near its Vdsat
xrcm2 rcm1 rcm2 vss rsil w=1u l=44u                  ; vcm lift unit
xrcm3 rcm2 rcm3 vss rsil w=1u l=44u                  ; vcm lift unit
xrcm4 rcm3 rcm4 vss rsil w=1u l=44u                  ; vcm lift unit
xrcm5 rcm4 rcm5 vss rsil w=1u l=44u                  ; vcm lift unit
xrcm6 rcm5 rcm6 vss rsil w=1u l=44u                  ; vcm lift unit
xrcm7 rcm6 rcm7 vss rsil w=1u l=44u                  ; vcm lift unit
xrcm8 rcm7 rcm8 vss rsil w=1u l=44u                  ; vcm lift unit
xrcm9 rcm8 rcm9 vss rsil w=1u l=44u                  ; vcm lift unit
xrcm10 rcm9 vss vss rsil w=1u l=44u                  ; vcm lift unit

* Derive vlo from a 1/5 switch replica
xvlo_replica vlo vlo losource vss sg13_lv_nmos w=12u l=0.13u ng=2 ; 1/5 quad switch, same density
xrlo1 losource rlo1 vss rsil w=1u l=44u              ; 15 units, x node clear of the pair at the LO crossing
xrlo2 rlo1 rlo2 vss rsil w=1u l=44u                  ; x node lift unit
xrlo3 rlo2 rlo3 vss rsil w=1u l=44u                  ; x node lift unit
xrlo4 rlo3 rlo4 vss rsil w=1u l=44u                  ; x node lift unit
xrlo5 rlo4 rlo5 vss rsil w=1u l=44u                  ; x node lift unit
xrlo6 rlo5 rlo6 vss rsil w=1u l=44u                  ; x node lift unit
xrlo7 rlo6 rlo7 vss rsil w=1u l=44u                  ; x node lift unit
xrlo8 rlo7 rlo8 vss rsil w=1u l=44u                  ; x node lift unit
xrlo9 rlo8 rlo9 vss rsil w=1u l=44u                  ; x node lift unit
xrlo10 rlo9 rlo10 vss rsil w=1u l=44u                ; x node lift unit
xrlo11 rlo10 rlo11 vss rsil w=1u l=44u               ; x node lift unit
xrlo12 rlo11 rlo12 vss rsil w=1u l=44u               ; x node lift unit
xrlo13 rlo12 rlo13 vss rsil w=1u l=44u               ; x node lift unit
xrlo14 rlo13 rlo14 vss rsil w=1u l=44u               ; x node lift unit
xrlo15 rlo14 vss vss rsil w=1u l=44u                 ; x node lift unit

* Bias the trim DAC sources
* The DAC current is VGS/R from a loop of its own: xdacv_follow feeds
* the vbp diodes and the rdac string until xdacv_sense carries Iref/4.
* Its VGS falls with temperature, which balances the load rsil and the
* switching shunt, and it moves only 0.15 to 0.3 % for 1 % of Iref.
* The quarter unit is one finger of the PMOS unit's 10 um, because a finger
* of another width has another threshold, which the DAC current follows.
xdacv_source dacgate pgate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ; quarter PMOS unit, no cascode (headroom at 1.08 V)
xdacv_sense dacgate dacres vss vss sg13_lv_nmos w=5u l=2u ng=1 ; moderate inversion sets the VGS slope, 10 um2 for 0.3 %
xdacv_follow vbp dacgate dacres vss sg13_lv_nmos w=20u l=1u ng=2 ; wide, holds dacgate below 0.9 V at slow
xrdac1 dacres rdac1 vss rsil w=1u l=44u              ; 32 load units put Iu*RL near 0.9 mV in use
xrdac2 rdac1 rdac2 vss rsil w=1u l=44u               ; DAC reference unit
xrdac3 rdac2 rdac3 vss rsil w=1u l=44u               ; DAC reference unit
xrdac4 rdac3 rdac4 vss rsil w=1u l=44u               ; DAC reference unit
xrdac5 rdac4 rdac5 vss rsil w=1u l=44u               ; DAC reference unit
xrdac6 rdac5 rdac6 vss rsil w=1u l=44u               ; DAC reference unit
xrdac7 rdac6 rdac7 vss rsil w=1u l=44u               ; DAC reference unit
xrdac8 rdac7 rdac8 vss rsil w=1u l=44u               ; DAC reference unit
xrdac9 rdac8 rdac9 vss rsil w=1u l=44u               ; DAC reference unit
xrdac10 rdac9 rdac10 vss rsil w=1u l=44u             ; DAC reference unit
xrdac11 rdac10 rdac11 vss rsil w=1u l=44u            ; DAC reference unit
xrdac12 rdac11 rdac12 vss rsil w=1u l=44u            ; DAC reference unit
xrdac13 rdac12 rdac13 vss rsil w=1u l=44u            ; DAC reference unit
xrdac14 rdac13 rdac14 vss rsil w=1u l=44u            ; DAC reference unit
xrdac15 rdac14 rdac15 vss rsil w=1u l=44u            ; DAC reference unit
xrdac16 rdac15 rdac16 vss rsil w=1u l=44u            ; DAC reference unit
xrdac17 rdac16 rdac17 vss rsil w=1u l=44u            ; DAC reference unit
xrdac18 rdac17 rdac18 vss rsil w=1u l=44u            ; DAC reference unit
xrdac19 rdac18 rdac19 vss rsil w=1u l=44u            ; DAC reference unit
xrdac20 rdac19 rdac20 vss rsil w=1u l=44u            ; DAC reference unit
xrdac21 rdac20 rdac21 vss rsil w=1u l=44u            ; DAC reference unit
xrdac22 rdac21 rdac22 vss rsil w=1u l=44u            ; DAC reference unit
xrdac23 rdac22 rdac23 vss rsil w=1u l=44u            ; DAC reference unit
xrdac24 rdac23 rdac24 vss rsil w=1u l=44u            ; DAC reference unit
xrdac25 rdac24 rdac25 vss rsil w=1u l=44u            ; DAC reference unit
xrdac26 rdac25 rdac26 vss rsil w=1u l=44u            ; DAC reference unit
xrdac27 rdac26 rdac27 vss rsil w=1u l=44u            ; DAC reference unit
xrdac28 rdac27 rdac28 vss rsil w=1u l=44u            ; DAC reference unit
xrdac29 rdac28 rdac29 vss rsil w=1u l=44u            ; DAC reference unit
xrdac30 rdac29 rdac30 vss rsil w=1u l=44u            ; DAC reference unit
xrdac31 rdac30 rdac31 vss rsil w=1u l=44u            ; DAC reference unit
xrdac32 rdac31 vss vss rsil w=1u l=44u               ; DAC reference unit
xdac1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1    ; 24 DAC units share the VGS/R current, 0.2 % reference sigma
xdac2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1    ; DAC unit
xdac3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1    ; DAC unit
xdac4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1    ; DAC unit
xdac5 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1    ; DAC unit
xdac6 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1    ; DAC unit
xdac7 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1    ; DAC unit
xdac8 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1    ; DAC unit
xdac9 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1    ; DAC unit
xdac10 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac11 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac12 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac13 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac14 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac15 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac16 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac17 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac18 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac19 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac20 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac21 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac22 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac23 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xdac24 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; DAC unit
xoff_dacgate dacgate disable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small switch, nA leakage

* Start the loop from zero current
* The sense device watches vcm, which rises only once every branch
* carries current; nref could rise while the reference cascode was still
* off and release the injector too early (doc/design_notes.rst).
xstart_load start disable vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 ; long, about 0.5 uA pull-up
xstart_sense start vcm vss vss sg13_lv_nmos w=1u l=0.3u ng=1 ; sinks many times the pull-up
xstart_inject pgate start vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ; weak pull on pgate

* Hold everything off while en is low
xoff_start start disable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small switch, nA leakage
xoff_nref nref disable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small switch, nA leakage
xoff_vbn vbn disable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small switch, nA leakage
xoff_vcm vcm disable vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; drains vcm and the RF coupling within a 20 ns en pulse
xoff_vlo vlo disable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small switch, nA leakage
xoff_pgate pgate enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small switch, nA leakage
xoff_vbp vbp enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small switch, nA leakage

* Decouple the outputs
xcap_vbn vbn vss cap_cmim w=36u l=36u                ; about 2 pF, settles in 0.3 us
xcap_vcm vcm vss cap_cmim w=36u l=36u                ; about 2 pF, settles in 0.3 us
xcap_vlo vlo vss cap_cmim w=36u l=36u                ; about 2 pF, settles in 0.3 us
* The DAC passes the reference's noise to the IF in proportion to the
* code's distance from 32, so vbp is filtered by a large capacitor rather
* than a series resistor, whose own noise would pass below its pole.
xcap_vbp vdd vbp cap_cmim w=82u l=82u                ; about 10 pF to vdd, DAC share at 10 MHz under 0.5 dB

.ends huamix_bias
