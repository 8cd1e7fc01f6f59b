Bias block testbench

vdd vdd 0 {vdd}

* ENABLE STEP
* en is low for the first 100 ns, so the power-down current comes from the same run.
ven en_src 0 dc 0 pulse(0 {vdd} 100n 100p 100p 1 2)
ren en_src en 1k
xdut vdd 0 en enb ib_tia ib_lim1 ib_lim2 ib_loop bias
cenb enb 0 60f ; gates of every block and the wire

* OUTPUT LOADS
* Each output ends in the reference diode of its block, sensed through a 0 V source.
vm1 ib_tia l1 0
vm2 ib_lim1 l2 0
vm3 ib_lim2 l3 0
vm4 ib_loop l4 0
xload1 l1 l1 0 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xload2 l2 l2 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload3 l3 l3 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload4 l4 l4 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* SUPPLY RAMP WITH EN HIGH
* A second copy on its own supply, which ramps from 0 V in 20 ns while en follows it.
vramp vddr 0 dc 0 pwl(0 0 20n {vdd})
renr vddr enr 1k
xramp vddr 0 enr enbr rt1 rt2 rt3 rt4 bias
cenbr enbr 0 60f
vr1 rt1 r1 0
xrload1 r1 r1 0 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xrload2 rt2 rt2 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrload3 rt3 rt3 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrload4 rt4 rt4 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u

.save i(vdd) i(vramp) i(vm1) i(vm2) i(vm3) i(vm4) i(vr1)

.control
tran 50p 300n

* CURRENTS
* Outputs are given against 20 uA, the core's current at tt. A core that stays off reads near 0.
meas tran i1 avg i(vm1) from=280n to=300n
meas tran i2 avg i(vm2) from=280n to=300n
meas tran i3 avg i(vm3) from=280n to=300n
meas tran i4 avg i(vm4) from=280n to=300n
meas tran ir avg i(vr1) from=280n to=300n
meas tran idd avg i(vdd) from=280n to=300n
meas tran ipd avg i(vdd) from=80n to=95n
let typical = 20u
let bias_iout_min = min(min(i1, i2), min(i3, i4))/typical
let bias_iout_max = max(max(i1, i2), max(i3, i4))/typical
let bias_ramp_iout = ir/typical
let bias_idd_ua = -idd*1e6
let bias_ipd_ua = -ipd*1e6
print bias_iout_min bias_iout_max bias_ramp_iout bias_idd_ua bias_ipd_ua

* START-UP
* The mark is 90% of the run's own output, but never below 45% of the typical current, so a core
* that stays off never crosses it. A missing crossing leaves the time at 1 s.
let floor = 0.5*typical
let level1 = i1
if level1 < floor
  let level1 = floor
end
let level4 = i4
if level4 < floor
  let level4 = floor
end
let levelr = ir
if levelr < floor
  let levelr = floor
end
let mark1 = 0.9*level1
let mark4 = 0.9*level4
let markr = 0.9*levelr
let t1 = 1
let t4 = 1
let t_ramp = 1
meas tran t1 when i(vm1)=mark1 rise=1 from=100n
meas tran t4 when i(vm4)=mark4 rise=1 from=100n
meas tran t_ramp when i(vr1)=markr rise=1
let bias_start_ns = 1e9*(max(t1, t4) - 100.05n)
let bias_ramp_start_ns = 1e9*(t_ramp - 20n)
print bias_start_ns bias_ramp_start_ns
.endc

.end
