offset loop block bench
vdd vdd 0 {vdd}
.param vcm={vdd-0.27} vtia=0.68 vdiff=0.02 step=0.005 ton=80n
.csparam vcm={vcm}
.csparam vdiff={vdiff}
.csparam step={step}
.csparam ton={ton}

* NORMAL PHASE, VREF HELD
* With enb low at DC the timers sit charged, so the operating point is the normal phase.
vsenp_s senp_s 0 dc {vcm+vdiff/2} ac 0.5
vsenn_s senn_s 0 dc {vcm-vdiff/2} ac -0.5
vtia_s vtia_s 0 {vtia}
vhold vref_s 0 dc 0.65 ac 0
ib_s vdd ib_s 20u
venb_s enb_s 0 0
xstatic vdd 0 senp_s senn_s vtia_s vref_s ib_s enb_s offset_loop

* FAST PHASE, VREF HELD
* The second timer's ramp is tied to ground, which holds the boost on.
vholdfast vref_f 0 dc 0.65 ac 0
ib_f vdd ib_f 20u
xfast vdd 0 senp_s senn_s vtia_s vref_f ib_f enb_s offset_loop
rfast xfast.rampb 0 1

* OUTPUT RANGE
* Two copies with opposite input steps. The range ends where the input offset moves by 1 mV.
vstepp stepp 0 {vcm+step/2}
vstepn stepn 0 {vcm-step/2}
vrange range 0 0.65
vrangep range rangep 0
vrangen range rangen 0
ib_rp vdd ib_rp 20u
ib_rn vdd ib_rn 20u
xrangep vdd 0 stepp stepn vtia_s rangep ib_rp enb_s offset_loop
xrangen vdd 0 stepn stepp vtia_s rangen ib_rn enb_s offset_loop

* WAKE-UP, LOOP OPEN
* The sense inputs carry a fixed offset of vdiff, so vref ramps once the preset ends. vtia comes up
* with the TIA 10 ns after enable, and its data starts 10 ns later, through 300 ohm.
vsupply vdd vdd_t 0
venb enb_src 0 pwl 0 {vdd} {ton} {vdd} {ton+100p} 0
renb enb_src enb_t 1k
cenb enb_t 0 2f
ib_t vdd_t ib_t pwl 0 0 {ton} 0 {ton+10n} 20u
vsenp senp_src 0 {vcm+vdiff/2}
vsenn senn_src 0 {vcm-vdiff/2}
rsenp senp_src senp_t 250
rsenn senn_src senn_t 250
* The photodiode pattern of the burst bench into 3.5 kOhm gives 35 mV pp of PRBS7 on vtia.
.include burst_data.inc
vtia_level vtia_level 0 pwl 0 0 {ton+10n} 0 {ton+20n} {vtia-0.0175}
rconvert iin vtia_level 3.5k
evtia vtia_src 0 iin 0 1
rtia vtia_src vtia_t 300
xwake vdd_t 0 senp_t senn_t vtia_t vref_t ib_t enb_t offset_loop
clim vref_t 0 15f

.save i(vhold) v(xstatic.filtp) v(senp_s) i(vsenp_s) i(vsupply) i(vrangep) i(vrangen)
.save v(xstatic.foldp) v(xstatic.tail) i(vholdfast) v(xfast.filtp)
.save v(vref_t) v(xwake.store) v(enb_t) v(vtia_t) v(xwake.strongb) v(xwake.weakb) v(xwake.end) v(xwake.park)

.control
op
let loop_pair_vds_mv = (v(xstatic.foldp) - v(xstatic.tail)) * 1000
let output_dc = i(vhold)
print loop_pair_vds_mv

ac dec 20 1e4 1e9
let gm = mag(i(vhold))
meas ac loop_gm find gm at=1e4
let loop_gm_us = loop_gm*1e6
let sense = mag(v(xstatic.filtp)/v(senp_s))
meas ac sense_pole when sense=0.7071 fall=1
let loop_sense_mhz = sense_pole/1e6
let gm_phase = 180-180/pi*cph(-i(vhold))
meas ac loop_gm_lag_deg find gm_phase at=2.3e6
print loop_gm_us loop_sense_mhz

* Input offset, from the output current that vdiff drives at DC
let loop_offset_mv = (vdiff - op1.output_dc / loop_gm) * 1000
print loop_offset_mv

