* HEMRX supply current in power-down, with each block's share
.include ../ip/hemrx.spice

xdut vdd_bias vdd_tia vdd_lim1 vdd_lim2 vdd_buf vdd_loop 0 iin en q1 q0 outp outn vref vref hemrx_core
vdd vdd 0 {vdd}

* ONE AMMETER A BLOCK
vbias vdd vdd_bias 0
vtia vdd vdd_tia 0
vlim1 vdd vdd_lim1 0
vlim2 vdd vdd_lim2 0
vbuf vdd vdd_buf 0
vloop vdd vdd_loop 0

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

.save i(vdd) i(vbias) i(vtia) i(vlim1) i(vlim2) i(vbuf) i(vloop)

* Leakage is taken from a transient, because a failed operating point would fall back silently.
* KLU factors the extracted limiters' coupled matrix several times faster than the default solver.
.option klu

.tran 1n 2u
.meas tran supply_current avg i(vdd) from=1.8u to=2u
.meas tran ipd_ua param='-supply_current * 1e6'
.meas tran bias_current avg i(vbias) from=1.8u to=2u
.meas tran pd_bias_ua param='bias_current * 1e6'
.meas tran tia_current avg i(vtia) from=1.8u to=2u
.meas tran pd_tia_ua param='tia_current * 1e6'
.meas tran lim1_current avg i(vlim1) from=1.8u to=2u
.meas tran pd_lim1_ua param='lim1_current * 1e6'
.meas tran lim2_current avg i(vlim2) from=1.8u to=2u
.meas tran pd_lim2_ua param='lim2_current * 1e6'
.meas tran buf_current avg i(vbuf) from=1.8u to=2u
.meas tran pd_buf_ua param='buf_current * 1e6'
.meas tran loop_current avg i(vloop) from=1.8u to=2u
.meas tran pd_loop_ua param='loop_current * 1e6'

.end
