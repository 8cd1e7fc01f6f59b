* HEMRX stability: TIA loop, offset loop in both phases, ringing at Q setting 3
.include ../ip/hemrx.spice
.param q_low=0
.param fast_hold=0
.param closed=1
.param vref_hold=0.65

* RECEIVER WITH THE OFFSET LOOP OPENED AT VREF
xdut vdd vdd vdd vdd vdd vdd 0 iin en q1 q0 outp outn vref vref_in hemrx_core
vdd vdd 0 {vdd}

* The fast phase is held by tying the second timer's ramp to ground.
rfast xdut.xloop.rampb 0 {1 + 1e15 * (1 - fast_hold)}

* Injection for the loop gain. It is a short at DC, so the loop sets its own operating point.
* For the step, vref_in is held at the loop's operating level instead, so the loop stays still.
vbreak vref_in vref_link dc 0 ac 0
rlink vref_link vref {1m + 1e15 * (1 - closed)}
vhold hold 0 {vref_hold}
rhold hold vref_link {1m + 1e15 * closed}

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

.save v(xdut.vtia) v(vref) v(vref_in) v(outp) v(outn)

* KLU factors the extracted limiters' coupled matrix several times faster than the default solver.
.option klu

.control
* TIA loop: closed-loop Q read where the phase has turned by 90 degrees, then the phase margin
* of the equivalent two-pole loop
op
let vref_level = v(vref)
set vref_text = "$&vref_level"
ac dec 40 1meg 50g
let tia = v(xdut.vtia)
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
* The closed loop rises above the open chain by 1/|1 + T|, which is largest near the crossover.
alter ipd acmag=0
alter vbreak acmag=1
ac dec 40 1k 10g
let loop_gain = -v(vref) / v(vref_in)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=f_unity
let loop_pm_deg = 180 + phase_unity
let loop_peak_db = vecmax(-db(1 + loop_gain))
print loop_pm_deg loop_peak_db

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
let loop_peak_db = vecmax(-db(1 + loop_gain))
print loop_pm_deg loop_peak_db

* RINGING AT Q SETTING 3
* The loop is held at its operating level, so the window can start at the step and the first
* overshoot counts. The settled level is read well after the ringing has died.
alterparam fast_hold=0
alterparam q_low=1
alterparam closed=0
alterparam vref_hold=$vref_text
reset
alter vbreak acmag=0
tran 5p 40n
let diff = v(outp) - v(outn)
meas tran before avg diff from=10n to=20n
meas tran settled avg diff from=32n to=40n
let step_size = settled - before
let overshoot = (diff - settled) * step_size / abs(step_size)
meas tran highest max overshoot from=20n to=32n
let ring_pct = highest / abs(step_size) * 100
print ring_pct
.endc

.end
