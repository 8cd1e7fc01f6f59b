buffer block bench
vdd vdd 0 {vdd}
.param vcm={vdd-0.2}

* LIMITER2 OUTPUT ESTIMATE
* The source is kept at 100 ohm so that this bench reads the buffer's own output pole. The buffer's
* input capacitance (buf_cin_ff, per side, differential drive) belongs to limiter2's load budget.
vinp srcp 0 dc {vcm} ac 0.5 pulse({vcm-0.2} {vcm+0.2} 1n 50p 50p 1.95n 4n)
vinn srcn 0 dc {vcm} ac -0.5 pulse({vcm+0.2} {vcm-0.2} 1n 50p 50p 1.95n 4n)
rsp srcp inp 100
rsn srcn inn 100

ib_src vdd ib 20u

xdut vdd 0 inp inn outp outn ib buffer

* CDR INPUT AND SENSE LOAD
cloadp outp 0 100f
cloadn outn 0 100f
csensep outp 0 20f
csensen outn 0 20f

.save v(outp) v(outn) v(inp) v(inn) v(srcp) v(xdut.tail) i(vdd)

.control
op
let buf_idd_ma = -i(vdd)*1000
print buf_idd_ma
print v(outp) v(outn) v(xdut.tail) v(inp)

ac dec 40 1e6 30e9
let gain = mag(v(outp)-v(outn))
meas ac buf_gain find gain at=1e6
let g3 = gain[0]/sqrt(2)
meas ac buf_bw when gain=g3 fall=1
let buf_bw_ghz = buf_bw/1e9
print buf_bw_ghz

ac lin 1 1e9 1e9
let yin = (v(srcp)-v(inp))/(100*v(inp))
let buf_cin_ff = imag(yin)/(2*pi*1e9)*1e15
print buf_cin_ff

tran 5p 10n
meas tran outp_hi max v(outp) from=4n to=10n
meas tran outp_lo min v(outp) from=4n to=10n
let buf_swing_mv = (outp_hi-outp_lo)*1000
print buf_swing_mv
.endc
.end
