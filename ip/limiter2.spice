.subckt limiter2 vdd vss inp inn outp outn ib q1 q0 enb

* INPUT PAIR
Xin_p outn inp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=4.8p ad=4.8p ps=36.8u pd=36.8u ; 56 uA/um keeps limiter1's output light
Xin_n outp inn tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=4.8p ad=4.8p ps=36.8u pd=36.8u ; matches Xin_p
Xtail tail ib vss vss sg13_lv_nmos w=180u l=0.5u ng=90 as=54p ad=54p ps=414u pd=414u ; 90 units, 1.6 mA at tt, where its drain sits 0.23 V below its gate

* LOAD P
* The string from the output to the shift node carries no DC current. Its elements are PMOS in
* triode, so the Q resistance falls where the load's gm rises and the peaking tracks over process.
Xload_p outp gate_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=3.6p ad=3.6p ps=27.6u pd=27.6u ; about 60 uA at tt, saturated at the drop
Xbleed_p outp bias_p vdd vdd sg13_lv_pmos w=36u l=0.16u ng=18 as=10.8p ad=10.8p ps=82.8u pd=82.8u ; triode, carries the rest of the pair current
Xseries_p outp enb top_p vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=3p ad=3p ps=23u pd=23u ; opens the string in power-down
Xfixed_p top_p enb shift_p vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u ; setting 3 alone
Xclamp1_p top_p clamp1_p vss rsil w=0.5u l=214u b=0 ; 12 kOhm beside the fixed leg caps the Q resistance at ss_cold, where that PMOS nearly cuts off
Xclamp2_p clamp1_p clamp2_p vss rsil w=0.5u l=214u b=0 ; one 3 kOhm segment of the clamp
Xclamp3_p clamp2_p clamp3_p vss rsil w=0.5u l=214u b=0 ; one 3 kOhm segment of the clamp
Xclamp4_p clamp3_p shift_p vss rsil w=0.5u l=214u b=0 ; one 3 kOhm segment of the clamp
Xshort_b_p top_p q0 shift_p vdd sg13_lv_pmos w=0.38u l=0.13u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u ; half a unit on the 10 nm drawing grid, on when q0 is low
Xshort_a_p top_p q1 shift_p vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u ; one unit, on when q1 is low
Xinject_p shift_p inject_gate vdd vdd sg13_lv_pmos w=11u l=0.5u ng=5 as=3.3p ad=3.3p ps=25u pd=25u ; eleven times its master, which matches the sink at its lower Vsd
Xlevel1_p shift_p level1_p vss rsil w=0.5u l=71u b=0 ; 3 kOhm level shift
Xlevel2_p level1_p level2_p vss rsil w=0.5u l=71u b=0 ; one 1 kOhm segment of the level shift
Xlevel3_p level2_p gate_p vss rsil w=0.5u l=71u b=0 ; one 1 kOhm segment of the level shift
Xbypass_p shift_p gate_p cap_cmim w=20u l=20u ; 600 fF
Xsink_p gate_p vsink vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u ; eight times the master
Xsense_p sense gate_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; a sixth of the load

* LOAD N
Xload_n outn gate_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=3.6p ad=3.6p ps=27.6u pd=27.6u ; matches Xload_p
Xbleed_n outn bias_p vdd vdd sg13_lv_pmos w=36u l=0.16u ng=18 as=10.8p ad=10.8p ps=82.8u pd=82.8u ; matches Xbleed_p
Xseries_n outn enb top_n vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=3p ad=3p ps=23u pd=23u ; matches Xseries_p
Xfixed_n top_n enb shift_n vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u ; matches Xfixed_p
Xclamp1_n top_n clamp1_n vss rsil w=0.5u l=214u b=0 ; matches Xclamp1_p
Xclamp2_n clamp1_n clamp2_n vss rsil w=0.5u l=214u b=0 ; matches Xclamp2_p
Xclamp3_n clamp2_n clamp3_n vss rsil w=0.5u l=214u b=0 ; matches Xclamp3_p
Xclamp4_n clamp3_n shift_n vss rsil w=0.5u l=214u b=0 ; matches Xclamp4_p
Xshort_b_n top_n q0 shift_n vdd sg13_lv_pmos w=0.38u l=0.13u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u ; matches Xshort_b_p
Xshort_a_n top_n q1 shift_n vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u ; matches Xshort_a_p
Xinject_n shift_n inject_gate vdd vdd sg13_lv_pmos w=11u l=0.5u ng=5 as=3.3p ad=3.3p ps=25u pd=25u ; matches Xinject_p
Xlevel1_n shift_n level1_n vss rsil w=0.5u l=71u b=0 ; matches Xlevel1_p
Xlevel2_n level1_n level2_n vss rsil w=0.5u l=71u b=0 ; matches Xlevel2_p
Xlevel3_n level2_n gate_n vss rsil w=0.5u l=71u b=0 ; matches Xlevel3_p
Xbypass_n shift_n gate_n cap_cmim w=20u l=20u ; matches Xbypass_p
Xsink_n gate_n vsink vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u ; matches Xsink_p
Xsense_n sense gate_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; matches Xsense_p

