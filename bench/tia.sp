TIA block testbench

vdd vdd 0 {vdd}

* REFERENCE AND ENABLE
* The reference follows enable, as the bias block pulls ib to vss in power-down.
Iib 0 ib dc 20u pulse(0 20u 5n 100p 100p 1 2)
Venb enb_src 0 dc 0 pulse({vdd} 0 5n 100p 100p 1 2)
Renb enb_src enb 1k

* PHOTODIODE
* The cathode has its own supply so that the photocurrent stays out of the vdd current.
Vcath cath 0 {vdd}
Cpd iin cath 150f
Iph cath iin dc 5u ac 1

XDUT vdd 0 iin vtia ib enb tia

* LIMITER1 INPUT SIDE
* One side of the pair with a resistor load for its Miller gain, on its own supply, plus 20 fF for the
* preset switch and wire.
XMlim lim_out vtia 0 0 sg13_lv_nmos w=12u l=0.13u ng=6 as=3.6p ad=3.6p ps=24.6u pd=24.6u
Vlim vlim 0 {vdd}
Rlim vlim lim_out 400
Cpreset vtia 0 20f

.save v(vtia) v(iin) i(vdd) onoise_spectrum inoise_spectrum onoise_total inoise_total

.control

* NOISE
noise v(vtia) iph dec 20 1k 1g

* AC
ac dec 50 1meg 30g
let zt = mag(v(vtia))
let ph = 180/pi*cph(v(vtia))
let ph_rel = ph - ph[0]
meas ac zt_mid find zt at=10meg
meas ac zt_max max zt
meas ac f_3db when zt=zt_mid/sqrt(2) fall=last
meas ac f_90 when ph_rel=-90 cross=1
meas ac zt_90 find zt at=f_90
let tia_zt_kohm = zt_mid/1k
let tia_bw_ghz = f_3db/1g
let tia_peak_db = 20*log10(zt_max/zt_mid)
* The loop closes inside the cell, so the margin is that of the equivalent two-pole loop, taken from the
* closed-loop damping at the -90 degree point. On a linear model of this stage it reads below the
* return ratio of the gain device.
let zeta = zt_mid/(2*zt_90)
let tia_pm_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1+4*zeta^4)-2*zeta^2))
let tia_in_rms_ua = noise2.onoise_total/zt_mid*1e6
print tia_zt_kohm tia_bw_ghz tia_peak_db tia_pm_deg tia_in_rms_ua

* OPERATING POINT AND POWER-DOWN
tran 20p 60n
meas tran tia_vtia_v avg v(vtia) from=50n to=60n
meas tran idd avg i(vdd) from=50n to=60n
meas tran ipd avg i(vdd) from=2n to=4n
meas tran t_awake when v(vtia)=0.63 rise=1
let tia_idd_ma = -idd*1e3
let tia_ipd_ua = -ipd*1e6
let tia_wake_ns = (t_awake-5n)*1e9
print tia_idd_ma tia_ipd_ua tia_wake_ns
.endc

.end
