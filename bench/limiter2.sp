limiter2 block bench
* The bias cell and the buffer are the stage's surroundings. They are included here, so a
* configuration that lists only the drawn stages still runs them from their schematics.
.include ../ip/bias.spice
.include ../ip/buffer.spice
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
.param q1level=1 q0level=0 enlevel=1 tialevel=1 held=0 kick=0
vq1 q1 0 {q1level*vdd}
vq0 q0 0 {q0level*vdd}

* BIAS
* The bias block itself feeds every stage, so the load drop follows its current over corners.
ven en_source 0 {enlevel*vdd}
ren en_source en 1k
xbias aux 0 en enb ib_tia ib_lim1 ib_lim2 ib_loop bias

* TIA LEVEL
* A diode copy of the TIA gain device sets vtia and vref. It carries nothing in power-down.
itia aux vtia {tialevel*1.5m}
xtia vtia vtia 0 0 sg13_lv_nmos w=24u l=0.13u ng=12 as=7.2p ad=7.2p ps=48.6u pd=48.6u

* DIFFERENTIAL DRIVE
vsignal_p drive_p vtia dc {held/2} ac 0.5
vsignal_n drive_n vtia dc {-held/2} ac -0.5
vkick kick_p drive_p pulse(0 {kick} 50n 0.1n 0.1n 1n 1)
rsource_p kick_p source_p 200 ; TIA output
rsource_n drive_n source_n 200 ; offset loop output

* PREVIOUS STAGE
* limiter1 drives the stage, so the input level and source impedance are the real ones. The gain is
* taken from the stage's own pins. Crossed as in the receiver.
xprevious aux 0 source_p source_n inn inp ib_lim1 q1 q0 enb limiter1

xdut vdd 0 inp inn outp outn ib_lim2 q1 q0 enb limiter2

* NEXT STAGE
xbuffer aux 0 outp outn buffer_p buffer_n enb buffer
cbuffer_p buffer_p 0 100f
cbuffer_n buffer_n 0 100f

* SATURATION PROBES
* A copy of one load device (12u, 6 fingers) sits at each load's Vsg and Vsd, copied by controlled
* sources from the cell's own nets, so the margin survives an extracted netlist. It runs from the
* bench supply, so its current stays out of the figures.
eprobe_gate_p probe_gate_p 0 xdut.gate_p 0 1
eprobe_out_p probe_out_p 0 outp 0 1
xprobe_p probe_out_p probe_gate_p aux aux sg13_lv_pmos w=12u l=0.13u ng=6 as=3.6p ad=3.6p ps=27.6u pd=27.6u
eprobe_gate_n probe_gate_n 0 xdut.gate_n 0 1
eprobe_out_n probe_out_n 0 outn 0 1
xprobe_n probe_out_n probe_gate_n aux aux sg13_lv_pmos w=12u l=0.13u ng=6 as=3.6p ad=3.6p ps=27.6u pd=27.6u

* A unit of the tail (2 um, L = 0.5 um) at the tail's gate and drain voltage
eprobe_tail probe_tail 0 xdut.tail 0 1
xprobe_tail probe_tail ib_lim2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

.save v(vdd) v(outp) v(outn) v(inp) v(inn) i(vdd)

* KLU factors the extracted limiters' coupled matrix several times faster than the default solver.
.option klu

.control
setplot const
let drop_max = 0
let drop_min = 10
let sat_min = 10
let tail_min = 10
let idd_ma = 0
let peak_first = 0
let peak_last = 0
foreach setting 0 1 2 3
  let q1_value = floor($setting / 2)
  let q0_value = $setting - 2 * q1_value
  alterparam q1level = $&q1_value
  alterparam q0level = $&q0_value
  reset

  * DROPS AND SUPPLY CURRENT
  * Taken from the end of a transient, since a failed operating point would fall back silently.
  tran 0.1n 150n
  let last = length(time) - 1
  let drop_p = v(vdd)[last] - v(outp)[last]
  let drop_n = v(vdd)[last] - v(outn)[last]
  let const.drop_max = max(const.drop_max, max(drop_p, drop_n))
  let const.drop_min = min(const.drop_min, min(drop_p, drop_n))
  if $setting = 2
    let const.idd_ma = -i(vdd)[last] * 1e3
  end

  * SATURATION MARGIN
  op
  let margin_p = @n.xprobe_p.nsg13_lv_pmos[vds] - @n.xprobe_p.nsg13_lv_pmos[vdss]
  let margin_n = @n.xprobe_n.nsg13_lv_pmos[vds] - @n.xprobe_n.nsg13_lv_pmos[vdss]
  let const.sat_min = min(const.sat_min, min(margin_p, margin_n))
  let margin_tail = @n.xprobe_tail.nsg13_lv_nmos[vds] - @n.xprobe_tail.nsg13_lv_nmos[vdss]
  let const.tail_min = min(const.tail_min, margin_tail)

  * SMALL SIGNAL
  ac dec 40 1e6 40e9
  let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
  let gain_db = db(gain)
  let gain_dc = gain[0]
  let corner_db = gain_db[0] - 3
  let lim2_f3db_hz_q$setting = 0
  meas ac lim2_f3db_hz_q$setting when gain_db = corner_db fall = 1
  let peak_db = vecmax(gain_db) - gain_db[0]
  let bandwidth_ghz = lim2_f3db_hz_q$setting / 1e9
  echo "lim2_gain_q$setting = $&gain_dc"
  echo "lim2_bw_ghz_q$setting = $&bandwidth_ghz"
  echo "lim2_peak_db_q$setting = $&peak_db"
  if $setting = 0
    let const.peak_first = peak_db
  end
  if $setting = 3
    let const.peak_last = peak_db
  end
end
let drop_max_mv = const.drop_max * 1e3
let drop_min_mv = const.drop_min * 1e3
let sat_mv = const.sat_min * 1e3
let idd_ma = const.idd_ma
echo "lim2_drop_mv = $&drop_max_mv"
echo "lim2_drop_min_mv = $&drop_min_mv"
echo "lim2_sat_mv = $&sat_mv"
let tail_mv = const.tail_min * 1e3
echo "lim2_tail_sat_mv = $&tail_mv"
echo "lim2_idd_ma = $&idd_ma"

* Q RANGE
* Peaking at setting 3 less that at setting 0, so a Q control that runs backwards reads negative.
let q_range_db = const.peak_last - const.peak_first
echo "lim2_q_range_db = $&q_range_db"

* HELD OFFSET
* limiter1's input is held 0.15 V off, so limiter2 stays switched, and a 2 mV kick at 50 ns
* starts any limit cycle of the drop servo. The outputs must be still 250 ns later.
alterparam held = 0.15
alterparam kick = 2m
alterparam q1level = 1
alterparam q0level = 0
reset
tran 0.2n 400n
meas tran held_high max v(outp) from=300n to=400n
meas tran held_low min v(outp) from=300n to=400n
let held_pp_mv = (held_high - held_low) * 1e3
echo "lim2_held_pp_mv = $&held_pp_mv"
alterparam held = 0
alterparam kick = 0

* POWER-DOWN
alterparam enlevel = 0
alterparam tialevel = 0
alterparam q1level = 1
alterparam q0level = 0
reset
tran 1n 1u
let last = length(time) - 1
let ipd_ua = -i(vdd)[last] * 1e6
echo "lim2_ipd_ua = $&ipd_ua"
.endc
.end
