* HEMRX stability: TIA loop, offset loop in both phases, ringing at Q setting 3
.param q_low=0
.param fast_hold=0

* RECEIVER WITH THE OFFSET LOOP OPENED AT VREF
.include ../ip/hemrx.spice
xdut vdd vdd vdd vdd vdd vdd 0 iin en q1 q0 outp outn vref vref_in hemrx_core
vdd vdd 0 {vdd}

* The fast phase is held by tying the second timer's ramp to ground.
rfast xdut.xloop.rampb 0 {1 + 1e15 * (1 - fast_hold)}

* Injection for the loop gain. It is a short at DC, so the loop sets its own operating point.
vbreak vref_in vref dc 0 ac 0

* PHOTODIODE WITH ITS MEAN CURRENT, AND A 1 UA STEP AT 20 NS
cpd iin vdd 150f
ipd vdd iin dc 5u ac 1 pwl(0 5u 20n 5u 20.1n 6u)

* CONTROLS
ven enx 0 {vdd}
ren enx en 1k
vq1 q1x 0 {vdd}
rq1 q1x q1 1k
vq0 q0x 0 {q_low * vdd}
rq0 q0x q0 1k

* CDR INPUT
cloadp outp 0 100f
cloadn outn 0 100f

.save v(vtia) v(vref) v(vref_in) v(outp) v(outn)

.control
* TIA loop: closed-loop Q read where the phase has turned by 90 degrees, then the phase margin
* of the equivalent two-pole loop
ac dec 40 1meg 50g
let tia = v(vtia)
let tia_phase = cph(tia) - cph(tia)[0]
let quarter = -pi / 2
meas ac f_quarter when tia_phase=quarter
let tia_size = mag(tia)
meas ac tia_low find tia_size at=10meg
meas ac tia_quarter find tia_size at=f_quarter
let quality = tia_quarter / tia_low
let zeta = 1 / (2 * quality)
let tia_pm_deg = atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2)) * 180 / pi
print tia_pm_deg

* OFFSET LOOP, NORMAL PHASE
alter ipd acmag=0
alter vbreak acmag=1
ac dec 40 1k 10g
let loop_gain = -v(vref) / v(vref_in)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=f_unity
let loop_pm_deg = 180 + phase_unity
print loop_pm_deg

* OFFSET LOOP, FAST PHASE
alterparam fast_hold=1
reset
alter ipd acmag=0
alter vbreak acmag=1
ac dec 40 1k 10g
let loop_gain = -v(vref) / v(vref_in)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac f_unity_fast when loop_db=0 fall=1
meas ac phase_unity_fast find loop_phase at=f_unity_fast
let loop_pm_deg = 180 + phase_unity_fast
print loop_pm_deg

* RINGING AT Q SETTING 3
alterparam fast_hold=0
alterparam q_low=1
reset
alter vbreak acmag=0
tran 5p 30n
let diff = v(outp) - v(outn)
meas tran before avg diff from=10n to=20n
meas tran settled avg diff from=22n to=24n
meas tran highest max diff from=22n to=24n
meas tran lowest min diff from=22n to=24n
let step_size = abs(settled - before)
let deviations = vector(2)
let deviations[0] = abs(highest - settled)
let deviations[1] = abs(settled - lowest)
let ring_pct = vecmax(deviations) / step_size * 100
print ring_pct
.endc

.end
