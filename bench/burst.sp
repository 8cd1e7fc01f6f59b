* HEMRX burst: power-down, wake-up and PRBS7 at 1.25 Gb/s
.include ../ip/hemrx.spice
.include burst_data.inc
.param integrator_offset=0
.csparam integrator_offset={integrator_offset}

xdut vdd 0 iin en q1 q0 outp outn hemrx
vdd vdd 0 {vdd}

* PHOTODIODE, DARK UNTIL ENABLE
cpd iin vdd 150f

* ENABLE WITH THE DATA, DEFAULT Q SETTING
ven enx 0 pwl(0 0 {data_start} 0 {data_start + 100p} {vdd})
ren enx en 1k
vq1 q1x 0 {vdd}
rq1 q1x q1 1k
vq0 q0x 0 0
rq0 q0x q0 1k

* CDR INPUT
cloadp outp 0 100f
cloadn outn 0 100f

.save v(outp) v(outn)

* KLU factors the extracted limiters' coupled matrix about five times faster than the default
* solver. The bench runs no .noise, which KLU breaks.
.option klu

.control
* An offset on one side of the integrator's input pair, for the wake-up with a three-sigma
* integrator. Left alone at zero, so a mismatch sample keeps its own draw there.
if integrator_offset <> 0
  alter @n.xdut.xcore.xloop.xminp.nsg13_lv_nmos[delvto] = integrator_offset
end

* the stop time is data_start + data_bits x bit_time of burst_data.inc
tran 20p 760n
let diff = v(outp) - v(outn)
wrdata burst.dat diff
.endc

.end
