* HEMRX supply power while receiving
.include ../ip/hemrx.spice
.include burst_data.inc

xdut vdd 0 iin en q1 q0 outp outn hemrx
vdd vdd 0 {vdd}

* PHOTODIODE
cpd iin vdd 150f

* ENABLED THROUGHOUT, DEFAULT Q SETTING
ven enx 0 {vdd}
ren enx en 1k
vq1 q1x 0 {vdd}
rq1 q1x q1 1k
vq0 q0x 0 0
rq0 q0x q0 1k

* CDR INPUT
cloadp outp 0 100f
cloadn outn 0 100f

.save i(vdd)

* KLU factors the extracted limiters' coupled matrix several times faster than the default solver.
.option klu

.tran 20p 200n
.meas tran supply_current avg i(vdd) from=120n to=200n
.meas tran power_mw param='-supply_current * vdd * 1e3'

.end
