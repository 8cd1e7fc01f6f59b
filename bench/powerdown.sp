* HEMRX supply current in power-down
.include ../ip/hemrx.spice

xdut vdd 0 iin en q1 q0 outp outn hemrx
vdd vdd 0 {vdd}

* PHOTODIODE, DARK
cpd iin vdd 150f

* DISABLED, DEFAULT Q SETTING
ven enx 0 0
ren enx en 1k
vq1 q1x 0 {vdd}
rq1 q1x q1 1k
vq0 q0x 0 0
rq0 q0x q0 1k

* CDR INPUT
cloadp outp 0 100f
cloadn outn 0 100f

.save i(vdd)

* Leakage is taken from a transient, because a failed operating point would fall back silently.
.tran 1n 2u
.meas tran supply_current avg i(vdd) from=1.8u to=2u
.meas tran ipd_ua param='-supply_current * 1e6'

.end
