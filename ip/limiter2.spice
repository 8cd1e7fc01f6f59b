.subckt limiter2 vdd vss inp inn outp outn ib q1 q0 enb

* INPUT PAIR
Xin_p outn inp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; 16 um for gain into the buffer
Xin_n outp inn tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; matches Xin_p
Xtail tail ib vss vss sg13_lv_nmos w=160u l=0.5u ng=80 as=48p ad=48p ps=320.6u pd=320.6u ; 1.6 mA at the nominal 20 uA reference

* NEGATIVE CONDUCTANCE
Xcross_p outp outn cross_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; cancels most of the bleed conductance
Xcross_n outn outp cross_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; matches Xcross_p
Xcross_tail cross_tail ib vss vss sg13_lv_nmos w=16u l=0.5u ng=16 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; 160 uA

* LOAD P
* The string from the output to the shift node carries no DC current, so the Q switches set only
* the AC resistance. The shift current enters below them and leaves through the shift resistor,
* which is bypassed above the zero.
Xload_p outp gate_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; low density, so Vdsat stays near 0.15 V
Xbleed_p outp bias_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.6p ad=3.6p ps=24.6u pd=24.6u ; triode at the drop, narrow for output capacitance
Xseg_c_p outp upper_p vss rsil w=0.5u l=53u b=0 ; fixed unit at the output end
Xseg_b_p upper_p middle_p vss rsil w=0.5u l=53u b=0
Xseg_a1_p middle_p inner_p vss rsil w=0.5u l=53u b=0
Xseg_a2_p inner_p lower_p vss rsil w=0.5u l=53u b=0
Xshort_b_p upper_p short_b middle_p vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; no DC current, so Ron does not move with the signal
Xshort_a_p middle_p short_a lower_p vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xseries_p lower_p enb shift_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; opens the string in power-down
Xinject_p shift_p inject_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; supplies the shift current below the switches
Xlevel1_p shift_p shift1_p vss rsil w=0.5u l=53u b=0 ; shift resistor, four units
Xlevel2_p shift1_p shift2_p vss rsil w=0.5u l=53u b=0
Xlevel3_p shift2_p shift3_p vss rsil w=0.5u l=53u b=0
Xlevel4_p shift3_p gate_p vss rsil w=0.5u l=53u b=0
Xbypass_p shift_p gate_p cap_cmim w=14u l=14u ; hides the shift resistor above 1 GHz
Xsink_p gate_p vsink vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; shift current, short to limit power-down leakage

* LOAD N
Xload_n outn gate_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=4.8p ad=4.8p ps=32.6u pd=32.6u
Xbleed_n outn bias_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xseg_c_n outn upper_n vss rsil w=0.5u l=53u b=0
Xseg_b_n upper_n middle_n vss rsil w=0.5u l=53u b=0
Xseg_a1_n middle_n inner_n vss rsil w=0.5u l=53u b=0
Xseg_a2_n inner_n lower_n vss rsil w=0.5u l=53u b=0
Xshort_b_n upper_n short_b middle_n vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xshort_a_n middle_n short_a lower_n vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xseries_n lower_n enb shift_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xinject_n shift_n inject_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xlevel1_n shift_n shift1_n vss rsil w=0.5u l=53u b=0
Xlevel2_n shift1_n shift2_n vss rsil w=0.5u l=53u b=0
Xlevel3_n shift2_n shift3_n vss rsil w=0.5u l=53u b=0
Xlevel4_n shift3_n gate_n vss rsil w=0.5u l=53u b=0
Xbypass_n shift_n gate_n cap_cmim w=14u l=14u
Xsink_n gate_n vsink vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* REPLICA BRANCH
* One side at a quarter of its current, with the same string and switches.
Xrep_in rep_out inn rep_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; a quarter of one side
Xrep_tail rep_tail ib vss vss sg13_lv_nmos w=20u l=0.5u ng=10 as=6p ad=6p ps=40.6u pd=40.6u ; an eighth of the tail
Xrep_cross rep_out ib vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; a quarter of one cross device
Xrep_load rep_out rep_gate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; a quarter of one load
Xrep_bleed rep_out bias_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; a quarter of one bleed
Xrep_seg1 rep_out rep_s1 vss rsil w=0.5u l=53u b=0 ; four units for each unit of a side
Xrep_seg2 rep_s1 rep_s2 vss rsil w=0.5u l=53u b=0
Xrep_seg3 rep_s2 rep_s3 vss rsil w=0.5u l=53u b=0
Xrep_seg4 rep_s3 rep_s4 vss rsil w=0.5u l=53u b=0
Xrep_seg5 rep_s4 rep_s5 vss rsil w=0.5u l=53u b=0
Xrep_seg6 rep_s5 rep_s6 vss rsil w=0.5u l=53u b=0
Xrep_seg7 rep_s6 rep_s7 vss rsil w=0.5u l=53u b=0
Xrep_seg8 rep_s7 rep_s8 vss rsil w=0.5u l=53u b=0
Xrep_seg9 rep_s8 rep_s9 vss rsil w=0.5u l=53u b=0
Xrep_seg10 rep_s9 rep_s10 vss rsil w=0.5u l=53u b=0
Xrep_seg11 rep_s10 rep_s11 vss rsil w=0.5u l=53u b=0
Xrep_seg12 rep_s11 rep_s12 vss rsil w=0.5u l=53u b=0
Xrep_seg13 rep_s12 rep_s13 vss rsil w=0.5u l=53u b=0
Xrep_seg14 rep_s13 rep_s14 vss rsil w=0.5u l=53u b=0
Xrep_seg15 rep_s14 rep_s15 vss rsil w=0.5u l=53u b=0
Xrep_seg16 rep_s15 rep_lower vss rsil w=0.5u l=53u b=0
Xrep_series rep_lower enb rep_shift vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; a quarter of Xseries_p
Xrep_inject rep_shift inject_gate vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; a quarter of Xinject_p
Xrep_level1 rep_shift rep_level1 vss rsil w=0.5u l=53u b=0 ; four times the shift resistor
Xrep_level2 rep_level1 rep_level2 vss rsil w=0.5u l=53u b=0
Xrep_level3 rep_level2 rep_level3 vss rsil w=0.5u l=53u b=0
Xrep_level4 rep_level3 rep_level4 vss rsil w=0.5u l=53u b=0
Xrep_level5 rep_level4 rep_level5 vss rsil w=0.5u l=53u b=0
Xrep_level6 rep_level5 rep_level6 vss rsil w=0.5u l=53u b=0
Xrep_level7 rep_level6 rep_level7 vss rsil w=0.5u l=53u b=0
Xrep_level8 rep_level7 rep_level8 vss rsil w=0.5u l=53u b=0
Xrep_level9 rep_level8 rep_level9 vss rsil w=0.5u l=53u b=0
Xrep_level10 rep_level9 rep_level10 vss rsil w=0.5u l=53u b=0
Xrep_level11 rep_level10 rep_level11 vss rsil w=0.5u l=53u b=0
Xrep_level12 rep_level11 rep_level12 vss rsil w=0.5u l=53u b=0
Xrep_level13 rep_level12 rep_level13 vss rsil w=0.5u l=53u b=0
Xrep_level14 rep_level13 rep_level14 vss rsil w=0.5u l=53u b=0
Xrep_level15 rep_level14 rep_level15 vss rsil w=0.5u l=53u b=0
Xrep_level16 rep_level15 rep_gate vss rsil w=0.5u l=53u b=0
Xrep_sink rep_gate vsink vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; a quarter of Xsink_p

