.subckt limiter2 vdd vss inp inn outp outn ib q1 q0 enb

* INPUT PAIR
Xin_p outn inp tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=3.6p ad=3.6p ps=27.6u pd=27.6u ; 12 um keeps limiter1's output light
Xin_n outp inn tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=3.6p ad=3.6p ps=27.6u pd=27.6u ; matches Xin_p
Xtail tail ib vss vss sg13_lv_nmos w=140u l=0.5u ng=70 as=42p ad=42p ps=322u pd=322u ; 1.4 mA at the nominal 20 uA reference, for bandwidth into the buffer

* LOAD P
* The string from the output to the shift node carries no DC current, so the Q switches
* sit at the output level and set only the AC resistance. The shift current enters below
* the string and leaves through the level resistor, which the bypass hides above 100 MHz.
Xload_p outp gate_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.8p ad=1.8p ps=13.8u pd=13.8u ; about 55 uA, saturated at the drop
Xbleed_p outp bias_p vdd vdd sg13_lv_pmos w=30u l=0.16u ng=15 as=9p ad=9p ps=69u pd=69u ; carries the rest of the pair current
Xseg_c_p outp top_p vss rsil w=0.5u l=36u b=0 ; 0.5 kOhm, always in
Xseries_p top_p enb upper_p vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.8p ad=1.8p ps=13.8u pd=13.8u ; opens the string in power-down, hidden behind seg_c
Xseg_b_p upper_p middle_p vss rsil w=0.5u l=71u b=0 ; 1 kOhm, kept by q0
Xshort_b_p upper_p q0 middle_p vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=3p ad=3p ps=23u pd=23u ; PMOS at the output level, Vsg 0.8 V at ss_cold
Xseg_a1_p middle_p inner_p vss rsil w=0.5u l=71u b=0 ; 2 kOhm in two units, kept by q1
Xseg_a2_p inner_p shift_p vss rsil w=0.5u l=71u b=0
Xshort_a_p middle_p q1 shift_p vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=3p ad=3p ps=23u pd=23u
Xinject_p shift_p inject_gate vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u ; shift current, a copy of the sink
Xlevel_p shift_p gate_p vss rsil w=0.5u l=107u b=0 ; 1.5 kOhm level shift
Xbypass_p shift_p gate_p cap_cmim w=20u l=20u ; 600 fF, about twenty times the gate node
Xsink_p gate_p vsink vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; shift current
Xsense_p sense gate_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; a sixth of the load, for the shift servo

* LOAD N
Xload_n outn gate_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.8p ad=1.8p ps=13.8u pd=13.8u
Xbleed_n outn bias_p vdd vdd sg13_lv_pmos w=30u l=0.16u ng=15 as=9p ad=9p ps=69u pd=69u
Xseg_c_n outn top_n vss rsil w=0.5u l=36u b=0
Xseries_n top_n enb upper_n vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.8p ad=1.8p ps=13.8u pd=13.8u
Xseg_b_n upper_n middle_n vss rsil w=0.5u l=71u b=0
Xshort_b_n upper_n q0 middle_n vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=3p ad=3p ps=23u pd=23u
Xseg_a1_n middle_n inner_n vss rsil w=0.5u l=71u b=0
Xseg_a2_n inner_n shift_n vss rsil w=0.5u l=71u b=0
Xshort_a_n middle_n q1 shift_n vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=3p ad=3p ps=23u pd=23u
Xinject_n shift_n inject_gate vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u
Xlevel_n shift_n gate_n vss rsil w=0.5u l=107u b=0
Xbypass_n shift_n gate_n cap_cmim w=20u l=20u
Xsink_n gate_n vsink vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xsense_n sense gate_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* SHIFT SERVO
* The sense devices copy the loads' Vsg. The feed less the sensed current sets the sinks and,
* through the injector mirror, the shift, so the loads keep their current over process.
Xsense_diode sense sense vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xsteer vsink sense vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; takes the sensed current from the feed
Xfeed vsink feed_gate vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 as=1.8p ad=1.8p ps=13.8u pd=13.8u ; 60 uA
Xsink_master vsink vsink vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; a quarter of Xsink_p
Xsink_cap vsink vss cap_cmim w=19u l=19u ; dominant pole of the shift servo
Xfeed_master feed_gate feed_gate vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfeed_ref feed_gate ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA
Xinject_copy inject_gate vsink vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; a quarter of Xsink_p
Xinject_master inject_gate inject_gate vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; a quarter of Xinject_p

* DROP SERVO
* The bleed gate holds the mean of the outputs at the target, a bias current through rsil.
Xtarget_switch target_top enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u ; opens the target in power-down
Xtarget_seg1 target_top target1 vss rsil w=0.5u l=71u b=0 ; five units at 40 uA set the drop
Xtarget_seg2 target1 target2 vss rsil w=0.5u l=71u b=0
Xtarget_seg3 target2 target3 vss rsil w=0.5u l=71u b=0
Xtarget_seg4 target3 target4 vss rsil w=0.5u l=71u b=0
Xtarget_seg5 target4 target vss rsil w=0.5u l=71u b=0
Xtarget_sink target ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u ; 40 uA
Xerror_a1 error_a target error_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; small, since the outputs carry the other side
Xerror_a2 error_a target error_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xerror_b1 error_b outp error_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xerror_b2 error_b outn error_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xerror_load_a error_a error_a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xerror_load_b error_b error_b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xerror_up bias_p error_b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; output swings to near vss for ss_cold
Xerror_turn error_m error_a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xerror_mirror error_m error_m vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xerror_down bias_p error_m vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xerror_tail error_tail ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA
Xerror_cap bias_p vss cap_cmim w=10u l=10u ; dominant pole of the drop servo

* BIAS
Xreference ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA at 10 uA/um

* POWER-DOWN
Xenable_n en_loc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xenable_p en_loc enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_outp outp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; outputs to vss, next pair off
Xpark_outn outn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_error_m error_m enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_vsink vsink enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_sense sense enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_gate_p gate_p en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpark_gate_n gate_n en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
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
Cw_shift_p shift_p vss 2f
Cw_shift_n shift_n vss 2f
Cw_bias_p bias_p vss 6f
Cw_vsink vsink vss 6f
.ends
