* HEMRX limiter load drop at every Q setting
.include ../ip/hemrx.spice

.param q_high=1
.param q_low=0

xdut vdd 0 iin en q1 q0 outp outn hemrx
vdd vdd 0 {vdd}

* PHOTODIODE WITH ITS MEAN CURRENT
cpd iin vdd 150f
ipd vdd iin dc 5u

* CONTROLS
ven enx 0 {vdd}
ren enx en 1k
vq1 q1x 0 {q_high * vdd}
rq1 q1x q1 1k
vq0 q0x 0 {q_low * vdd}
rq0 q0x q0 1k

* CDR INPUT
cloadp outp 0 100f
cloadn outn 0 100f

.save v(vdd) v(xdut.xcore.lim1p) v(xdut.xcore.lim1n) v(xdut.xcore.lim2p) v(xdut.xcore.lim2n)

* KLU factors the extracted limiters' coupled matrix several times faster than the default solver.
.option klu

.control
* Each setting's operating point is taken from the end of a transient, since a failed
* operating point would fall back to a transient one without a word.
foreach setting 0 1 2 3
  let q_high_value = floor($setting / 2)
  let q_low_value = $setting - 2 * q_high_value
  alterparam q_high = $&q_high_value
  alterparam q_low = $&q_low_value
  reset
  tran 0.1n 100n
  let across_a = v(vdd) - v(xdut.xcore.lim1p)
  meas tran drop_a avg across_a from=90n to=100n
  let across_b = v(vdd) - v(xdut.xcore.lim1n)
  meas tran drop_b avg across_b from=90n to=100n
  let across_c = v(vdd) - v(xdut.xcore.lim2p)
  meas tran drop_c avg across_c from=90n to=100n
  let across_d = v(vdd) - v(xdut.xcore.lim2n)
  meas tran drop_d avg across_d from=90n to=100n
  let sides = vector(4)
  let sides[0] = drop_a
  let sides[1] = drop_b
  let sides[2] = drop_c
  let sides[3] = drop_d
  let drop_mv = vecmax(sides) * 1e3
  let drop_min_mv = vecmin(sides) * 1e3
  echo q_setting = $setting
  print drop_mv drop_min_mv
end
.endc

.end
