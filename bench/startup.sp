* HEMRX bias start-up, from enable and from a supply ramp with enable high
.include ../ip/hemrx.spice

.param ramp_end=20n
.param enable_at=300n
.param enable_edge=100p

xdut vdd_bias vdd vdd vdd vdd_buf vdd 0 iin en q1 q0 outp outn vref vref hemrx_core
vdd vdd 0 pwl(0 0 {ramp_end} {vdd})

* The bias block and the buffer each hold a self-biased reference, so each has its own ammeter.
vbias vdd vdd_bias 0
vbuf vdd vdd_buf 0

* PHOTODIODE, DARK
cpd iin vdd 150f

* ENABLE: a late edge, or rising with the supply
ven enx 0 pwl(0 0 {enable_at} 0 {enable_at + enable_edge} {vdd})
ren enx en 1k
vq1 q1x 0 {vdd}
rq1 q1x q1 1k
vq0 q0x 0 0
rq0 q0x q0 1k

* CDR INPUT
cloadp outp 0 100f
cloadn outn 0 100f

.save i(vdd) i(vbias) i(vbuf)

* KLU factors the extracted limiters' coupled matrix several times faster than the default solver.
.option klu

.control
* ENABLE AFTER THE SUPPLY HAS SETTLED
tran 0.2n 500n
let idd = -i(vdd)
let ibias = i(vbias)
let ibuf = i(vbuf)
meas tran idd_final avg idd from=450n to=500n
meas tran bias_final avg ibias from=450n to=500n
meas tran buf_final avg ibuf from=450n to=500n
let idd_mark = 0.9 * idd_final
meas tran t_start when idd=idd_mark rise=1 from=300n
* The final currents are read against their typical figures at tt (7.55 mA in all, 122 uA in the
* bias block), so a core that never starts fails here, whatever its timing reads.
let start_ns = (t_start - 300.05e-9) * 1e9
let start_idd_ratio = idd_final / 7.55e-3
let start_bias_ratio = bias_final / 122e-6
let start_buf_ratio = buf_final / 2.39e-3
print start_ns start_idd_ratio start_bias_ratio start_buf_ratio

* SUPPLY RAMP WITH ENABLE ALREADY HIGH
alterparam enable_at=0
alterparam enable_edge=20n
reset
tran 0.2n 300n
let idd = -i(vdd)
let ibias = i(vbias)
let ibuf = i(vbuf)
meas tran idd_final avg idd from=250n to=300n
meas tran bias_final avg ibias from=250n to=300n
meas tran buf_final avg ibuf from=250n to=300n
let idd_mark = 0.9 * idd_final
meas tran t_start when idd=idd_mark rise=last
let start_ns = (t_start - 18e-9) * 1e9
let start_idd_ratio = idd_final / 7.55e-3
let start_bias_ratio = bias_final / 122e-6
let start_buf_ratio = buf_final / 2.39e-3
print start_ns start_idd_ratio start_bias_ratio start_buf_ratio
.endc

.end