* Mirror poles, read from the pair gate so that the sense pole is left out
let quarter = -45
let core = -i(vhold) / v(xstatic.filtp)
let core_phase = 180 / pi * (cph(core) - cph(core)[0])
meas ac core_pole when core_phase=quarter
let core_fast = -i(vholdfast) / v(xfast.filtp)
let core_fast_phase = 180 / pi * (cph(core_fast) - cph(core_fast)[0])
meas ac core_fast_pole when core_fast_phase=quarter
let gm_fast = mag(i(vholdfast))
meas ac loop_gm_fast_ac find gm_fast at=1e4
let loop_pole_mhz = core_pole / 1e6
let loop_pole_fast_mhz = core_fast_pole / 1e6
let loop_gm_fast_ac_us = loop_gm_fast_ac * 1e6
print loop_pole_mhz loop_pole_fast_mhz loop_gm_fast_ac_us

ac lin 1 1e9 1e9
let loop_cin_ff = imag(-i(vsenp_s)/0.5)/(2*pi*1e9)*1e15
print loop_cin_ff

alter vsenp_s ac=0
alter vsenn_s ac=0
alter vhold ac=1
ac lin 1 1e5 1e5
let loop_cint_pf = imag(-i(vhold))/(2*pi*1e5)*1e12
print loop_cint_pf

dc vrange 0 1.2 0.01
let common = (i(vrangep)+i(vrangen))/2
let gmid = (i(vrangep)[65]-i(vrangen)[65])/(2*step)
let shift = abs((common-common[65])/gmid)*1000
meas dc vref_range_lo_v when shift=1 fall=1
meas dc vref_range_hi_v when shift=1 rise=last

tran 0.1n 700n
meas tran t_enable when v(enb_t)=0.6 fall=1
meas tran t_strong when v(xwake.strongb)=0.6 fall=1
meas tran t_preset when v(xwake.weakb)=0.6 fall=1
meas tran t_fast_off when v(xwake.end)=0.6 rise=1
meas tran t_park_off when v(xwake.park)=0.6 fall=1
let strong_ns = (t_strong-t_enable)*1e9
let preset_ns = (t_preset-t_enable)*1e9
let fast_ns = (t_fast_off-t_preset)*1e9
let park_ns = (t_park_off-t_fast_off)*1e9
print strong_ns preset_ns fast_ns park_ns

meas tran vref_preset find v(xwake.store) at=t_preset
meas tran vtia_mean avg v(vtia_t) from=100n to=650n
let loop_preset_error_mv = (vref_preset-vtia_mean)*1000
print loop_preset_error_mv

let fast_start = t_preset+50e-9
let fast_stop = t_fast_off-5e-9
meas tran fast_a find v(vref_t) at=$&fast_start
meas tran fast_b find v(vref_t) at=$&fast_stop
meas tran normal_a find v(vref_t) at=400n
meas tran normal_b find v(vref_t) at=650n
let loop_ramp_v_per_us = (normal_b-normal_a)/0.25
let loop_gm_ramp_us = (normal_b-normal_a)/250e-9*ac3.loop_cint_pf*1e-12/vdiff*1e6
let loop_gm_fast_us = (fast_b-fast_a)/(fast_stop-fast_start)*ac3.loop_cint_pf*1e-12/vdiff*1e6
print loop_ramp_v_per_us loop_gm_ramp_us loop_gm_fast_us

* Boost-end step on C_int: the normal ramp, taken back to the end of the park, less the level
* where the boost ended. It is read on store, since the drive current through XRzero differs
* between the phases of this open loop.
meas tran store_boost_end find v(xwake.store) at=t_fast_off
meas tran store_a find v(xwake.store) at=400n
meas tran store_b find v(xwake.store) at=650n
let park_line = store_a - (store_b - store_a) * (400e-9 - t_park_off) / 250e-9
let loop_step_mv = (park_line - store_boost_end) * 1000
print loop_step_mv

meas tran ipd avg i(vsupply) from=20n to=45n
meas tran idd avg i(vsupply) from=600n to=650n
let loop_ipd_ua = ipd*1e6
let loop_idd_ua = idd*1e6
print loop_ipd_ua loop_idd_ua
.endc
.end
