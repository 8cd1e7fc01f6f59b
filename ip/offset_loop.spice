.subckt offset_loop vdd vss senp senn vtia vref ib enb

* SENSE LOW-PASS
XRsensep senp filtp vss rsil w=0.5u l=356u b=0 ; 5 kOhm, buffer sees the near end only
XRsensen senn filtn vss rsil w=0.5u l=356u b=0 ; matches XRsensep
XCshuntp filtp vss cap_cmim w=11u l=11u ; with the pair gate, sense pole near 60 MHz, which holds the data ripple on the pair down
XCshuntn filtn vss cap_cmim w=11u l=11u ; matches XCshuntp

* LOCAL ENABLE
XMenp en enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum inverter
XMenn en enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum inverter

* REFERENCE MIRROR
* Tail and fold run at five times their current from enable to the end of the fast phase. The
* mirror gates then charge within the preset, and the mirror poles rise with the Gm.
XMref ib ib vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; four 5 uA units
XMtail tailsource ib vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 5 uA pair tail, sets Gm with C_int
XMtailboost tailboost ib vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; boost, tail times 5 until the fast phase ends
XMtailswitch tailsource endb tailboost vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA at a few mV
* The tail opens in power-down. Long NMOS have a low Vt here, and with the sense nodes at vdd the
* pair would feed their leakage from the fold holds.
XMtailopen tail en tailsource vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; a few mV at the boosted tail
XMfoldleg foldlegdrain ib vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 20 uA, so pbias settles within the preset
XMfoldlegswitch pbias en foldlegdrain vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; opens in power-down
XMpbias pbias pbias vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u ; sixteen 4 x 2 um units, 1.25 uA each
XMpbiasoff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; parks the PMOS gates at vdd in power-down

* INPUT PAIR
XMinp foldp filtp tail vss sg13_lv_nmos w=20u l=4u ng=5 as=6p ad=6p ps=40.6u pd=40.6u ; 80 um2 for matching, moderate inversion for a wider linear range
XMinn foldn filtn tail vss sg13_lv_nmos w=20u l=4u ng=5 as=6p ad=6p ps=40.6u pd=40.6u ; matches XMinp

* FOLD
* The pair drains are held high in power-down. Otherwise the pair starts in triode and its channel
* charge delays start-up by about 300 ns.
XMfoldholdp foldp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds the pair drain high in power-down
XMfoldholdn foldn en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; matches XMfoldholdp
XMfoldp foldp pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; four units, twice the side current at a small Vdsat
XMfoldn foldn pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; matches XMfoldp
XMfoldboostp foldboostp pbias vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u ; boost, fold times 5
XMfoldboostn foldboostn pbias vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=19.2p ad=19.2p ps=128.6u pd=128.6u ; matches XMfoldboostp
XMfoldswitchp foldp end foldboostp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 20 uA at a few mV
XMfoldswitchn foldn end foldboostn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; matches XMfoldswitchp
* The cascode gate hangs from the sense common mode through two followers, as the pair source does,
* so the pair's Vds no longer drifts against a diode from vdd. The followers' density sits between
* the pair's and the cascode's, which leaves both the pair and the fold source saturated.
XMfollowp vdd filtp foldgate vss sg13_lv_nmos w=1.5u l=4u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; sets the headroom split
XMfollown vdd filtn foldgate vss sg13_lv_nmos w=1.5u l=4u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; matches XMfollowp, the sense signal cancels at foldgate
XMcascodep mirrorp foldgate foldp vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; narrow, its gate capacitance loads the fold node
XMcascoden mirrorn foldgate foldn vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; matches XMcascodep
XMfoldgateswitch foldgate en foldgatesink vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; opens the followers in power-down
XMfoldgatesink foldgatesink ib vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 2.5 uA for both followers
* The boost raises the cascode Vsg, so the followers take more current in the fast phase and
* foldgate drops with it. The fold source then stays saturated.
XMfoldgateboost foldgatesink ib foldgatefoot vss sg13_lv_nmos w=3u l=2u ng=2 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; 7.5 uA more in the fast phase
XMfoldgateboostswitch foldgatefoot endb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; switched at the source, so no node floats while it is open
XMfoldgateoff foldgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; turns the cascodes and followers off in power-down
* The mirrors are short and small, so the Gm path keeps under 45 degrees of lag to about 20 MHz in
* the normal phase. Their offset is left to the auto-zero.
XMdiodep mirrorp mirrorp vss vss sg13_lv_nmos w=8u l=1u ng=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; eight 1 x 1 um units
XMdioden mirrorn mirrorn vss vss sg13_lv_nmos w=8u l=1u ng=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; matches XMdiodep

