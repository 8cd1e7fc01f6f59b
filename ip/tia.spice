.subckt tia vdd vss iin vtia ib enb

* GAIN STAGE
XMg vtia iin vss vss sg13_lv_nmos w=24u l=0.13u ng=12 as=7.2p ad=7.2p ps=48.6u pd=48.6u ; 12 fingers keep Cgd near 10 fF
XMl vtia pg vdd vdd sg13_lv_pmos w=64u l=0.3u ng=32 as=19.2p ad=19.2p ps=128.6u pd=128.6u ; 16 x the diode, 1.5 mA

* FEEDBACK
* The capacitor at the midpoint of Rf puts a zero in 1/beta near 37 GHz and adds 2 to 3% of
* bandwidth. A 5 x 5 um one rings past 10% at Q setting 3 at the 1.32 V crossings (ss_high_cold,
* ff_wcs_cold).
XRfa vtia mid vss rsil w=0.5u l=103.5u b=0 ; half of Rf, 2.9 kOhm in all
XRfb mid iin vss rsil w=0.5u l=103.5u b=0 ; matches XRfa
XCmid mid vss cap_cmim w=2u l=2u ; 6 fF
Cw_iin iin vss 5f ; wire
Cw_vtia vtia vss 5f ; wire

* LOAD REFERENCE
XMr ib ib vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; 20 uA diode
XMn pg ib vss vss sg13_lv_nmos w=7.5u l=0.5u ng=5 as=2.25p ad=2.25p ps=15.6u pd=15.6u ; 100 uA into the PMOS diode
XMd pg pg vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; two load fingers
* The load Cgd couples vtia into pg and lowers the open-loop gain near 1 GHz, so pg carries a large decoupling cap.
XCg pg vdd cap_cmim w=37u l=37u ; 2 pF

* POWER-DOWN
XMie en_loc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; local inverter
XMip en_loc enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum inverter
XMpu pg en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; load gate to vdd
XMpo vtia enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; vtia to vss
.ends tia
