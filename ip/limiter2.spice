.subckt limiter2 vdd vss inp inn outp outn ib q1 q0

* INPUT PAIR
Xin_p outn inp tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=3.6p ad=3.6p ps=24.6u pd=24.6u ; matches limiter1 input capacitance
Xin_n outp inn tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=3.6p ad=3.6p ps=24.6u pd=24.6u ; matches limiter1 input capacitance
Xtail tail ib vss vss sg13_lv_nmos w=110u l=0.5u ng=110 as=33p ad=33p ps=220.6u pd=220.6u ; 1 mA, ten percent extra for its low Vds
Cw_tail tail vss 3f ; wire

* LOAD P
Xload_p outp gate_p vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u ; sets the 0.24 V drop
Xbleed_p outp bias_p vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18 as=10.8p ad=10.8p ps=72.6u pd=72.6u ; 0.42 mA, short for drain capacitance
Xfollower_p vdd outp source_p vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; 50 uA in moderate inversion
Xfixed_p source_p upper_p vss rsil w=0.5u l=42u b=0 ; 600 ohm, always in
Xdouble_p upper_p lower_p vss rsil w=0.5u l=42u b=0 ; 600 ohm, kept by q1
Xsingle_p lower_p gate_p vss rsil w=0.5u l=21u b=0 ; 300 ohm, kept by q0
Xshort_double_p upper_p q1_bar lower_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; small for node g capacitance
Xshort_single_p lower_p q0_bar gate_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; small for node g capacitance
Xsink_p gate_p ib vss vss sg13_lv_nmos w=5u l=0.5u ng=5 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; 50 uA, five reference fingers

* LOAD N
Xload_n outn gate_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u ; sets the 0.24 V drop
Xbleed_n outn bias_p vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18 as=10.8p ad=10.8p ps=72.6u pd=72.6u ; 0.42 mA, short for drain capacitance
Xfollower_n vdd outn source_n vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; 50 uA in moderate inversion
Xfixed_n source_n upper_n vss rsil w=0.5u l=42u b=0 ; 600 ohm, always in
Xdouble_n upper_n lower_n vss rsil w=0.5u l=42u b=0 ; 600 ohm, kept by q1
Xsingle_n lower_n gate_n vss rsil w=0.5u l=21u b=0 ; 300 ohm, kept by q0
Xshort_double_n upper_n q1_bar lower_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; small for node g capacitance
Xshort_single_n lower_n q0_bar gate_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; small for node g capacitance
Xsink_n gate_n ib vss vss sg13_lv_nmos w=5u l=0.5u ng=5 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; 50 uA, five reference fingers

* BIAS
Xreference ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA at 10 uA/um
Xpmos_leg bias_p ib vss vss sg13_lv_nmos w=4u l=0.5u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 40 uA
Xpmos_diode bias_p bias_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; bleed ratio trimmed for 0.24 V drop

* Q SETTING LEVELS
Xinvert_q1_n q1_bar q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; static
Xinvert_q1_p q1_bar q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; static
Xinvert_q0_n q0_bar q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; static
Xinvert_q0_p q0_bar q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; static

* WIRE LOADS
Cw_outp outp vss 5f ; wire
Cw_outn outn vss 5f ; wire
Cw_gate_p gate_p vss 2f ; wire
Cw_gate_n gate_n vss 2f ; wire
.ends