* SHIFT SERVO
* The replica load's Vsg is copied into Xsense, and the feed less that current sets the sink and
* injector currents, so the shift follows the PMOS over process and the load keeps its current.
Xsense sense rep_gate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; same as Xrep_load
Xsense_diode sense sense vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; mirrors the sensed load current
Xsteer vsink sense vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; takes the sensed current from the feed
Xfeed vsink feed_gate vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; 60 uA
Xsink_master vsink vsink vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; an eighth of Xsink_p
Xsink_cap vsink vss cap_cmim w=19u l=19u ; dominant pole of the shift servo
Xfeed_master feed_gate feed_gate vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; mirror diode
Xfeed_ref feed_gate ib vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA
Xinject_copy inject_gate vsink vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; an eighth of Xsink_p
Xinject_master inject_gate inject_gate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; an eighth of Xinject_p

* DROP SERVO
* The bleed gate holds the replica output at the target, a bias current through rsil units.
Xtarget_seg1 target_top target1 vss rsil w=0.5u l=71u b=0 ; five units at 40 uA set the drop
Xtarget_seg2 target1 target2 vss rsil w=0.5u l=71u b=0
Xtarget_seg3 target2 target3 vss rsil w=0.5u l=71u b=0
Xtarget_seg4 target3 target4 vss rsil w=0.5u l=71u b=0
Xtarget_seg5 target4 target vss rsil w=0.5u l=71u b=0
Xtarget_switch target_top enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; opens the target in power-down
Xtarget_sink target ib vss vss sg13_lv_nmos w=4u l=0.5u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 40 uA
Xerror_a error_a target error_tail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; wide input for a low offset
Xerror_b error_b rep_out error_tail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; matches Xerror_a
Xerror_load_a error_a error_a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xerror_load_b error_b error_b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xerror_up bias_p error_b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; output swings to near vss for ss_cold
Xerror_turn error_m error_a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xerror_mirror error_m error_m vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xerror_down bias_p error_m vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xerror_tail error_tail ib vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA
Xerror_cap bias_p vss cap_cmim w=10u l=10u ; dominant pole of the drop servo

* BIAS
Xreference ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA at 10 uA/um

* Q SETTING AND ENABLE LOGIC
Xenable_n en_loc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xenable_p en_loc enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinvert_q1_n q1_bar q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xinvert_q1_p q1_bar q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xnand_q1_top short_a en_loc nand_q1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xnand_q1_bottom nand_q1 q1_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xnand_q1_pa short_a en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xnand_q1_pb short_a q1_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinvert_q0_n q0_bar q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xinvert_q0_p q0_bar q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xnand_q0_top short_b en_loc nand_q0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xnand_q0_bottom nand_q0 q0_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xnand_q0_pa short_b en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xnand_q0_pb short_b q0_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* POWER-DOWN
Xpark_outp outp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; outputs to vss, next pair off
Xpark_outn outn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_rep_out rep_out enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_error_m error_m enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_vsink vsink enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_sense sense enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_gate_p gate_p en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_gate_n gate_n en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_rep_gate rep_gate en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_bias_p bias_p en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_error_a error_a en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_error_b error_b en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_feed_gate feed_gate en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_inject_gate inject_gate en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* WIRE LOADS
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_gate_p gate_p vss 3f
Cw_gate_n gate_n vss 3f
Cw_bias_p bias_p vss 6f
Cw_vsink vsink vss 6f
Cw_rep_out rep_out vss 3f
Cw_rep_gate rep_gate vss 3f
.ends
