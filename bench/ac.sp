* HEMRX small-signal response, photodiode to buffer output
.include ../ip/hemrx.spice

xdut vdd 0 iin en q1 q0 outp outn hemrx
vdd vdd 0 {vdd}

* PHOTODIODE WITH ITS MEAN CURRENT
cpd iin vdd 150f
ipd vdd iin dc 5u ac 1

* CONTROLS, DEFAULT Q SETTING
ven enx 0 {vdd}
ren enx en 1k
vq1 q1x 0 {vdd}
rq1 q1x q1 1k
vq0 q0x 0 0
rq0 q0x q0 1k

* CDR INPUT
cloadp outp 0 100f
cloadn outn 0 100f

.save v(outp) v(outn)

.control
ac dec 40 10k 20g
let zt_db = db(v(outp) - v(outn))
* The reference is the largest response, so a bump of the offset loop above its corner
* cannot lift the band's own edges.
let zt_mid = vecmax(zt_db)
let edge_db = zt_mid - 3
meas ac f_high when zt_db=edge_db fall=last
meas ac f_low when zt_db=edge_db rise=1
let bw_ghz = f_high / 1e9
let tau_ns = 1e9 / (2 * pi * f_low)
let zt_kohm = 10^(zt_mid / 20) / 1e3
print bw_ghz tau_ns zt_kohm
wrdata ac.dat zt_db
.endc

.end
