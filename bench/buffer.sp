Buffer block testbench
.param vcm={vdd-0.27}

vdd vdd 0 {vdd}

* BIAS BLOCK
* The bias cell gives enb and the offset loop's reference, on its own supply. Its other outputs end
* in diodes like those of their blocks.
vdd_bias vdd_bias 0 {vdd}
ven en_src 0 dc {vdd} pulse(0 {vdd} 40n 100p 100p 1 2)
ren en_src en 1k
xbias vdd_bias 0 en enb ib_tia ib_lim1 ib_lim2 ib_loop bias
xdiode_tia ib_tia ib_tia 0 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xdiode_lim1 ib_lim1 ib_lim1 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdiode_lim2 ib_lim2 ib_lim2 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* LIMITER2 OUTPUT ESTIMATE
* 900 ohm a side is limiter2's output resistance at tt, and its outputs sit 0.27 V under vdd. In
* power-down limiter2 pulls its outputs to vss, so the drive starts there.
vlevel level 0 dc {vcm} pwl(0 0 40n 0 40.1n {vcm})
vdiff_src dsrc 0 dc 0 ac 1
edrivep drivep level dsrc 0 0.5
edriven driven level dsrc 0 -0.5
rsourcep drivep inp 900
rsourcen driven inn 900

xdut vdd 0 inp inn outp outn enb buffer

* CDR INPUT AND OFFSET LOOP
cloadp outp 0 100f
cloadn outn 0 100f
vdd_loop vdd_loop 0 {vdd}
vtia vtia_level 0 0.68
xloop vdd_loop 0 outn outp vtia_level vref_loop ib_loop enb offset_loop

.save v(outp) v(outn) v(inp) v(inn) v(xdut.tail) i(vdd) v(drivep)

.control
* SUPPLY CURRENT, POWER-DOWN FIRST
tran 50p 150n
meas tran ipd avg i(vdd) from=30n to=40n
meas tran idd avg i(vdd) from=130n to=150n
meas tran buf_tail_v avg v(xdut.tail) from=130n to=150n
let buf_ipd_ua = -ipd*1e6
let buf_idd_ma = -idd*1e3
print buf_ipd_ua buf_idd_ma buf_tail_v

* START-UP
* The reference is self-biased, so its start is timed from enable to 90% of the run's own supply
* current. The mark never drops under half of the 2.2 mA that the buffer draws at tt, so a
* reference that stays off keeps the time at 1 s.
let supply = -i(vdd)
let level = -idd
if level < 1.1m
  let level = 1.1m
end
let mark = 0.9*level
let t_on = 1
meas tran t_on when supply=mark rise=1 from=40n
let buf_start_ns = (t_on - 40.05n)*1e9
print buf_start_ns

* SMALL SIGNAL
* The gain is taken from the buffer's own pins at 250 MHz, where the offset loop's sense resistors
* already load the outputs. The pole at its inputs belongs to limiter2, which sees buf_cin_ff a side.
ac dec 40 1meg 30g
let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
meas ac buf_gain find gain at=250meg
meas ac f_3db when gain=buf_gain/sqrt(2) fall=last
let buf_bw_ghz = f_3db/1e9
let cin = imag((v(drivep)-v(inp))/(900*v(inp)))/(2*pi*frequency)
meas ac cin_1g find cin at=1e9
let buf_cin_ff = cin_1g*1e15
print buf_gain buf_bw_ghz buf_cin_ff

* LARGE SIGNAL
* The incremental gain is read at 160 mV differential at the inputs, the data level at the
* chain's highest-gain corner (ss_hot, 5 uA times the transimpedance to limiter2's outputs at
* 250 MHz), against the small-signal gain.
dc vdiff_src -0.6 0.6 0.005
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let slope = deriv(vout)/deriv(vin)
meas dc g_zero find slope at=0
let data_level = 0.16
meas dc g_data find slope when vin=data_level
let buf_ginc_ratio = g_data/g_zero
meas dc outp_high max v(outp)
meas dc outp_low min v(outp)
let buf_swing_mv = (outp_high-outp_low)*1e3
let buf_out_min_v = outp_low
print buf_ginc_ratio buf_swing_mv buf_out_min_v
.endc
.end
