.subckt buffer vdd vss inp inn outp outn enb

* ENABLE
XMie en_loc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; local inverter
XMip en_loc enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; local inverter, twice the NMOS

* VGS OVER RSIL
* The tail copies Vgs(XMgs) over XRgs. It does not follow vdd, and it rises where rsil is low by about
* as much as the loads fall, so the gain holds within about 8% over supply, process and rsil.
* XMp4 gives 1.75 units, XMsense takes 1.25 and XMgs the half left. Every node is a diode or XRgs and
* the loop gain stays under 0.8, so it needs no compensation. XMkick keeps the loop out of its off state.
XMkick sense enb vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; a few uA
XMgs sense gate vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 0.60 to 0.64 V over corners
XMsense sense sense vss vss sg13_lv_nmos w=2.5u l=0.5u ng=5 as=0.75p ad=0.75p ps=5.6u pd=5.6u ; 1.25 times XMdrive
XMdrive mirror sense vss vss sg13_lv_nmos w=2u l=0.5u ng=4 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; one unit, drives the PMOS mirror
XRgs gate vss vss rsil w=0.5u l=740u b=0 ; 10.2 kOhm, 61 uA at tt
XMp1 mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; mirror diode
XMp2 gate mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; feeds XRgs
XMp3 ref mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; to the tail reference
XMp4 sense mirror vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.2p ad=4.2p ps=28.6u pd=28.6u ; 1.75 units

* TAIL
* XMref sits at the tail's own drain voltage, because the replica pair copies the pair's source from
* the input common mode. The tail current then holds where the tail leaves saturation at 1.08 V.
* XMleak gives ref a DC path while the replica is off, which the operating point needs to converge.
XMrep_p ref inp rep vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u ; pair density
XMrep_n ref inn rep vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u ; matches XMrep_p
XMleak ref vdd rep vss sg13_lv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; about 50 kOhm
XMref rep ref vss vss sg13_lv_nmos w=7u l=0.5u ng=7 as=2.1p ad=2.1p ps=14.6u pd=14.6u ; tail unit
XMtail tail ref vss vss sg13_lv_nmos w=224u l=0.5u ng=224 as=67.2p ad=67.2p ps=448.6u pd=448.6u ; 32 units, 2 mA at tt

* PAIR
XM1 outn inp tail vss sg13_lv_nmos w=30u l=0.13u ng=12 as=9p ad=9p ps=60.6u pd=60.6u ; narrowest pair that keeps ff_cold above 28 kOhm
XM2 outp inn tail vss sg13_lv_nmos w=30u l=0.13u ng=12 as=9p ad=9p ps=60.6u pd=60.6u ; matches XM1

* LOADS
XRp vdd outp vss rsil w=2u l=75u b=0 ; 265 ohm, 3 GHz at ss_hot into 100 fF and the sense network
XRn vdd outn vss rsil w=2u l=75u b=0 ; matches XRp

* POWER-DOWN
XMoff_mirror mirror en_loc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; mirror gates to vdd
XMoff_sense sense enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; minimum switch, off while enabled
XMoff_ref ref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; tail gate to vss

* WIRES
Cw_outp outp vss 3f
Cw_outn outn vss 3f
Cw_tail tail vss 2f
Cw_ref ref vss 4f
Cw_gate gate vss 2f
.ends
