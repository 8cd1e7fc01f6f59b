.subckt buffer vdd vss inp inn outp outn enb

* LOCAL REFERENCE
* The tail follows (vdd - Vgs) over an rsil, so the full swing tracks the loads and the supply, and the
* gain rises where rsil is low.
XMon top enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; under 3% of the reference resistor at ss_cold
XRref top ref vss rsil w=0.5u l=470u b=0 ; 6.5 kOhm, about 100 uA at tt
XMref ref ref vss vss sg13_lv_nmos w=10u l=0.5u ng=5 as=3p ad=3p ps=20.6u pd=20.6u ; tail unit
XMpark ref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; tail gate to vss in power-down
XMtail tail ref vss vss sg13_lv_nmos w=140u l=0.5u ng=70 as=42p ad=42p ps=280.6u pd=280.6u ; 14 units, 1.45 mA at tt

* PAIR
XM1 outn inp tail vss sg13_lv_nmos w=30u l=0.13u ng=12 as=9p ad=9p ps=60.6u pd=60.6u ; 60 fF a side, the least that meets the gain at ff_cold
XM2 outp inn tail vss sg13_lv_nmos w=30u l=0.13u ng=12 as=9p ad=9p ps=60.6u pd=60.6u ; matches XM1

* LOADS
XRp vdd outp vss rsil w=2u l=90u b=0 ; 320 ohm, full swing near vdd - 0.68 V at every corner
XRn vdd outn vss rsil w=2u l=90u b=0 ; matches XRp

* WIRES
Cw_outp outp vss 3f ; wire
Cw_outn outn vss 3f ; wire
Cw_tail tail vss 2f ; wire
Cw_ref ref vss 2f ; wire
.ends
