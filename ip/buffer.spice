.subckt buffer vdd vss inp inn outp outn ib

* BIAS MIRROR
XMref ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 20 uA reference, Vov near 0.12 V
XMtail tail ib vss vss sg13_lv_nmos w=120u l=0.5u ng=60 as=36p ad=36p ps=240.6u pd=240.6u ; 60 copies of the reference, 1.2 mA

* PAIR
XM1 outn inp tail vss sg13_lv_nmos w=48u l=0.13u ng=24 as=14.4p ad=14.4p ps=96.6u pd=96.6u ; gm near 6.5 mS at 0.6 mA, Vgs under 0.62 V at ss
XM2 outp inn tail vss sg13_lv_nmos w=48u l=0.13u ng=24 as=14.4p ad=14.4p ps=96.6u pd=96.6u ; matches XM1

* LOADS
XRp vdd outp vss rsil w=2u l=74u b=0 ; 265 ohm, 0.32 V swing per side at 1.2 mA
XRn vdd outn vss rsil w=2u l=74u b=0 ; matches XRp

* WIRES
Cw_outp outp vss 3f ; wire
Cw_outn outn vss 3f ; wire
Cw_tail tail vss 2f ; wire
.ends
