* HEMRX input-referred noise, 1 kHz to 1 GHz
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

* LONE RSIL OF THE FEEDBACK RESISTOR'S SIZE, TO SHOW THAT POLY RESISTORS MAKE NOISE
xrtest rtest 0 0 rsil w=0.5u l=250u b=0
itest 0 rtest dc 0 ac 1

* CDR INPUT
cloadp outp 0 100f
cloadn outn 0 100f

.control
* mid-band transimpedance
ac lin 1 100meg 100meg
let zt_mid = mag(v(outp) - v(outn))
let rtest_ohm = mag(v(rtest))

* Output noise over mid-band Zt. ngspice's own input noise divides by the gain at each
* frequency, which inflates the offset loop's share below its corner.
noise v(outp, outn) ipd dec 20 1k 1g
let in_rms_ua = onoise_total / ac1.zt_mid * 1e6
print in_rms_ua

* the lone resistor's own noise current, near sqrt(4kT/R x 1 GHz)
noise v(rtest) itest dec 20 1k 1g
let rsil_in_ua = onoise_total / ac1.rtest_ohm * 1e6
print rsil_in_ua
.endc

.end