* SHIFT SERVO
* The sense devices copy the loads' Vsg. The feed less the sensed current sets the sinks and,
* through the injector mirror, the shift, so the loads keep their current.
Xsense_diode sense sense vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; long for matching with the steer device
Xsteer vsink sense vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; matches the sense diode
Xfeed vsink feed_gate vdd vdd sg13_lv_pmos w=3.5u l=0.5u ng=2 as=1.05p ad=1.05p ps=8.2u pd=8.2u ; 35 uA
Xsink_master vsink vsink vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; one sink unit
Xsink_cap vsink vss cap_cmim w=19u l=19u ; dominant pole of the shift servo
Xfeed_master feed_gate feed_gate vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; feed mirror diode, as the feed unit
Xfeed_ref feed_gate ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA
Xinject_copy inject_gate vsink vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; one sink unit, copies vsink into the injector mirror
Xinject_master inject_gate inject_gate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; injector diode, one unit

* DROP SERVO
* The bleed gate holds the mean of the outputs at the target, a fixed fraction of vdd, so the bleed
* stays in triode at every corner.
Xtarget_top1 vdd target_top1 vss rsil w=0.5u l=178u b=0 ; 5 kOhm above 19 kOhm, so the drop is 0.21 of vdd
Xtarget_top2 target_top1 target vss rsil w=0.5u l=178u b=0 ; one segment of the divider
Xtarget_bottom1 target target_bottom1 vss rsil w=0.5u l=167u b=0 ; one segment of the divider
Xtarget_bottom2 target_bottom1 target_bottom2 vss rsil w=0.5u l=167u b=0 ; one segment of the divider
Xtarget_bottom3 target_bottom2 target_bottom3 vss rsil w=0.5u l=167u b=0 ; one segment of the divider
Xtarget_bottom4 target_bottom3 target_bottom4 vss rsil w=0.5u l=167u b=0 ; one segment of the divider
Xtarget_bottom5 target_bottom4 target_bottom5 vss rsil w=0.5u l=167u b=0 ; one segment of the divider
Xtarget_bottom6 target_bottom5 target_bottom6 vss rsil w=0.5u l=167u b=0 ; one segment of the divider
Xtarget_bottom7 target_bottom6 target_bottom7 vss rsil w=0.5u l=167u b=0 ; one segment of the divider
Xtarget_bottom8 target_bottom7 target_foot vss rsil w=0.5u l=167u b=0 ; one segment of the divider
Xtarget_switch target_foot en_loc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; opens the divider in power-down
Xerror_a1 error_a target error_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; small, since the outputs carry the other side
Xerror_a2 error_a target error_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; as error_a1
Xerror_b1 error_b outp error_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; small, its gate is an output
Xerror_b2 error_b outn error_tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; as error_b1
Xerror_load_a error_a error_a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; long diode load, low offset
Xerror_load_b error_b error_b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; as error_load_a
Xerror_up bias_p error_b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; output swings to near vss for ss_cold
Xerror_turn error_m error_a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; as the loads, folds error_a down
Xerror_mirror error_m error_m vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; long diode, as the tail length
Xerror_down bias_p error_m vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; as error_mirror
Xerror_tail error_tail ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA
Xerror_cap bias_p vss cap_cmim w=10u l=10u ; dominant pole of the drop servo

* BIAS
Xreference ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA

* POWER-DOWN
Xenable_n en_loc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum inverter
Xenable_p en_loc enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum inverter, twice the NMOS
Xpark_outp outp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; outputs to vss, next pair off
Xpark_outn outn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; as park_outp
Xpark_error_m error_m enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum switch, off while enabled
Xpark_vsink vsink enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum switch, off while enabled
Xpark_sense sense enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum switch, off while enabled
Xpark_gate_p gate_p en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum switch, off while enabled
Xpark_gate_n gate_n en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; matches Xpark_gate_p
Xpark_bias_p bias_p en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum switch, off while enabled
Xpark_error_a error_a en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum switch, off while enabled
Xpark_error_b error_b en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum switch, off while enabled
Xpark_feed_gate feed_gate en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum switch, off while enabled
Xpark_inject_gate inject_gate en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum switch, off while enabled
.ends
