TIA block testbench

vdd vdd 0 {vdd}

* BIAS BLOCK
* The bias cell gives the reference currents and enb, on its own supply. Its output for limiter2
* ends in a diode like that of its block.
vdd_bias vdd_bias 0 {vdd}
ven en_src 0 dc {vdd} pulse(0 {vdd} 5n 100p 100p 1 2)
ren en_src en 1k
xbias vdd_bias 0 en enb ib ib_lim ib_lim2 ib_loop bias
xdiode_lim2 ib_lim2 ib_lim2 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PHOTODIODE
* The cathode has its own supply so that the photocurrent stays out of the vdd current.
vcath cath 0 {vdd}
cpd iin cath 150f
iph cath iin dc 5u ac 1 pulse(0 5u 5n 100p 100p 1 2)

xdut vdd 0 iin vtia ib enb tia

* LIMITER1 AS THE LOAD
* Its reference gate takes the mean of vtia through a slow low-pass, as vref would. limiter1 and the
* low-pass have their own supply, and limiter2's input pair is the load on limiter1.
vdd_lim vdd_lim 0 {vdd}
vq1 q1 0 {vdd}
vq0 q0 0 0
rref vtia vref 200k
cref vref 0 10p
xlim vdd_lim 0 vtia vref limp limn ib_lim q1 q0 enb limiter1
cnextp limp 0 25f
cnextn limn 0 25f

* OFFSET LOOP ON VTIA
* Its preset switches and weak resistor hang on vtia. The sense inputs sit at the buffer's output level
* and its own vref output is left to itself.
vsense sense 0 {vdd-0.3}
xloop vdd_lim 0 sense sense vtia vref_loop ib_loop enb offset_loop
cwire vtia 0 4f

.save v(vtia) i(vdd) onoise_spectrum inoise_spectrum onoise_total inoise_total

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
* closed-loop damping at the -90 degree point, as in the stability bench.
let zeta = zt_mid/(2*zt_90)
let tia_pm_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1+4*zeta^4)-2*zeta^2))
let tia_in_rms_ua = noise2.onoise_total/zt_mid*1e6
print tia_zt_kohm tia_bw_ghz tia_peak_db tia_pm_deg tia_in_rms_ua

* OPERATING POINT, POWER-DOWN AND WAKE-UP
tran 20p 200n
meas tran vtia_final avg v(vtia) from=180n to=200n
meas tran vtia_off avg v(vtia) from=2n to=4n
meas tran idd avg i(vdd) from=180n to=200n
meas tran ipd avg i(vdd) from=2n to=4n
let tia_vtia_v = vtia_final
let tia_idd_ma = -idd*1e3
let tia_ipd_ua = -ipd*1e6
* The mark is 95% of the run's own step, but the step must reach half of the 0.71 V that a good
* TIA gives at tt, so a cell that stays near vss cannot pass on a tiny step.
let step = vtia_final - vtia_off
let step_floor = 0.5*0.71
let step_used = step
if step < step_floor
  let step_used = step_floor
end
let mark = vtia_off + 0.95*step_used
let t_awake = 1
meas tran t_awake when v(vtia)=mark rise=1
let tia_wake_ns = (t_awake - 5n)*1e9
print tia_vtia_v tia_idd_ma tia_ipd_ua tia_wake_ns
.endc

.end
