Bias block testbench

vdd vdd 0 {vdd}

* ENABLE STEP
Ven en_src 0 dc 0 pulse(0 {vdd} 100n 100p 100p 1 2)
Ren en_src en 1k
XDUT vdd 0 en enb ib_tia ib_lim1 ib_lim2 ib_buf ib_loop bias
Cenb enb 0 30f

* OUTPUT LOADS
* Each output ends in the diode of its block, sensed through a 0 V source.
Vm1 ib_tia l1 0
Vm2 ib_lim1 l2 0
Vm3 ib_lim2 l3 0
Vm4 ib_buf l4 0
Vm5 ib_loop l5 0
XMl1 l1 l1 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl2 l2 l2 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl3 l3 l3 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl4 l4 l4 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl5 l5 l5 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* SUPPLY RAMP WITH EN HIGH
* A second copy on its own supply, which ramps from 0 V in 100 ns while en follows it.
Vramp vddr 0 dc 0 pwl(0 0 100n {vdd})
Renr vddr enr 1k
XRAMP vddr 0 enr enbr rt1 rt2 rt3 rt4 rt5 bias
Cenbr enbr 0 30f
Vr1 rt1 r1 0
XMr1 r1 r1 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr2 rt2 rt2 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr3 rt3 rt3 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr4 rt4 rt4 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr5 rt5 rt5 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

.save i(vdd) i(vramp) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vr1) v(en) v(enb) v(ib_tia) v(xdut.pb) v(xdut.nb) v(xdut.sx)

.control
tran 50p 300n

* CURRENTS
meas tran i1 avg i(vm1) from=280n to=300n
meas tran i2 avg i(vm2) from=280n to=300n
meas tran i3 avg i(vm3) from=280n to=300n
meas tran i4 avg i(vm4) from=280n to=300n
meas tran i5 avg i(vm5) from=280n to=300n
meas tran ir avg i(vr1) from=280n to=300n
meas tran idd avg i(vdd) from=280n to=300n
meas tran ipd avg i(vdd) from=60n to=95n
let bias_iout_ua = 1e6*min(min(min(i1, i2), min(i3, i4)), i5)
let bias_iout_max_ua = 1e6*max(max(max(i1, i2), max(i3, i4)), i5)
let bias_ramp_iout_ua = 1e6*ir
let bias_idd_ua = -1e6*idd
let bias_ipd_ua = -1e6*ipd
print bias_iout_ua bias_iout_max_ua bias_ramp_iout_ua bias_idd_ua bias_ipd_ua

* START-UP
meas tran t_en when v(en)=0.6 rise=1
meas tran t1 when i(vm1)=0.9*i1 rise=1
meas tran t5 when i(vm5)=0.9*i5 rise=1
meas tran t_ramp when i(vr1)=0.9*ir rise=1
let bias_start_ns = 1e9*(max(t1, t5) - t_en)
let bias_ramp_start_ns = 1e9*t_ramp
print bias_start_ns bias_ramp_start_ns
.endc

.end
