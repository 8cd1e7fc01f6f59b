.subckt bias vdd vss en enb ib_tia ib_lim1 ib_lim2 ib_loop

* ENABLE
XMi1n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; enb reaches every block
XMi1p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for mobility
XMi2n en_buf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; drives two switch gates
XMi2p en_buf enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for mobility

* CORE
XMn1 nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; unit, moderate inversion at 20 uA
XMn2 pb nb ns vss sg13_lv_nmos w=32u l=1u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u ; 8 units
XRs ns foot vss rsil w=0.5u l=465u b=0 ; 6.4 kOhm sets 20 uA
* The foot switch opens in power-down. ns then rises until XMn2 is cut off, which stops the leakage
* of its long channel (0.55 uA at ff_hot with Rs to vss).
XMfoot foot en_buf vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3p ad=3p ps=20.6u pd=20.6u ; about 1% of Rs
XMp1 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; mirror unit, 20 uA
XMp2 nb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; matches XMp1
Cw_pb pb vss 10f ; wire to the four outputs
Cw_nb nb vss 3f ; wire

* START-UP
* sx sits high while the core is off, so XMs1 pulls current from pb into nb. Once nb rises XMs2 takes sx low.
XMs1 pb sx nb vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; start-up injection, off once running
XMs2 sx nb vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; sinks well above the pull-up at sx
XMs3 sx enb vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak pull-up, about 1 uA
Cw_sx sx vss 2f ; wire

* OUTPUTS
XMo1 ib_tia pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 1:1 with the core
XMo2 ib_lim1 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; as XMo1
XMo3 ib_lim2 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; as XMo1
XMo4 ib_loop pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; as XMo1

* POWER-DOWN
XMd1 pb en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; mirrors off
XMd2 nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; core off
XMd3 sx enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; start-up off
XMd4 ib_tia enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; output to vss, small leakage
XMd5 ib_lim1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; as XMd4
XMd6 ib_lim2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; as XMd4
XMd7 ib_loop enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; as XMd4
.ends bias