* OUTPUT
* The outputs park on vtia for 4 to 13 ns after the boost ends, so the settling of the mirrors
* does not reach C_int. pgate has no power-down pull-up, so it starts near its working point.
XMpull pullsource mirrorp vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; one unit, the ratio 1/8 sets Gm
XMpullcascode pulldrain cascode pullsource vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; halo devices have a low output resistance even when long
XMpullswitch vref parkb pulldrain vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output to vref
XMpullpark vtia park pulldrain vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output to vtia while the boost settles
XMcopy copysource mirrorn vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; four units, half the diode
XMcopycascode pgate cascode copysource vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; matches XMpullcascode
XMcascodefeed cascode pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; one unit, 1.25 uA
XMcascodebias cascode cascode vss vss sg13_lv_nmos w=0.5u l=12u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; about 0.6 V, keeps the legs saturated at five times the current
XMpdiode pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; four 1 x 1 um units, small for the pole
XMpush pushdrain pgate vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; one unit, a quarter of XMpdiode, not shorter for its output resistance
XMpushswitch vref park pushdrain vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; output to vref
XMpushpark vtia parkb pushdrain vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; output to vtia while the boost settles

* INTEGRATOR
* XRzero puts a zero near the sense pole, both being rsil times cap_cmim, so the fast phase keeps its
* margin. The preset switches drive store, so XRzero stays out of the preset RC.
XRzero vref store vss rsil w=0.5u l=43u b=0 ; 600 ohm, zero near 37 MHz
XCint store vss cap_cmim w=69.5u l=69.5u ; 7.25 pF, tau near 67 ns at tt with the chain's gain of about 15

* TIMERS
XMtimeref tbias ib vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; one unit, timers start only once ib is there
XMtbias tbias tbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; timer reference
XMtbiasoff tbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; parks the timer gates at vdd in power-down
XMtimea rampa tbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 2.5 uA into XCtimea
XMtimeb rampb tbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 2.5 uA into XCtimeb
XMreseta rampa enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; empties the timer in power-down
XMresetb rampb weakb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds the second timer until the preset ends
XCtimea rampa vss cap_cmim w=9.7u l=9.7u ; 65 ns preset
XCtimeb rampb vss cap_cmim w=18.5u l=18.5u ; 100 ns fast phase, then the park

* PHASE DETECTORS
XMearlyn strongb rampa vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; strong NMOS, trips near 0.45 V
XMearlyp strongb rampa vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak PMOS
XMstrongn strong strongb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum inverter
XMstrongp strong strongb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum inverter
XMlaten weakb rampa vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak NMOS, trips near 0.8 V
XMlatep weakb rampa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; strong PMOS
XMweakn weak weakb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum inverter
XMweakp weak weakb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum inverter
XMendn endb rampb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; trips near 0.5 V, ends the fast phase
XMendp endb rampb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weaker PMOS
XMendn2 end endb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum inverter
XMendp2 end endb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum inverter
XMsettlen settleb rampb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; trips a little above XMendn, ends the park
XMsettlep settleb rampb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; as XMendp
XMsettlen2 settle settleb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum inverter
XMsettlep2 settle settleb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum inverter

* PARK
XMparkn1 park endb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; park is end and not settle
XMparkn2 park settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; NOR gate
XMparkp1 parkmid endb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; NOR gate
XMparkp2 park settle parkmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; NOR gate
XMparkbn parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum inverter
XMparkbp parkb park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum inverter

* PRESET SWITCHES
XMpresetn vtia strongb store vss sg13_lv_nmos w=32u l=0.13u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u ; wide because both halves have little overdrive at 0.68 V
XMpresetp vtia strong store vdd sg13_lv_pmos w=64u l=0.13u ng=32 as=19.2p ad=19.2p ps=128.6u pd=128.6u ; about 200 ohm with XMpresetn
XRweak vtia weakmid vss rsil w=0.5u l=100u b=0 ; 1.4 kOhm, with C_int 15 to 20 ns
XMweakswn weakmid weakb store vss sg13_lv_nmos w=16u l=0.13u ng=8 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; wide, so XRweak sets the RC
XMweakswp weakmid weak store vdd sg13_lv_pmos w=32u l=0.13u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u ; wide, so XRweak sets the RC

* WIRES
Cw_filtp filtp vss 5f ; wire
Cw_filtn filtn vss 5f ; wire
Cw_foldp foldp vss 3f ; wire
Cw_foldn foldn vss 3f ; wire
Cw_mirrorp mirrorp vss 3f ; wire
Cw_mirrorn mirrorn vss 3f ; wire
Cw_pgate pgate vss 2f ; wire
Cw_vref vref vss 5f ; wire
Cw_store store vss 5f ; wire
Cw_tail tail vss 2f ; wire
Cw_rampa rampa vss 2f ; wire
Cw_rampb rampb vss 2f ; wire
.ends
